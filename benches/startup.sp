NOAR bias start-up from a supply ramp, power-down and re-enable
.include $ROOT/circuits/noar_coil.sp
.include $ROOT/circuits/noar_lna.sp
.options method=gear reltol=1e-4

* supply ramps in 1 us, EN follows it, falls at 3 us and rises again at 5 us
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 1
Venable enable_drive 0 pwl(0 0 1u {vdd} 3u {vdd} 3.001u 0 5u 0 5.001u {vdd})
Renable enable_drive en 1k
Vgain gain_drive 0 {vdd}
Rgain gain_drive gain 1k

* 80 fF of pad at rfin, the block's operating condition
Cpad rfin 0 80f
Xdut rfin rfout en gain vdd 0 noar_lna

Rsource rfin_source 0 50
Cblock rfin_source rfin 1n
Rload rfout 0 50

.save v(vdd) v(en) i(Vsupply) i(l.xdut.xl1.lcoil)
.save v(rfin) v(xdut.l1a) v(xdut.l1b) v(xdut.ld) v(xdut.vg1) v(xdut.xcore.vg2)

.control
set num_threads=1
tran 2n 8u uic
let istack = i(l.xdut.xl1.lcoil)
let isupply = -i(Vsupply)
let vdd = v(vdd)
let en = v(en)
write startup.raw time istack isupply vdd en

* drain-source voltages from the core's pins and nets, enabled and settled
let last = length(time)-1
let x_v = v(xdut.l1b)[last]
let vds_m1_mv = 1e3*(v(xdut.l1a)[last]-v(rfin)[last])
let vds_m2_mv = 1e3*(v(xdut.ld)[last]-v(xdut.l1b)[last])
let vsd_vg2_feed_mv = 1e3*(v(vdd)[last]-v(xdut.xcore.vg2)[last])
echo "x_v = $&x_v"
echo "vds_m1_mv = $&vds_m1_mv"
echo "vds_m2_mv = $&vds_m2_mv"
echo "vsd_vg2_feed_mv = $&vsd_vg2_feed_mv"
.endc
.end
