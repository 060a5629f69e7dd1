* made-up extracted core and schematic blocks for the model's netlist reader
.subckt noar_core RFIN RFOUT EN GAIN L1A L1B LD VG1D VG1 VDD VSS
X0 L1A xinput_g1 RFIN VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 RFIN xinput_g1 L1A VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X2 LD xgain_g2 L1B VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X3 vg2 xbias_pbias VDD VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X4 RFIN VSS cap_cmim l=25.8u w=25.8u
X5 xinput_g1 VSS cap_cmim l=57.7u w=57.7u
X6 VSS xinput_g1 cap_cmim l=57.7u w=57.7u
X7 L1B VSS cap_cmim l=57.7u w=57.7u
X8 L1A xgain_g2 cap_cmim l=43.5u w=43.5u
X9 LD RFOUT cap_cmim
+ l=18.4u w=18.4u
X10 LD VSS cap_cmim l=5.4u w=5.4u
X11 vg2 VSS cap_cmim l=51.6u w=51.6u
X12 xinput_g1 VG1 VSS rppd l=9.6u w=0.5u b=0
X13 vg2 xgain_g2 VSS rppd l=6.3u w=1u b=0
X14 xbias_core VSS VSS rppd l=62u w=1u b=0
X17 LD VDD VSS rppd l=7.5u w=1u b=0
Cw0 RFIN L1A 117f
Cw1 L1A VSS 19.6f
Cw2 L1A xbias_pbias 9f
Cw3 VSS RFIN 2e-14
Cw4 LD L1A 0.4f
Cw5 EN VDD 1.6f
X15 xgain_g2 xstep_plate cap_cmim l=44.3u w=44.3u
X16 xstep_plate xstep_switch VSS rppd l=1.6u w=20u b=0
X17 xstep_switch xstep_lowgain VSS VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X18 xstep_switch VSS VSS rhigh l=20u w=0.5u b=0
X19 xstep_lowgain GAIN VSS VSS sg13_lv_nmos ad=0.1p pd=1.4u as=0.1p ps=1.4u w=0.5u l=0.13u pre_layout=0
Cw6 xstep_plate VSS 14f
Cw7 xgain_g2 xstep_plate 0.5f
Cw8 xgain_g2 VSS 3f
X20 VDD RFIN VSS diodevdd_2kv
X21 VDD RFIN VSS diodevss_2kv m=2
X22 VDD EN VSS diodevss_2kv
Rfloat0 net_1 0 1e15
.ends noar_core

.subckt noar_input_stage RFIN L1A VG1 VSS
XM1 L1A g1 RFIN VSS sg13_lv_nmos w=800u l=0.13u ng=160 as=153.5p ad=152.0p ps=871.4u pd=860.8u
XC1 RFIN VSS cap_cmim w=25.8u l=25.8u
.ends noar_input_stage
