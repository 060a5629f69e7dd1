NOAR bias error loop opened between VG1D and VG1
.include $ROOT/circuits/noar_coil.sp
.include $ROOT/circuits/noar_lna.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Venable enable_drive 0 {vdd}
Renable enable_drive en 1k
Vgain gain_drive 0 {vdd}
Rgain gain_drive gain 1k

* the core with its coils, as noar_lna joins them, but for the loop
* 80 fF of pad at rfin, the block's operating condition
Cpad rfin 0 80f
Xcore rfin rfout en gain l1a l1b ld vg1d vg1 vdd 0 noar_core
Xls rfin 0 noar_coil l={noar_ls}
Xl1 l1b l1a noar_coil l={noar_l1}
Xld vdd ld noar_coil l={noar_ld}

Rsource rfin_source 0 50
Cblock rfin_source rfin 1n
Rload rfout 0 50

* voltage and current injection at the break, dc undisturbed
Vinject vg1 vg1d dc 0 ac 1
Iinject 0 vg1 dc 0 ac 0

.control
set num_threads=1
ac dec 20 1e3 1e10
let vf = v(vg1)
let vr = v(vg1d)
write loop_voltage.raw vf vr
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 1e3 1e10
let ir = i(vinject)
write loop_current.raw ir
.endc
.end
