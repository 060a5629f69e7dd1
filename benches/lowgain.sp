NOAR low-gain s-parameters from 0.1 to 10 GHz, and the full-gain S21 across the band for the step
.include $ROOT/circuits/noar_coil.sp
.include $ROOT/circuits/noar_lna.sp

* supply, enable and gain select through their source resistances, low gain first
.param full_gain = 0
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Venable enable_drive 0 {vdd}
Renable enable_drive en 1k
Vgain gain_drive 0 {full_gain*vdd}
Rgain gain_drive gain 1k

* 80 fF of pad at rfin, the block's operating condition
Cpad rfin 0 80f
Xdut rfin rfout en gain vdd 0 noar_lna

Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cblock port1 rfin 1n
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
op
let istack_ma = 1e3*i(l.xdut.xl1.lcoil)
echo "istack_ma = $&istack_ma"
sp lin 100 0.1e9 10e9 0
write lowgain_wide.raw
sp lin 34 2.4e9 2.4835e9 0
write lowgain_band.raw
sp lin 81 2.0e9 2.8e9 0
write lowgain_peak.raw
sp lin 1 2.44e9 2.44e9 0
write lowgain_centre.raw

* full gain, the same current through the same coils
alterparam full_gain = 1
reset
op
let istack_full_ma = 1e3*i(l.xdut.xl1.lcoil)
echo "istack_full_ma = $&istack_full_ma"
sp lin 1 2.44e9 2.44e9 0
write fullgain_centre.raw
sp lin 34 2.4e9 2.4835e9 0
write fullgain_band.raw
.endc
.end
