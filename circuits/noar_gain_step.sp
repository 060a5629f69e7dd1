* switched attenuator at the m2 gate for the low-gain mode
.subckt noar_gain_step G2 GAIN ENB VDD VSS

* gain select, low gain only while enabled
* a nor of GAIN and ENB, so en low holds the switch off whatever GAIN is and the pin sees two small gates
xmnor_p_gain nor_mid GAIN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnor_p_enable lowgain ENB nor_mid VDD sg13_lv_pmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmnor_n_gain lowgain GAIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmnor_n_enable lowgain ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u

* attenuator
* 2.95 pF, as c4, blocks the 0.8 V of g2 and is 22 ohm at 2.44 GHz in series with the shunt
xcblock G2 plate cap_cmim w=44.3u l=44.3u
* about 32 ohm with its heads sets the step near 10.7 dB at tt; a shorter shunt deepens the step but lowers the
* low-gain intercept, by about 0.6 dB a decibel at ss_cold
xrshunt plate switch VSS rppd w=20u l=2.2u b=0
* about 25 ohm on at 1.08 V; 20 um keeps its off capacitance small, and 30 or 40 um lowered the low-gain intercept
xmswitch switch lowgain VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
+ as=4.2p ad=3.4p ps=26.72u pd=21.36u
* 65 kohm holds the plate at 0 V while the switch is off, so a gain edge finds no charge on it
xrbleed switch VSS VSS rhigh w=0.5u l=20u b=0

.ends noar_gain_step
