* noar with its three coils
* coil values, also read by the loop bench, which joins the core to the same coils
.param noar_ls=2.9n noar_l1=5.2n noar_ld=6.7n

.subckt noar_lna RFIN RFOUT EN GAIN VDD VSS
* the bias loop closes here, so a bench can open it between VG1D and VG1
Xcore RFIN RFOUT EN GAIN L1A L1B LD VG1 VG1 VDD VSS noar_core

* source coil, shunt at the input with c1
Xls RFIN VSS noar_coil l={noar_ls}

* interstage coil carries the stack current from x to the m1 drain
Xl1 L1B L1A noar_coil l={noar_l1}

* drain coil from the supply
Xld VDD LD noar_coil l={noar_ld}
.ends noar_lna
