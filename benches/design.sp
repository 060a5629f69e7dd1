NOAR operating point of the schematic, for design runs only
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

* stack current through the interstage coil
let istack_ma = 1e3*i(l.xdut.xl1.lcoil)
echo "istack_ma = $&istack_ma"

* device figures, readable on the schematic only
let gm1_ms = 1e3*@n.xdut.xcore.xinput.xm1.nsg13_lv_nmos[gm]
let gmb1_ms = 1e3*@n.xdut.xcore.xinput.xm1.nsg13_lv_nmos[gmb]
let gds1_ms = 1e3*@n.xdut.xcore.xinput.xm1.nsg13_lv_nmos[gds]
let gm2_ms = 1e3*@n.xdut.xcore.xgain.xm2.nsg13_lv_nmos[gm]
let headroom_m1_mv = 1e3*(@n.xdut.xcore.xinput.xm1.nsg13_lv_nmos[vds]-@n.xdut.xcore.xinput.xm1.nsg13_lv_nmos[vdss])
let headroom_m2_mv = 1e3*(@n.xdut.xcore.xgain.xm2.nsg13_lv_nmos[vds]-@n.xdut.xcore.xgain.xm2.nsg13_lv_nmos[vdss])
let headroom_vg2_feed_mv = 1e3*(abs(@n.xdut.xcore.xbias.xmfeed.nsg13_lv_pmos[vds])-abs(@n.xdut.xcore.xbias.xmfeed.nsg13_lv_pmos[vdss]))
echo "gm1_ms = $&gm1_ms"
echo "gmb1_ms = $&gmb1_ms"
echo "gds1_ms = $&gds1_ms"
echo "gm2_ms = $&gm2_ms"
echo "headroom_m1_mv = $&headroom_m1_mv"
echo "headroom_m2_mv = $&headroom_m2_mv"
echo "headroom_vg2_feed_mv = $&headroom_vg2_feed_mv"
let x_v = v(xdut.l1b)
let vg1_v = v(xdut.vg1)
let vg2_v = v(xdut.xcore.vg2)
echo "x_v = $&x_v"
echo "vg1_v = $&vg1_v"
echo "vg2_v = $&vg2_v"
.endc
.end
