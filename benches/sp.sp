NOAR s-parameters from 0.1 to 10 GHz with 50 ohm ports
.include $ROOT/circuits/noar_coil.sp
.include $ROOT/circuits/noar_lna.sp

* supply and enable through their source resistances
Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Venable enable_drive 0 {vdd}
Renable enable_drive en 1k
Vgain gain_drive 0 {vdd}
Rgain gain_drive gain 1k

* 80 fF of pad at rfin, the block's operating condition
Cpad rfin 0 80f
Xdut rfin rfout en gain vdd 0 noar_lna

* 50 ohm ports, input dc-blocked so the port does not load LS's dc drop
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cblock port1 rfin 1n
Vport2 rfout 0 dc 0 ac 1 portnum 2 z0 50

.control
set num_threads=1
op
let istack_ma = 1e3*i(l.xdut.xl1.lcoil)
echo "istack_ma = $&istack_ma"
sp lin 100 0.1e9 10e9 0
write sp_wide.raw
sp lin 34 2.4e9 2.4835e9 0
write sp_band.raw
sp lin 81 2.0e9 2.8e9 0
write sp_peak.raw
.endc
.end
