NOAR stack current at the operating point, for the start-up table
.include $ROOT/circuits/noar_coil.sp
.include $ROOT/circuits/noar_lna.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Venable enable_drive 0 {vdd}
Renable enable_drive en 1k
Vgain gain_drive 0 {vdd}
Rgain gain_drive gain 1k

* 80 fF of pad at rfin, the block's operating condition
Cpad rfin 0 80f
Xdut rfin rfout en gain vdd 0 noar_lna

Rsource rfin_source 0 50
Cblock rfin_source rfin 1n
Rload rfout 0 50

.control
set num_threads=1
op
let istack = i(l.xdut.xl1.lcoil)
let isupply = -i(Vsupply)
write current.raw istack isupply
.endc
.end
