NOAR bias start-up from a supply ramp, power-down and re-enable
.include $ROOT/circuits/noar_core.sp
.include $ROOT/circuits/noar_lna.sp
.options method=gear reltol=1e-4

* supply ramps in 1 us, EN follows it, falls at 3 us and rises again at 5 us
Vsupply supply 0 pwl(0 0 1u {vdd})
Rsupply supply vdd 1
Venable enable_drive 0 pwl(0 0 1u {vdd} 3u {vdd} 3.001u 0 5u 0 5.001u {vdd})
Renable enable_drive en 1k

Xdut rfin rfout en vdd 0 noar_lna

Rsource rfin_source 0 50
Cblock rfin_source rfin 1n
Rload rfout 0 50

.save v(vdd) v(en) i(Vsupply) v(xdut.xld.mid) v(xdut.ld)
.save v(rfin) v(xdut.l1a) v(xdut.l1b) v(xdut.xcore.vg1) v(xdut.xcore.vg2)

.control
set num_threads=1
tran 2n 8u uic
let istack = (v(xdut.xld.mid)-v(xdut.ld))/(1.50796e9*6.5e-9)
let isupply = -i(Vsupply)
let vdd = v(vdd)
let en = v(en)
write startup.raw time istack isupply vdd en

* headroom at the end of the record, enabled and settled
let last = length(time)-1
let x_v = v(xdut.l1b)[last]
echo "x_v = $&x_v"
let headroom_m1_mv = 1e3*(abs(@n.xdut.xcore.xinput.xm1.nsg13_lv_nmos[vds])-abs(@n.xdut.xcore.xinput.xm1.nsg13_lv_nmos[vdss]))
let headroom_m2_mv = 1e3*(abs(@n.xdut.xcore.xgain.xm2.nsg13_lv_nmos[vds])-abs(@n.xdut.xcore.xgain.xm2.nsg13_lv_nmos[vdss]))
let headroom_vg2_feed_mv = 1e3*(abs(@n.xdut.xcore.xbias.xmfeed.nsg13_lv_pmos[vds])-abs(@n.xdut.xcore.xbias.xmfeed.nsg13_lv_pmos[vdss]))
let headroom_vg1_feed_p_mv = 1e3*(abs(@n.xdut.xcore.xbias.xmamp_in_reference.nsg13_lv_pmos[vds])-abs(@n.xdut.xcore.xbias.xmamp_in_reference.nsg13_lv_pmos[vdss]))
let headroom_vg1_feed_n_mv = 1e3*(abs(@n.xdut.xcore.xbias.xmamp_mirror_out.nsg13_lv_nmos[vds])-abs(@n.xdut.xcore.xbias.xmamp_mirror_out.nsg13_lv_nmos[vdss]))
echo "headroom_m1_mv = $&headroom_m1_mv"
echo "headroom_m2_mv = $&headroom_m2_mv"
echo "headroom_vg2_feed_mv = $&headroom_vg2_feed_mv"
echo "headroom_vg1_feed_p_mv = $&headroom_vg1_feed_p_mv"
echo "headroom_vg1_feed_n_mv = $&headroom_vg1_feed_n_mv"
.endc
.end
