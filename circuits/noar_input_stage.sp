* common-gate input stage with shunt c1 beside ls
.subckt noar_input_stage RFIN L1A VG1 VSS

* 800 um in 5 um fingers, twenty times its replica, runs 1.0 mA near gm/Id of 22 so gm1 + gmb1 with the l1 tank sets Rin near 50 ohm
XM1 L1A g1 RFIN VSS sg13_lv_nmos w=800u l=0.13u ng=160 as=153.5p ad=152.0p ps=871.4u pd=860.8u

* 0.87 pF with ls, Cgs1, the esd diodes and the 80 fF pad tunes the source to 2.44 GHz; a larger ls with less c1
* lowers the coil loss noise
XC1 RFIN VSS cap_cmim w=24u l=24u

* 10 pF grounds the gate at rf, 5 kohm feed keeps RG1*CG1 at 50 ns for settling
* two plates, because one MIM device holds at most 5625 um2
XCG1A g1 VSS cap_cmim w=57.7u l=57.7u
XCG1B g1 VSS cap_cmim w=57.7u l=57.7u
XRG1 VG1 g1 VSS rppd w=0.5u l=9.6u b=0

.ends noar_input_stage
