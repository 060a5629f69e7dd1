* output match at the m2 drain into 50 ohm
.subckt noar_output_match LD RFOUT VSS

* 56 fF shunt trims the ld tank centre, staggered below the interstage peak to flatten the band
XC5 LD VSS cap_cmim w=6.2u l=6.2u

* 0.51 pF series transforms 50 ohm up to the drain and blocks dc
XC2 LD RFOUT cap_cmim w=18.4u l=18.4u

.ends noar_output_match
