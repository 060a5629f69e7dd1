NOAR model against the same equations as plain elements, in both gain modes
* the model card and the element values below are the same figures; M1 and M2 get reciprocal
* capacitances here, which the plain elements can hold, and the output conductances make no noise
* in either, because the model carries the channel noise in sid1 and sid2 (zero here); the esd diodes'
* series resistances are about 20 times the kit's, so that their noise shows at the tests' tolerance
.param vdd=1.2

* a supply each, through 1 ohm
Vsupply1 supply1 0 dc 1.2
Rsupply1 supply1 vdd1 1
Vsupply2 supply2 0 dc 1.2
Rsupply2 supply2 vdd2 1
Vsupply3 supply3 0 dc 1.2
Rsupply3 supply3 vdd3 1
Vsupply4 supply4 0 dc 1.2
Rsupply4 supply4 vdd4 1

* model, full gain and low gain
Vin1 in1 0 dc 0 ac 1
Rin1 in1 rfin1 50 noisy=0
Rout1 rfout1 0 50 noisy=0
Nlna rfin1 rfout1 vdd1 noar_full
Vin3 in3 0 dc 0 ac 1
Rin3 in3 rfin3 50 noisy=0
Rout3 rfout3 0 50 noisy=0
Nlow rfin3 rfout3 vdd3 noar_low
.model noar_full noar_lna ls=2.8n l1=5.6n ldrain=5.6n q_coil=10 f_q=2.4g
+ c1=1p cg1=10p rg1=5k c3=10p c4=2.85p rg2=1.7k c5=44f c2=0.51p rdamp=1.9k
+ gm1=26m gmb1=3m gds1=2.2m sid1=0 gm2=15m gmb2=1.3m gds2=0.83m gm3=0 sid2=0
+ cgg1=0.9p cgd1=-0.4p cgs1=-0.45p cdg1=-0.4p cdd1=0.55p cds1=-0.02p csg1=-0.45p csd1=-0.02p css1=0.6p
+ cgg2=0.14p cgd2=-56f cgs2=-78f cdg2=-56f cdd2=76f cds2=-8f csg2=-78f csd2=-8f css2=97f
+ w_rfin=26f w_g1=57f w_l1a=29f w_x=35f w_g2=31f w_ld=10f w_rfout=6.5f
+ w_rfin_g1=16f w_rfin_l1a=117f w_g1_l1a=12f w_l1a_g2=3.4f w_x_g2=3.5f w_x_ld=16f w_g2_ld=1.5f w_ld_rfout=3.3f
+ cblock=2.95p rshunt=42 r_on=31 c_off=14f rbleed=65k w_plate=43f w_switch=14f w_g2_plate=4f w_plate_switch=0.7f
+ c_esd_vdd=22f r_esd_vdd=150 c_esd_vss=33f r_esd_vss=120 cpad=80f
+ gain=1
.model noar_low noar_lna ls=2.8n l1=5.6n ldrain=5.6n q_coil=10 f_q=2.4g
+ c1=1p cg1=10p rg1=5k c3=10p c4=2.85p rg2=1.7k c5=44f c2=0.51p rdamp=1.9k
+ gm1=26m gmb1=3m gds1=2.2m sid1=0 gm2=15m gmb2=1.3m gds2=0.83m gm3=0 sid2=0
+ cgg1=0.9p cgd1=-0.4p cgs1=-0.45p cdg1=-0.4p cdd1=0.55p cds1=-0.02p csg1=-0.45p csd1=-0.02p css1=0.6p
+ cgg2=0.14p cgd2=-56f cgs2=-78f cdg2=-56f cdd2=76f cds2=-8f csg2=-78f csd2=-8f css2=97f
+ w_rfin=26f w_g1=57f w_l1a=29f w_x=35f w_g2=31f w_ld=10f w_rfout=6.5f
+ w_rfin_g1=16f w_rfin_l1a=117f w_g1_l1a=12f w_l1a_g2=3.4f w_x_g2=3.5f w_x_ld=16f w_g2_ld=1.5f w_ld_rfout=3.3f
+ cblock=2.95p rshunt=42 r_on=31 c_off=14f rbleed=65k w_plate=43f w_switch=14f w_g2_plate=4f w_plate_switch=0.7f
+ c_esd_vdd=22f r_esd_vdd=150 c_esd_vss=33f r_esd_vss=120 cpad=80f
+ gain=0

* plain elements, coil loss 2*pi*2.4 GHz*l/10, the switch as r_on or c_off
.subckt plain rfin rfout vdd r_switch=1e15 c_switch=1e-21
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
Rg2 g2 0 1.7k
Gm2 ld x g2 x 15m
Gmb2 x ld x 0 1.3m
Rds2 ld x {1/0.83m} noisy=0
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
Cswitch switch 0 {c_switch}
Cw_plate plate 0 43f
Cw_switch switch 0 14f
Cw_g2_plate g2 plate 4f
Cw_plate_switch plate switch 0.7f
.ends plain

Vin2 in2 0 dc 0 ac 1
Rin2 in2 rfin 50 noisy=0
Rout2 rfout 0 50 noisy=0
Xfull rfin rfout vdd2 plain c_switch=14f
Vin4 in4 0 dc 0 ac 1
Rin4 in4 rfin4 50 noisy=0
Rout4 rfout4 0 50 noisy=0
Xlow rfin4 rfout4 vdd4 plain r_switch=31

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
.endc
.end
