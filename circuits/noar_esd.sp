* rfin protection with the kit's 2 kV diodes
.subckt noar_esd RFIN VDD VSS

* 22 fF up to vdd and 33 fF down to vss at tt, about 55 fF on rfin that c1 makes room for; the pad ring's rail
* clamp closes the path from vdd to vss
Xup VDD RFIN VSS diodevdd_2kv
Xdown VDD RFIN VSS diodevss_2kv

.ends noar_esd
