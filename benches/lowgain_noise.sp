NOAR low-gain noise figure at 2.44 GHz from a noiseless 50 ohm source into a noiseless 50 ohm load
.include $ROOT/circuits/noar_coil.sp
.include $ROOT/circuits/noar_lna.sp

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Venable enable_drive 0 {vdd}
Renable enable_drive en 1k
* GAIN low through 1 kohm
Vgain gain_drive 0 0
Rgain gain_drive gain 1k

* 80 fF of pad at rfin, the block's operating condition
Cpad rfin 0 80f
Xdut rfin rfout en gain vdd 0 noar_lna

* source and load are noiseless, the reduction adds 4kT0Rs at 290 K
Vsource source 0 dc 0 ac 1
Rsource source port1 50 noisy=0
Cblock port1 rfin 1n
Rload rfout 0 50 noisy=0

.control
set num_threads=1
op
let istack_ma = 1e3*i(l.xdut.xl1.lcoil)
echo "istack_ma = $&istack_ma"
noise v(rfout) Vsource lin 1 2.44e9 2.44e9
write lowgain_noise.raw
.endc
.end
