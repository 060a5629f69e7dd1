* extracted core for the rf-mode rewrite: fingers on both gates, one split over a continuation line
.subckt noar_core RFIN RFOUT EN GAIN L1A L1B LD VG1D VG1 VDD VSS
X0 L1A xinput_g1 RFIN VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X1 vg2 xbias_pbias xbias_feed_mid VDD sg13_lv_pmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.5u pre_layout=0
X2 RFIN xinput_g1 L1A VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u
+ w=5u l=0.13u pre_layout=0
X3 LD g2 L1B VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X4 xbias_replica_x VG1 xbias_replica_source VSS sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.13u pre_layout=0
X5 L1A g2 cap_cmim l=43.5u w=43.5u
X6 VDD RFIN VSS diodevss_2kv
C0 xinput_g1 VSS 1.5f
.ends noar_core
