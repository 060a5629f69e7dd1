NOAR model bench, 50 ohm source and load, run on the transistors and on the model in each gain mode
.options method=gear reltol=1e-4

Vsupply supply 0 {vdd}
Rsupply supply vdd 1
Venable enable_drive 0 {vdd}
Renable enable_drive en 1k
* gain_high = 0 selects low gain; the model command sets it and the tone for each mode
.param gain_high = 1
Vgain gain_drive 0 {gain_high*vdd}
Rgain gain_drive gain 1k

* 80 fF of pad at rfin, the block's operating condition, in both views
Cpad rfin 0 80f
* the model command puts the model in place of this line
Xdut rfin rfout en gain vdd 0 noar_lna

* two tones of -45 dBm each behind 50 ohm, also the ac and noise input
.param tone = 3.5566m
Vtone1 tone_mid 0 dc 0 ac 1 sin(0 {tone} 2.43e9)
Vtone2 source tone_mid dc 0 sin(0 {tone} 2.45e9)
Rsource source port1 50 noisy=0
Cblock port1 rfin 1n
Rload rfout 0 50 noisy=0

.control
set num_threads=1
op
write model_op.raw
ac lin 31 2.3e9 2.6e9
write model_ac.raw v(source) v(port1) v(rfout)
noise v(rfout) Vtone1 lin 31 2.3e9 2.6e9
* the spectrum, not the integrated noise that ngspice leaves as the current plot
setplot noise1
write model_noise.raw
* the two tones only where the command sets two_tone (make records), since the transient is most of the run
if $?two_tone
save v(source) v(rfout)
tran 5p 120n
let vsrc = v(source)
let vout = v(rfout)
write model_tran.raw time vsrc vout
end
.endc
.end
