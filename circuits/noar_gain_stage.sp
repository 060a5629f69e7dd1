* current-reused common-source stage on node x
.subckt noar_gain_stage L1A L1B LD VG2 G2 VSS

* 120 um, twenty times its replica, keeps Cgd2 near 40 fF, so feedback between the l1 and ld tanks leaves K above 1
XM2 LD G2 L1B VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u

* 2.95 pF couples L1A to g2, and with l1 puts the interstage peak between the kit's two mos models
XC4 L1A G2 cap_cmim w=44.3u l=44.3u

* 10 pF at x, 6.5 ohm at 2.44 GHz against the l1 coil, in two plates for the MIM area limit
XC3A L1B VSS cap_cmim w=57.7u l=57.7u
XC3B L1B VSS cap_cmim w=57.7u l=57.7u

* 2.1 kohm gate feed damps the interstage tank for stability and flattens the band for both mos models; above
* 1.4 kohm its own noise at g2 falls, which pays for the gain step's off capacitance there
XRG2 VG2 G2 VSS rppd w=1u l=8u b=0

.ends noar_gain_stage
