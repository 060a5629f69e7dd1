.subckt noar_bias VDD VSS EN ENB VG1D VG1 VG2

* constant-gm core
* two 5 um fingers at the current density of m1, the device whose gm the core holds. Its width and its mirror
* set only its own branch current, so the core's operating point and the stack current do not depend on them.
xmcore_unit nbias nbias VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
* one of four unit cells, a 1:4 common-centroid array with the unit
xmcore_wide1 wide_drain nbias core VSS sg13_lv_nmos w=20u l=0.13u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u
* same cell
xmcore_wide2 wide_drain nbias core VSS sg13_lv_nmos w=20u l=0.13u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u
* same cell
xmcore_wide3 wide_drain nbias core VSS sg13_lv_nmos w=20u l=0.13u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u
* same cell
xmcore_wide4 wide_drain nbias core VSS sg13_lv_nmos w=20u l=0.13u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u
* about 14.4 kohm, set for 1.35 mA in the stack at tt. With 1.0 mA the stack fell to 0.67 mA at ss_cold, where m1's
* beat current at the tone spacing modulates m2's gain and the low-gain intercept read -6 dBm
xrcore core VSS VSS rppd w=1u l=56u b=0
* holds the wide drain off pbias, so dibl does not follow vdd
xmcore_cascode pbias vcas wide_drain VSS sg13_lv_nmos w=10u l=0.5u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
* each pmos mirror cell is three 4 um by 0.5 um fingers over two, 3.1 uA a cell
* two cells carry the wide branch
xmcore_diode_top diode_mid pbias VDD VDD sg13_lv_pmos w=24u l=0.5u ng=6
+ as=5.76p ad=4.56p ps=34.88u pd=26.28u
* lower half of the same two cells
xmcore_diode pbias pbias diode_mid VDD sg13_lv_pmos w=16u l=0.5u ng=4
+ as=4.24p ad=3.04p ps=26.12u pd=17.52u
* five cells, two and a half times the wide branch into the unit
xmcore_mirror_top mirror_mid pbias VDD VDD sg13_lv_pmos w=60u l=0.5u ng=15
+ as=12p ad=12p ps=70u pd=70u
* lower half of the same five cells
xmcore_mirror nbias pbias mirror_mid VDD sg13_lv_pmos w=40u l=0.5u ng=10
+ as=8.8p ad=7.6p ps=52.4u pd=43.8u

* cascode bias
* one mirror finger
xmcascode_feed vcas pbias VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
* copy of the cascode at its current density
xmcascode_copy vcas vcas cascode_low VSS sg13_lv_nmos w=5u l=0.5u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
* unit finger at a third of the unit's density, about 35 mV below nbias
xmcascode_level cascode_low cascode_low VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u

* start-up
* weak pull-up, well below what xmstart_sense sinks once the core runs
xmstart_pull start ENB VDD VDD sg13_lv_pmos w=0.3u l=20u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
* one unit finger on nbias
xmstart_sense start nbias VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
* a few tens of uA, pulls pbias down until nbias rises
xmstart_kick pbias start VSS VSS sg13_lv_nmos w=1u l=1u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* minimum size, only holds start low while disabled
xmstart_clear start ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* replica feed
* twenty mirror cells, ten times the wide branch and one twentieth of the stack
xmfeed_top feed_mid pbias VDD VDD sg13_lv_pmos w=240u l=0.5u ng=60
+ as=46.8p ad=45.6p ps=271.4u pd=262.8u
* lower half of the same twenty cells
xmfeed VG2 pbias feed_mid VDD sg13_lv_pmos w=160u l=0.5u ng=40
+ as=31.6p ad=30.4p ps=183.8u pd=175.2u
* 1 pF lets vg2 reach the supply soon after enable and stay there until the m1 replica conducts. m2 charges c3
* meanwhile, and g2 charges the gain step's blocking capacitor through its bleed, which would otherwise draw that
* charge from the replica feed for several tenths of a microsecond after vg2 settles.
xcvg2 VG2 VSS cap_cmim w=25.8u l=25.8u

* replica stack
* m2 scaled down by 20
xmreplica_m2 VG2 VG2 replica_x VSS sg13_lv_nmos w=6u l=0.13u ng=2
+ as=2.04p ad=1.14p ps=13.36u pd=6.76u
* m1 scaled down by 20, with the 5 um fingers of m1
xmreplica_m1 replica_x replica_gate replica_source VSS sg13_lv_nmos w=40u l=0.13u ng=8
+ as=9.1p ad=7.6p ps=53.64u pd=43.04u
* 87.5 ohm, twenty times the dc resistance of ls (4.37 ohm)
xrreplica_ls replica_source VSS VSS rppd w=10u l=3.09u b=0

* replica gate filter
* the replica's gate follows vg1 with about the rg1 cg1 time constant of g1, so the loop drives g1 itself
* onto its value on enable and does not wait for cg1 behind rg1. The leg is one divider leg in rppd (73 kohm).
xrcopy VG1 replica_gate VSS rppd w=0.5u l=35.455u b=3
* about 0.7 pF with the replica's gate, set for the fastest settling at tt
xccopy replica_gate VSS cap_cmim w=12u l=36u

* x reference
* four equal rhigh legs give vdd/4 at about 0.6 uA. Each is written as the PCell draws it (four stripes, three
* bends), because the kit's LVS deck reads that form and merges series legs.
xrdivider1 VDD tap1 VSS rhigh w=0.5u l=35.455u b=3
* same leg
xrdivider2 tap1 tap2 VSS rhigh w=0.5u l=35.455u b=3
* same leg
xrdivider3 tap2 reference VSS rhigh w=0.5u l=35.455u b=3
* same leg
xrdivider4 reference divider_low VSS rhigh w=0.5u l=35.455u b=3
* its on-resistance is negligible against one leg
xmdivider_switch divider_low EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u

* error amplifier
* the replica x drives the diode side of the mirror, so vg1 rises with it
* three single mirror fingers, about 6 uA
xmamp_tail tail pbias VDD VDD sg13_lv_pmos w=12u l=0.5u ng=3
+ as=2.88p ad=2.88p ps=17.44u pd=17.44u
* wide enough to sit near weak inversion, which leaves the tail headroom at 1.08 V
xmamp_in_x mirror replica_x tail VDD sg13_lv_pmos w=10u l=0.5u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
* matches xmamp_in_x
xmamp_in_reference VG1D reference tail VDD sg13_lv_pmos w=10u l=0.5u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
* l = 1 um for output resistance
xmamp_mirror_diode mirror mirror VSS VSS sg13_lv_nmos w=2u l=1u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* matches the diode
xmamp_mirror_out VG1D mirror VSS VSS sg13_lv_nmos w=2u l=1u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* slew aid
* the tail alone charges cg1 at under 1 V/us, so extra tail current is added
* in proportion to how far the x-side current has fallen below one mirror finger.
* it is zero near balance, so the loop's small-signal gain is unchanged.
* copy of the x-side current
xmslew_sense slew_node mirror VSS VSS sg13_lv_nmos w=2u l=1u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* one mirror finger, about half the balanced x-side current
xmslew_load slew_node pbias VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
* takes what the sense leaves of the load current
xmslew_diode slew_node slew_node VSS VSS sg13_lv_nmos w=2u l=1u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* four times the diode
xmslew_out slew_p slew_node VSS VSS sg13_lv_nmos w=8u l=1u ng=4
+ as=2.12p ad=1.52p ps=14.12u pd=9.52u
* one pmos finger
xmslew_diode_p slew_p slew_p VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
* equal to the pmos diode, so at most four load currents join the tail; more shortens the time vg2 spends at
* the supply on enable
xmslew_tail tail slew_p VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u

* enable switches
* small, they only hold the mirror gates
xmoff_pbias pbias EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* small, they only hold the mirror gates
xmoff_nbias nbias ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

.ends noar_bias
