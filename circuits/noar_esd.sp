* rfin protection with the kit's 2 kV diodes
.subckt noar_esd RFIN VDD VSS

* about 30 fF each at 0 V; the pad ring's rail clamp closes the path from vdd to vss
Xup VDD RFIN VSS diodevdd_2kv
Xdown VDD RFIN VSS diodevss_2kv

.ends noar_esd
