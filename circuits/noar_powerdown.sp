.subckt noar_powerdown EN ENB VG1 VG2 VDD VSS

* enable inverter
* drives gates only
xminverter_p ENB EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* half the pmos width
xminverter_n ENB EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate pull-downs
* about 1 kohm on, so cg1 empties at the rg1 time constant
xmpull_vg1 VG1 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* same as the vg1 pull-down
xmpull_vg2 VG2 ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends noar_powerdown
