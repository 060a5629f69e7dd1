NOAR gain switch from low to full gain under a 2.44 GHz tone
.include $ROOT/circuits/noar_coil.sp
.include $ROOT/circuits/noar_lna.sp
.options method=gear reltol=1e-4 trtol=1

* supply ramp, EN at 1 us in full gain, GAIN falls at 3 us and rises again at 5 us
* the extra corner at 4.98 us puts a time point at the tone start, since ngspice sets none at a sin delay
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 1
Venable enable_drive 0 pwl(0 0 1u 0 1.001u {vdd})
Renable enable_drive en 1k
Vgain gain_drive 0 pwl(0 {vdd} 3u {vdd} 3.001u 0 4.98u 0 5u 0 5.001u {vdd})
Rgain gain_drive gain 1k

* 80 fF of pad at rfin, the block's operating condition
Cpad rfin 0 80f
Xdut rfin rfout en gain vdd 0 noar_lna

* -40 dBm from 50 ohm, silent until 20 ns before the edge so that the bias settles in coarse steps
Vsource source 0 sin(0 6.3246m 2.44e9 4.98u)
Rsource source port1 50
Cblock port1 rfin 1n
Rload rfout 0 50

.save v(source) v(rfout) v(gain) i(l.xdut.xl1.lcoil)

.control
set num_threads=1
tran 100n 6.12u
let vsrc = v(source)
let vout = v(rfout)
let istack = i(l.xdut.xl1.lcoil)
let gain = v(gain)
write gain_switch.raw time vsrc vout istack gain
.endc
.end
