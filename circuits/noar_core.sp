* noar active core, coils outside
.subckt noar_core RFIN RFOUT EN GAIN L1A L1B LD VG1D VG1 VDD VSS
Xesd RFIN VDD VSS noar_esd
Xinput RFIN L1A VG1 VSS noar_input_stage
Xgain L1A L1B LD VG2 G2 VSS noar_gain_stage
Xoutput LD RFOUT VDD VSS noar_output_match
Xbias VDD VSS EN ENB VG1D VG1 VG2 noar_bias
Xpowerdown EN ENB VG1 VG2 VDD VSS noar_powerdown
Xstep G2 GAIN ENB VDD VSS noar_gain_step

.ends noar_core
