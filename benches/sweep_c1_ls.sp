NOAR noise figure and input match against C1 and LS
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

* unit emf behind a noiseless 50 ohm, so S11 = 2 v(port1) - 1
Vsource source 0 dc 0 ac 1
Rsource source port1 50 noisy=0
Cblock port1 rfin 1n
Rload rfout 0 50 noisy=0

.control
set num_threads=1
op

* LS keeps Q = 10, so its loss resistance follows its inductance
foreach c1 0.5e-12 1.0e-12 1.5e-12 2.0e-12 2.5e-12 3.0e-12
  foreach ls 1.0e-9 1.5e-9 2.0e-9 2.5e-9 3.0e-9 3.5e-9
    alter @c.xdut.xcore.xinput.xc1.c1[capacitance] = $c1
    alter l.xdut.xls.lcoil = $ls
    let loss = 1.50796e9*$ls
    alter r.xdut.xls.rloss = loss
    op
    ac lin 35 2.4e9 2.4835e9
    write sweep_ac_c1_{$c1}_ls_{$ls}.raw v(port1)
    noise v(rfout) Vsource lin 1 2.44e9 2.44e9
    write sweep_noise_c1_{$c1}_ls_{$ls}.raw
  end
end
.endc
.end
