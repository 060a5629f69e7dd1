* output match at the m2 drain into 50 ohm
.subckt noar_output_match LD RFOUT VDD VSS

* 1.7 kohm across ld lowers the output tank's Q. Without it, m2's Cgd turns the interstage tank's load negative
* where the output tank is still inductive, and K fell to 0.68 with m1 in the kit's rf mode and m2 in the default model;
* with the stack at 1.3 mA, 2.0 kohm left K at 1.15 there
XRDAMP LD VDD VSS rppd w=1u l=6.2u b=0

* 34 fF shunt trims the ld tank centre above the interstage peak
XC5 LD VSS cap_cmim w=4.7u l=4.7u

* 0.57 pF series transforms 50 ohm up to the drain and blocks dc
XC2 LD RFOUT cap_cmim w=19.4u l=19.4u

.ends noar_output_match
