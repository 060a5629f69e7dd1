NOAR two-tone intermodulation at 2.43 and 2.45 GHz
.include $ROOT/circuits/noar_coil.sp
.include $ROOT/circuits/noar_lna.sp
.options method=gear reltol=1e-4

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Venable enable_drive 0 {vdd}
Renable enable_drive en 1k
Vgain gain_drive 0 {vdd}
Rgain gain_drive gain 1k

* 80 fF of pad at rfin, the block's operating condition
Cpad rfin 0 80f
Xdut rfin rfout en gain vdd 0 noar_lna

* two tones in series behind 50 ohm, peak emf set per run
.param tone = 3.5566m
Vtone1 tone_mid 0 sin(0 {tone} 2.43e9)
Vtone2 source tone_mid sin(0 {tone} 2.45e9)
Rsource source port1 50
Cblock port1 rfin 1n
Rload rfout 0 50

.save v(source) v(rfout) v(xdut.l1a)

.control
set num_threads=1

* -45 dBm each, then -40 dBm each; 20 ns settle ahead of a 100 ns window
tran 5p 120n
let vsrc = v(source)
let vout = v(rfout)
let vl1a = v(xdut.l1a)
write twotone_low.raw time vsrc vout vl1a
alterparam tone = 6.3246m
reset
tran 5p 120n
let vsrc = v(source)
let vout = v(rfout)
let vl1a = v(xdut.l1a)
write twotone_high.raw time vsrc vout vl1a
.endc
.end
