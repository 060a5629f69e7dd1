NOAR whole-circuit transient gain at 2.44 GHz after power-up and enable
.include $ROOT/circuits/noar_coil.sp
.include $ROOT/circuits/noar_lna.sp
.options method=gear reltol=1e-4 trtol=0.3

* supply ramp, then EN through 1 kohm with a 1 ns edge
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 1
Venable enable_drive 0 pwl(0 0 1u 0 1.001u {vdd})
Renable enable_drive en 1k
Vgain gain_drive 0 {vdd}
Rgain gain_drive gain 1k

* 80 fF of pad at rfin, the block's operating condition
Cpad rfin 0 80f
Xdut rfin rfout en gain vdd 0 noar_lna

* -40 dBm available from 50 ohm, 6.325 mV peak emf, switched on at 3 us
Vsource source 0 sin(0 6.3246m 2.44e9 3u)
Rsource source port1 50
Cblock port1 rfin 1n
Rload rfout 0 50

.save v(source) v(rfout)

.control
set num_threads=1
tran 20n 3.12u
let vsrc = v(source)
let vout = v(rfout)
write function.raw time vsrc vout
.endc
.end
