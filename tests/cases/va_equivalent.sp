NOAR model against the same equations as plain elements, in both gain modes
* the model card and the element values below are the same figures; M1 and M2 get reciprocal
* capacitances here, which the plain elements can hold, and the output conductances make no noise
* in either, because the model carries the channel noise in sid1 and sid2 (zero here); the esd diodes'
* series resistances are about 20 times the kit's, so that their noise shows at the tests' tolerance;
* vg2's bias side makes no noise in either. A 50 mV tone drives each copy, so that the polynomial terms of
* M1, M2 and the switch shape the transient, and a copy of the model without them in each mode shows how much
.param vdd=1.2
.options reltol=1e-6

* a supply each, through 1 ohm, at 0 V: the model holds no dc operating point, and a transient with more than one
* instance of it stalled at its first step wherever the supply's 1 nF block held a dc voltage
Vsupply1 supply1 0 dc 0
Rsupply1 supply1 vdd1 1
Vsupply2 supply2 0 dc 0
Rsupply2 supply2 vdd2 1
Vsupply3 supply3 0 dc 0
Rsupply3 supply3 vdd3 1
Vsupply4 supply4 0 dc 0
Rsupply4 supply4 vdd4 1
Vsupply5 supply5 0 dc 0
Rsupply5 supply5 vdd5 1
Vsupply6 supply6 0 dc 0
Rsupply6 supply6 vdd6 1

* model, full gain and low gain
Vin1 in1 0 dc 0 ac 1 sin(0 50m 2.44g)
Rin1 in1 rfin1 50 noisy=0
Rout1 rfout1 0 50 noisy=0
Nlna rfin1 rfout1 vdd1 noar_full
Vin3 in3 0 dc 0 ac 1 sin(0 50m 2.44g)
Rin3 in3 rfin3 50 noisy=0
Rout3 rfout3 0 50 noisy=0
Nlow rfin3 rfout3 vdd3 noar_low
* model without its polynomial terms, full gain and low gain
Vin5 in5 0 dc 0 sin(0 50m 2.44g)
Rin5 in5 rfin5 50 noisy=0
Rout5 rfout5 0 50 noisy=0
Nlinear rfin5 rfout5 vdd5 noar_full_linear
Vin6 in6 0 dc 0 sin(0 50m 2.44g)
Rin6 in6 rfin6 50 noisy=0
Rout6 rfout6 0 50 noisy=0
Nlinear_low rfin6 rfout6 vdd6 noar_low_linear

.model noar_full noar_lna ls=2.8n l1=5.6n ldrain=5.6n q_coil=10 f_q=2.4g
+ c1=1p cg1=10p rg1=5k c3=10p c4=2.85p rg2=1.7k c5=44f c2=0.51p rdamp=1.9k
+ gm1=26m gmb1=3m gds1=2.2m sid1=0 gm2=15m gmb2=1.3m gds2=0.83m sid2=0
+ cgg1=0.9p cgd1=-0.4p cgs1=-0.45p cdg1=-0.4p cdd1=0.55p cds1=-0.02p csg1=-0.45p csd1=-0.02p css1=0.6p
+ cgg2=0.14p cgd2=-56f cgs2=-78f cdg2=-56f cdd2=76f cds2=-8f csg2=-78f csd2=-8f css2=97f
+ w_rfin=26f w_g1=57f w_l1a=29f w_x=35f w_g2=31f w_ld=10f w_rfout=6.5f
+ w_rfin_g1=16f w_rfin_l1a=117f w_g1_l1a=12f w_l1a_g2=3.4f w_x_g2=3.5f w_x_ld=16f w_g2_ld=1.5f w_ld_rfout=3.3f
+ cblock=2.95p rshunt=42 r_on=31 c_off=14f rbleed=65k w_plate=43f w_switch=14f w_g2_plate=4f w_plate_switch=0.7f
+ c_esd_vdd=22f r_esd_vdd=150 c_esd_vss=33f r_esd_vss=120 cpad=80f
+ m1_gg=0.2 m1_gd=0.034 m1_gb=0.046 m1_dd=0.001 m1_db=0.003 m1_bb=0.0032 m1_ggg=0.78 m1_ggd=0.19
+ m1_ggb=0.27 m1_gdd=-0.021 m1_gdb=0.03 m1_gbb=0.045 m1_ddd=-0.008 m1_ddb=-0.0077 m1_dbb=0.0025 m1_bbb=0.044
+ m2_gg=0.057 m2_gd=0.0063 m2_gb=0.011 m2_dd=-0.0011 m2_db=0.0033 m2_bb=0.0084 m2_ggg=0.12 m2_ggd=0.0056
+ m2_ggb=0.05 m2_gdd=-0.0016 m2_gdb=-0.012 m2_gbb=0.045 m2_ddd=0.0026 m2_ddb=-0.0013 m2_dbb=0.0068 m2_bbb=0.016
+ switch_dd=-0.0215 switch_ddd=-0.105 r_vg2=3.3k c_vg2=3.9p
+ gain=1
.model noar_full_linear noar_lna ls=2.8n l1=5.6n ldrain=5.6n q_coil=10 f_q=2.4g
+ c1=1p cg1=10p rg1=5k c3=10p c4=2.85p rg2=1.7k c5=44f c2=0.51p rdamp=1.9k
+ gm1=26m gmb1=3m gds1=2.2m sid1=0 gm2=15m gmb2=1.3m gds2=0.83m sid2=0
+ cgg1=0.9p cgd1=-0.4p cgs1=-0.45p cdg1=-0.4p cdd1=0.55p cds1=-0.02p csg1=-0.45p csd1=-0.02p css1=0.6p
+ cgg2=0.14p cgd2=-56f cgs2=-78f cdg2=-56f cdd2=76f cds2=-8f csg2=-78f csd2=-8f css2=97f
+ w_rfin=26f w_g1=57f w_l1a=29f w_x=35f w_g2=31f w_ld=10f w_rfout=6.5f
+ w_rfin_g1=16f w_rfin_l1a=117f w_g1_l1a=12f w_l1a_g2=3.4f w_x_g2=3.5f w_x_ld=16f w_g2_ld=1.5f w_ld_rfout=3.3f
+ cblock=2.95p rshunt=42 r_on=31 c_off=14f rbleed=65k w_plate=43f w_switch=14f w_g2_plate=4f w_plate_switch=0.7f
+ c_esd_vdd=22f r_esd_vdd=150 c_esd_vss=33f r_esd_vss=120 cpad=80f
+ r_vg2=3.3k c_vg2=3.9p
+ gain=1
.model noar_low noar_lna ls=2.8n l1=5.6n ldrain=5.6n q_coil=10 f_q=2.4g
+ c1=1p cg1=10p rg1=5k c3=10p c4=2.85p rg2=1.7k c5=44f c2=0.51p rdamp=1.9k
+ gm1=26m gmb1=3m gds1=2.2m sid1=0 gm2=15m gmb2=1.3m gds2=0.83m sid2=0
+ cgg1=0.9p cgd1=-0.4p cgs1=-0.45p cdg1=-0.4p cdd1=0.55p cds1=-0.02p csg1=-0.45p csd1=-0.02p css1=0.6p
+ cgg2=0.14p cgd2=-56f cgs2=-78f cdg2=-56f cdd2=76f cds2=-8f csg2=-78f csd2=-8f css2=97f
+ w_rfin=26f w_g1=57f w_l1a=29f w_x=35f w_g2=31f w_ld=10f w_rfout=6.5f
+ w_rfin_g1=16f w_rfin_l1a=117f w_g1_l1a=12f w_l1a_g2=3.4f w_x_g2=3.5f w_x_ld=16f w_g2_ld=1.5f w_ld_rfout=3.3f
+ cblock=2.95p rshunt=42 r_on=31 c_off=14f rbleed=65k w_plate=43f w_switch=14f w_g2_plate=4f w_plate_switch=0.7f
+ c_esd_vdd=22f r_esd_vdd=150 c_esd_vss=33f r_esd_vss=120 cpad=80f
+ m1_gg=0.2 m1_gd=0.034 m1_gb=0.046 m1_dd=0.001 m1_db=0.003 m1_bb=0.0032 m1_ggg=0.78 m1_ggd=0.19
+ m1_ggb=0.27 m1_gdd=-0.021 m1_gdb=0.03 m1_gbb=0.045 m1_ddd=-0.008 m1_ddb=-0.0077 m1_dbb=0.0025 m1_bbb=0.044
+ m2_gg=0.057 m2_gd=0.0063 m2_gb=0.011 m2_dd=-0.0011 m2_db=0.0033 m2_bb=0.0084 m2_ggg=0.12 m2_ggd=0.0056
+ m2_ggb=0.05 m2_gdd=-0.0016 m2_gdb=-0.012 m2_gbb=0.045 m2_ddd=0.0026 m2_ddb=-0.0013 m2_dbb=0.0068 m2_bbb=0.016
+ switch_dd=-0.0215 switch_ddd=-0.105 r_vg2=3.3k c_vg2=3.9p
+ gain=0
.model noar_low_linear noar_lna ls=2.8n l1=5.6n ldrain=5.6n q_coil=10 f_q=2.4g
+ c1=1p cg1=10p rg1=5k c3=10p c4=2.85p rg2=1.7k c5=44f c2=0.51p rdamp=1.9k
+ gm1=26m gmb1=3m gds1=2.2m sid1=0 gm2=15m gmb2=1.3m gds2=0.83m sid2=0
+ cgg1=0.9p cgd1=-0.4p cgs1=-0.45p cdg1=-0.4p cdd1=0.55p cds1=-0.02p csg1=-0.45p csd1=-0.02p css1=0.6p
+ cgg2=0.14p cgd2=-56f cgs2=-78f cdg2=-56f cdd2=76f cds2=-8f csg2=-78f csd2=-8f css2=97f
+ w_rfin=26f w_g1=57f w_l1a=29f w_x=35f w_g2=31f w_ld=10f w_rfout=6.5f
+ w_rfin_g1=16f w_rfin_l1a=117f w_g1_l1a=12f w_l1a_g2=3.4f w_x_g2=3.5f w_x_ld=16f w_g2_ld=1.5f w_ld_rfout=3.3f
+ cblock=2.95p rshunt=42 r_on=31 c_off=14f rbleed=65k w_plate=43f w_switch=14f w_g2_plate=4f w_plate_switch=0.7f
+ c_esd_vdd=22f r_esd_vdd=150 c_esd_vss=33f r_esd_vss=120 cpad=80f
+ r_vg2=3.3k c_vg2=3.9p
+ gain=0

* plain elements, coil loss 2*pi*2.4 GHz*l/10, the switch as r_on or c_off
.subckt plain rfin rfout vdd r_switch=1e15 c_switch=1e-21 switch_on=0
Lls rfin ls_mid 2.8n
Rls ls_mid 0 4.2223
C1 rfin 0 1p
Cg1 g1 0 10p
Rg1 g1 0 5k
Resd_vdd rfin esd_vdd 150
Cesd_vdd esd_vdd supply_rf 22f
Cesd_vss rfin esd_vss 33f
Resd_vss esd_vss 0 120
Cpad rfin 0 80f
Gm1 l1a rfin g1 rfin 26m
Gmb1 rfin l1a rfin 0 3m
Rds1 l1a rfin {1/2.2m} noisy=0
Bm1 l1a rfin i = 0.2*v(g1,rfin)*v(g1,rfin) + 0.034*v(g1,rfin)*v(l1a,rfin) - 0.046*v(g1,rfin)*v(rfin) + 0.001*v(l1a,rfin)*v(l1a,rfin)
+ - 0.003*v(l1a,rfin)*v(rfin) + 0.0032*v(rfin)*v(rfin) + 0.78*v(g1,rfin)*v(g1,rfin)*v(g1,rfin) + 0.19*v(g1,rfin)*v(g1,rfin)*v(l1a,rfin)
+ - 0.27*v(g1,rfin)*v(g1,rfin)*v(rfin) - 0.021*v(g1,rfin)*v(l1a,rfin)*v(l1a,rfin) - 0.03*v(g1,rfin)*v(l1a,rfin)*v(rfin)
+ + 0.045*v(g1,rfin)*v(rfin)*v(rfin) - 0.008*v(l1a,rfin)*v(l1a,rfin)*v(l1a,rfin) + 0.0077*v(l1a,rfin)*v(l1a,rfin)*v(rfin) + 0.0025*v(l1a,rfin)*v(rfin)*v(rfin)
+ - 0.044*v(rfin)*v(rfin)*v(rfin)
Cgs1 g1 rfin 0.45p
Cgd1 g1 l1a 0.4p
Cds1 l1a rfin 0.02p
Cgb1 g1 0 0.05p
Cdb1 l1a 0 0.13p
Csb1 rfin 0 0.13p
Ll1 l1a l1_mid 5.6n
Rl1 l1_mid x 8.4446
C3 x 0 10p
C4 l1a g2 2.85p
Rg2 g2 vg2 1.7k
Rvg2 vg2 0 3.3k noisy=0
Cvg2 vg2 0 3.9p
Gm2 ld x g2 x 15m
Gmb2 x ld x 0 1.3m
Rds2 ld x {1/0.83m} noisy=0
Bm2 ld x i = 0.057*v(g2,x)*v(g2,x) + 0.0063*v(g2,x)*v(ld,x) - 0.011*v(g2,x)*v(x) - 0.0011*v(ld,x)*v(ld,x)
+ - 0.0033*v(ld,x)*v(x) + 0.0084*v(x)*v(x) + 0.12*v(g2,x)*v(g2,x)*v(g2,x) + 0.0056*v(g2,x)*v(g2,x)*v(ld,x) - 0.05*v(g2,x)*v(g2,x)*v(x)
+ - 0.0016*v(g2,x)*v(ld,x)*v(ld,x) + 0.012*v(g2,x)*v(ld,x)*v(x) + 0.045*v(g2,x)*v(x)*v(x) + 0.0026*v(ld,x)*v(ld,x)*v(ld,x)
+ + 0.0013*v(ld,x)*v(ld,x)*v(x) + 0.0068*v(ld,x)*v(x)*v(x) - 0.016*v(x)*v(x)*v(x)
Cgs2 g2 x 78f
Cgd2 g2 ld 56f
Cds2 ld x 8f
Cgb2 g2 0 6f
Cdb2 ld 0 12f
Csb2 x 0 11f
Cblock vdd supply_rf 1n
Rblock supply_rf 0 1meg noisy=0
Lld supply_rf ld_mid 5.6n
Rld ld_mid ld 8.4446
Rdamp supply_rf ld 1.9k
C5 ld 0 44f
C2 ld rfout 0.51p
Cw_rfin rfin 0 26f
Cw_g1 g1 0 57f
Cw_l1a l1a 0 29f
Cw_x x 0 35f
Cw_g2 g2 0 31f
Cw_ld ld 0 10f
Cw_rfout rfout 0 6.5f
Cw_rfin_g1 rfin g1 16f
Cw_rfin_l1a rfin l1a 117f
Cw_g1_l1a g1 l1a 12f
Cw_l1a_g2 l1a g2 3.4f
Cw_x_g2 x g2 3.5f
Cw_x_ld x ld 16f
Cw_g2_ld g2 ld 1.5f
Cw_ld_rfout ld rfout 3.3f
Cblock_step g2 plate 2.95p
Rshunt plate switch 42
Rbleed switch 0 65k
Rswitch switch 0 {r_switch}
Bswitch switch 0 i = {switch_on}*(-0.0215*v(switch)*v(switch) - 0.105*v(switch)*v(switch)*v(switch))
Cswitch switch 0 {c_switch}
Cw_plate plate 0 43f
Cw_switch switch 0 14f
Cw_g2_plate g2 plate 4f
Cw_plate_switch plate switch 0.7f
.ends plain

Vin2 in2 0 dc 0 ac 1 sin(0 50m 2.44g)
Rin2 in2 rfin 50 noisy=0
Rout2 rfout 0 50 noisy=0
Xfull rfin rfout vdd2 plain c_switch=14f
Vin4 in4 0 dc 0 ac 1 sin(0 50m 2.44g)
Rin4 in4 rfin4 50 noisy=0
Rout4 rfout4 0 50 noisy=0
Xlow rfin4 rfout4 vdd4 plain r_switch=31 switch_on=1

.control
pre_osdi noar_lna.osdi
set num_threads=1
ac lin 5 2.3e9 2.6e9
write va_ac.raw v(rfin1) v(rfout1) v(rfin) v(rfout) v(rfin3) v(rfout3) v(rfin4) v(rfout4)
noise v(rfout1) Vin1 lin 1 2.44e9 2.44e9
write va_noise_model.raw
noise v(rfout) Vin2 lin 1 2.44e9 2.44e9
write va_noise_plain.raw
noise v(rfout3) Vin3 lin 1 2.44e9 2.44e9
write va_noise_model_low.raw
noise v(rfout4) Vin4 lin 1 2.44e9 2.44e9
write va_noise_plain_low.raw
tran 1p 4n
write va_tran.raw v(rfout1) v(rfout) v(rfout5) v(rfout3) v(rfout4) v(rfout6)
.endc
.end
