Design failures
===============

Each failure met while building NOAR is kept here with its cause and fix. Figures are from the schematic at tt unless a corner is named, and each names the run that gave it.

First cut oscillates
--------------------

The first cut had M1 and M2 both 600 um wide, with the gates biased from fixed voltages in a scratch deck. Rollett K was -1.1 near 2.2 GHz and S22 rose above 0 dB. M2's Cgd of about 0.2 pF sat between two inductive tanks (L1 at the gate, Ld at the drain), which is a tuned-input tuned-output oscillator. M2 was cut to 110 um (Cgd near 35 fF), RG2 was set to 1.7 kohm to damp the interstage tank, and the tanks were retuned. K is now 2.05 at its worst corner (ff_cold) in ``signoff run signoff/noar.toml``.

Noise figure of the first cut
-----------------------------

The same first cut read 4.6 dB. The narrow first-stage load gave little gain ahead of M2, so M2 and RG2 added as much noise as M1. L1 was raised to 7.6 nH and M1 widened to 790 um (later 7.3 nH and 800 um, to centre the gain on the band and hold the replica ratio at 20), which took the figure to 3.6 dB with the transistor bias (``signoff sim signoff/noar.toml noise --corner tt``).

Noise figure above its 3.0 dB budget
------------------------------------

The budget at tt on the schematic is 3.0 dB. The limit of the NOAR specification (5.0 dB) and its stretch row (3.5 dB at tt) are met.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - NF at tt
     - NF at ss_hot
   * - 1
     - C1 from 1.5 pF to 1.0 pF and LS from 1.91 nH to 2.5 nH, chosen from the C1 and LS sweep (``make sweep``)
     - 3.59 to 3.42 dB
     - 4.12 to 3.93 dB
   * - 2
     - M1 to 800 um and M2 to 120 um, which holds the replica ratio at exactly 20 and brings the stack to 0.95 mA, and L1 to 7.3 nH to centre the gain on the band
     - 3.42 to 3.35 dB
     - 3.93 to 3.86 dB

The second change was made for the replica ratio and the band centre, not for noise. A noise breakdown of the first-cut deck at tt (M1 790 um with fixed gate voltages, LS 1.91 nH) shows where the excess comes from: M1's channel and induced gate noise make about 55% of F - 1, the Q = 10 coils LS and L1 about 15% each, and RG2 and M2 the rest. The 3.0 dB budget means taking F - 1 from 1.16 to 1.0, mostly out of M1, whose noise falls only as its gm rises with the stack current that the 1.14 mW power budget holds. No run at higher current was made.

Power above its budget
----------------------

The budget at tt is 1.14 mW. The first schematic drew 1.22 mW with the stack at 0.95 mA, because M1's input resistance rises with its interstage load and needs the extra gm to hold S11. The retune for the extracted core (see Gain lost on the extracted core) raised the stack to 1.23 mA, and the startup bench now reads 1.62 mW at tt. The limit of the NOAR specification (2.4 mW) is met, and the extracted figures over mismatch are in the README.

Transient gain short of S21
---------------------------

The function bench first read 13.1 dB at tt while S21 at 2.44 GHz was 15.3 dB. With gear integration and default truncation error control, the tone ran at about 23 ps a step (18 points a period) and the integrator damped the tanks. Trapezoidal integration rang and read -16.5 dB. The bench now sets trtol=0.3, which gives about 7.6 ps a step and 15.1 dB for 12 s of CPU time (``signoff sim signoff/noar.toml function --corner tt``).

Bias too slow at ss_cold
------------------------

The first bias charged the 10 pF behind VG1 from the 9.5 uA tail of its error amplifier alone and settled in 2.15 us at ss_cold, over the 2 us limit. A slew boost was added: a comparator on the replica X switched a PMOS from VDD into VG1 while X was more than about 40 mV above its reference. That boost oscillated (next section) and was replaced. The 0.5 us budget is still missed, because the start cannot finish before the 1 us supply ramp ends and 1% in weak inversion takes about 7 RG1·CG1.

Slew boost oscillating
----------------------

In the startup bench at tt the comparator's output swung rail to rail about 15 times between 0.71 and 0.85 us, and the stack current showed pulses of up to 0.45 mA, again after re-enable. A comparator inside the bias loop is a relaxation oscillator. It was replaced by a continuous slew aid: a copy of the x-side current of the error amplifier is subtracted from one mirror finger, and what is left is mirrored into the amplifier's tail, so the aid grows as the x side starves and is zero near balance. The startup bench now reads one rise of the stack current through half its final value at every corner, in both enabled phases.

Stack current following the wrong gm
------------------------------------

The first constant-gm core held the gm of its own 2 um device in weak inversion, so the stack ran 0.55 mA at ss_cold and 1.29 mA at ff with 1.08 V and 85 C, and worst in-band S21 spread from 12.5 to 16.0 dB. The core now holds the gm of a copy of M1 (5 um fingers at L = 0.13 um and M1's current density, in a 1:4 pair), and both core devices sit under cascodes on one gate bias, so their drains do not follow VDD. In ``make design`` (schematic, stack at 1.23 mA) gm1 stays within 13.0% of its tt value over the four corners and the four crossings, and the stack current moves by -2.7% and +2.2% at 1.08 V and 1.32 V.

Gain lost on the extracted core
-------------------------------

With the first tune (L1 7.3 nH, LD 6.5 nH, LS 2.5 nH, 0.95 mA) the extracted RF devices with the bias schematic peaked at 14.1 dB near 2.16 GHz, and the worst in-band S21 fell to 10.6 dB at tt and 8.9 dB at ss_cold. These figures are from a scratch configuration that extracted the drawn RF part alone, before the bias was drawn. Magic extracts M1 finger by finger, and PSP gives 160 single 5 um fingers more capacitance than one device with ng = 160. An AC run at 2.44 GHz (tt, Vgs 0.41 V, Vds 0.32 V) gives Cgg 1.11 pF against 0.79 pF, Cgd 0.49 pF against 0.33 pF, and Cdd 0.65 pF against 0.49 pF. Splitting M1 into single fingers in the schematic alone moved the schematic peak from 17.0 dB at 2.34 GHz to 14.6 dB at 2.23 GHz. The 117 fF that the layout adds between RFIN and L1A alone moved it to 16.1 dB at 2.30 GHz.

The tune was redone on the same scratch extraction, at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Worst S21 in band
     - Worst S11 in band
   * - 1
     - L1 and LD to 5.6 nH, stack at 0.95 mA
     - 14.5 dB
     - -9.9 dB
   * - 2
     - stack to 1.09 mA, then 1.23 mA (constant-gm resistor 70 um, then 62 um)
     - 15.3 dB, then 16.1 dB
     - -10.7 dB, then -11.5 dB
   * - 3
     - LS to 2.8 nH (1.9 to 2.3 nH and 3.1 nH were worse for S11), replica LS to 84.4 ohm
     - 16.0 dB
     - -11.7 dB

The third attempt is the design. On the scratch extraction it gave 14.6 dB worst in band at ss_cold (14.7 dB at ss_hot) and 13.7 dB at the worst of 20 mismatch samples, with NF 3.09 dB at tt. The figures of the fully drawn core are in the README.

S11 short of its budget
-----------------------

The budget is -12 dB and the limit of the NOAR specification is -8 dB. After the retune, the input resistance on the scratch extraction of the RF part is 68 to 84 ohm across the band at tt, so the match stays near -11.8 dB however LS is tuned. The drawn core reads -11.8 dB at tt and -11.3 dB at its worst mismatch sample (``signoff run signoff/noar.toml``). Rin falls only as gm1 + gmb1 rises, which costs power, and a C1 of 0.75 pF instead of 1 pF was worse (-11.2 dB at the best LS). A larger C1 did not fit beside M1 in the drawn core.

VG2 feed headroom at a crossing
-------------------------------

The budget for Vds minus Vdsat of the feeds is 50 mV at ss_hot, ss_cold and the ss crossings with low rppd. With the stack at 1.23 mA, ``make design`` reads 37 mV for the VG2 feed at ss_hot_lowres (ss, 1.08 V, 85 C, low rppd), where the constant-gm current is 12% above tt. The feed is still in saturation there, and the stack current, S21 and S11 at that crossing are in the Crossings document. Widening only the feed's lower half would change its mirror ratio, so no change was made.
Main stack off its replica ratio
--------------------------------

The main stack ran at 20.6 times the replica current, not 20. Main M2 has 0.86 V across it against 0.54 V in its replica, so DIBL put main X about 27 mV above the replica X. The constant-gm resistor was trimmed so that the stack carries its design current at tt.

Noise plot lost in the sweep
----------------------------

The C1 and LS sweep first wrote no noise records. ngspice answered 'no such plot named noise1' when the deck selected the spectrum by name inside its loop. The benches now write the current plot right after each noise analysis, which is the spectrum when no summary is asked for.

Model gain above the transistors
--------------------------------

The budget for model_s21 is 0.2 dB and the limit of the NOAR specification is 0.5 dB. The first model, with six reciprocal capacitances for each device and its drain coil returned to ground, read 17.03 dB at 2.44 GHz against 16.62 dB on the extracted core at tt, 0.40 dB high. Its input impedance agreed within 2 ohm, so the loss was sought after the input. These figures are from scratch runs of the model command on the run folder of ``signoff sim signoff/noar.toml model --corner tt``.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Model S21 at tt
     - Error
   * - 1
     - each device carries its nine capacitance coefficients from its admittances at 2.44 GHz, so Cgd and Cdg differ as they do in PSP
     - 16.97 dB
     - 0.34 dB
   * - 2
     - a VDD pin, with the drain coil returned to it, because the bench feeds the supply through 1 ohm and the coil's current flows through it (the transistors read 16.89 dB with 0.1 mohm there)
     - 16.70 dB
     - 0.08 dB

The first attempt also brought the model's NF from 2.80 dB to 3.06 dB against 3.08 dB. The second is the design.

Model transient stalling on its coils
-------------------------------------

With each coil written as ``V(a, b) <+ l * ddt(I(a, b))``, a 12 ns transient of the model took 217,000 time points at about 28 Newton iterations each, and with the drain coil on a dc-blocked supply node the model read 7.8 to 9.0 dB, a figure that moved with the size of the block. Each coil is now the equation of a node that carries its current (v = r·i + l·di/dt, one volt per ampere), so ngspice sees current contributions only. The same transient then took 2,408 points at two iterations each, and the model read the same S21 (16.968 dB) with the pin grounded and with 0.1 mohm to an ideal supply. The cause inside ngspice's OSDI interface was not isolated.

Band centre resting on one MOS model
------------------------------------

The kit gives M1 and M2 a second description, its RF mode (rfmode=1), in which the extracted fingers carry less gate capacitance. With the tune that was signed off at 1.23 mA, the RF mode moved the S21 peak from 2.38 to 2.59 GHz at tt, tilted the band by up to 3.9 dB (ff_cold) and took S11 to -8.7 dB. The budget is a worst in-band S21 within 1.5 dB of its peak and S11 at -10 dB or better with both models at every corner, with the stack near 1.0 mA. The attempts below are scratch runs of ``signoff sim`` with the sp bench on copies of the extracted netlist of the previous core, with the constant-gm resistor at 76 um (1.0 mA at tt), each read as the worst over tt, ss_hot, ss_cold and ff_cold and both models.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - S21 worst (dB)
     - Below peak (dB)
     - S11 worst (dB)
   * - 1
     - the signed-off passives at 1.0 mA (L1 5.6 nH, Ld 5.6 nH, LS 2.8 nH, C4 2.85 pF, C5 44 fF, RG2 1.7 kohm)
     - 13.24
     - 4.24
     - -9.08
   * - 2
     - L1 raised to 6.05 nH, which moves both peaks down
     - 11.94
     - 2.47
     - -8.78
   * - 3
     - a Nelder-Mead search over L1, Ld, LS, C1, C4, C5 and RG2 (62 runs), best at L1 5.68 nH, Ld 6.28 nH, LS 2.89 nH, C4 44.3 um, C5 5.96 um, RG2 5.1 um
     - 12.34
     - 2.10
     - -10.60
   * - 4
     - along the search's last direction: L1 5.5 nH, Ld 6.5 nH, C5 6.2 um, LS 2.9 nH (K 1.32 at ff_cold)
     - 12.52
     - 1.86
     - -11.02

The fourth attempt is the design. A fifth step (L1 5.4 nH, Ld 6.7 nH) gave 1.68 dB below the peak, but K fell to 1.23, so it was not taken. C1 stays at 25.8 um square, because a 27 um plate, which the search preferred, reached the source collector of M1 and shorted RFIN to the plate (LVS) and broke MIM.d. On the drawn core, ``make rfmode`` reads a worst in-band S21 1.73 dB below the peak with the signed-off model (ss_cold) and 1.87 dB with the RF mode (ff_cold), so the 1.5 dB budget is missed. The two models' peaks lie 0.20 to 0.23 GHz apart at every corner (2.31 to 2.36 GHz against 2.53 to 2.56 GHz), and with the band between them each model's far band edge lies 0.12 to 0.17 GHz from its peak. Flatter tanks need lower Q, which costs the gain that pays for the lower power. S11 is -10.2 dB or better with both models, and every binding row is met with both.

Power above its 1.3 mW aim
--------------------------

The aim is 1.3 mW at tt on the extracted core, with the bias and replicas at most 0.08 mA. The constant-gm resistor sets the stack. At 62, 70, 78 and 86 um it gave 1.23, 1.09, 0.97 and 0.88 mA at tt, and 0.83, 0.73, 0.65 and 0.59 mA at ss_cold (scratch ``signoff sim`` sp runs on the previous extracted core). At 78 um the signed-off tune read 14.7 dB at tt and -10.4 dB S11, and the re-centring costs about 1 dB more, so 76 um (1.0 mA) was taken. The startup bench reads 1.31 mW at tt (``signoff sim signoff/noar.toml startup --corner tt`` on the drawn core), 0.01 mW over the aim. The worst in-band S21 at ss_cold over 20 mismatch samples is 11.8 dB with the signed-off model and 13.1 dB with the RF mode (``make rfmode``), against a budget of 11 dB.

The bias and replicas draw 0.094 mA at tt (supply current 1.094 mA against a 1.000 mA stack, from the current bench of ``make design-current``), against 0.08 mA. The replica stack alone takes 50 uA at its 1:20 ratio, and a 1:30 ratio would raise the stack current's mismatch spread past its 5% budget. No change to the bias was made in this revision.

NF at tt above its 3.4 dB budget
--------------------------------

At 1.0 mA the noise bench reads 3.46 dB at tt with the signed-off model and 3.64 dB with the RF mode (``make rfmode``), against a budget of 3.4 dB. gm1 falls with the stack current, and RG2 was lowered from 1.7 to 1.4 kohm to flatten the band, which adds its own noise at g2. The limit of the NOAR specification (5.0 dB) and its stretch row (3.5 dB at tt) are met with the signed-off model.

Gain step's off network detuning the interstage tank
----------------------------------------------------

With the network first drawn (blocking MIM 44.3 um square, shunt rppd 20 um by 1.6 um, 20 um switch) and the tune of the 1.0 mA core (L1 5.5 nH, Ld 6.5 nH, RG2 1.4 kohm), the extracted core in full gain read a worst in-band S21 of 12.87 dB at tt with its peak at 2.29 GHz, and NF 3.497 dB (``signoff sim signoff/noar.toml sp --corner tt`` and ``noise``), against 14.16 dB and 3.463 dB without the network. The off network puts about 55 fF on g2 (the block's lower plate carries 30 fF to the substrate, the off switch about 25 fF), in series with the 2.95 pF block, and g2 sits behind C4 on the interstage tank. Removing the block from a copy of the extracted netlist gave back 13.91 dB and 3.461 dB at the same tune, so the NF cost was 0.034 dB against the 0.03 dB allowed. The attempts below are scratch runs of the sp and noise decks that ``signoff sim`` configured, on copies with the coil parameters and RG2's length changed, at tt unless named.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - S21 worst, tt (dB)
     - NF, tt (dB)
   * - 1
     - coils alone: L1 4.6 to 5.5 nH, Ld 5.4 to 6.5 nH; best S21 at L1 4.8 nH, Ld 6.1 nH, best NF at L1 5.5 nH
     - 14.75 (L1 4.8 nH)
     - 3.63 (L1 4.8 nH), 3.497 at best
   * - 2
     - RG2 from 1.4 to 2.1 kohm (8 um), whose own noise at g2 falls, with L1 5.2 nH and Ld 6.0 nH
     - 14.29
     - 3.413
   * - 3
     - the same RG2 with L1 5.05 nH and Ld 6.7 nH, read over the four corners with both MOS models (``make rfmode`` decks), because attempt 2 left the RF mode's band 2.93 dB below its peak at ff_cold against 1.87 dB before
     - 14.07
     - 3.438

The third attempt is the design. A grid of 60 points over RG2 (5.1 to 9 um), L1 (5.05 to 5.5 nH) and Ld (5.8 to 6.9 nH) gave no point with a worst in-band S21 below its peak under 1.55 dB with both models while S21 at tt stayed above 13.96 dB; the one taken lies 1.89 dB below its peak in the RF mode at ff_cold, where the 1.0 mA core read 1.87 dB, and K is 1.31 at its lowest against 1.32. With the shunt lengthened for the low-gain intercept (next failure) the extracted core reads 14.03 dB and NF 3.438 dB at tt (``signoff sim signoff/noar.toml sp noise --corner tt,ss_hot,ss_cold,ff_cold``), and ``make rfmode`` reads the band at most 1.57 dB below its peak with the default model (ss_cold) and 1.85 dB in the RF mode (ff_cold), against the 1.5 dB budget, which stays missed.

Low-gain intercept below its row
--------------------------------

With the first drawn network (shunt 20 um by 1.6 um, about 24 ohm, 20 um switch) the low-gain IIP3 read -3.33 dBm at tt against at least -3 dBm, with a step of 12.13 dB (``signoff sim signoff/noar.toml lowgain_twotone --corner tt``, on the retuned core). The IM3 read at L1A gave M1's share at +5.2 dBm, so the distortion comes after M1. The attempts are scratch runs of the configured lowgain_twotone deck at tt on copies of the extracted netlist with the shunt's length, and in the third the switch's fingers, changed. The steps are from the lowgain deck on the same copies.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - IIP3, tt (dBm)
     - Step, tt (dB)
   * - 1
     - shunt shortened to 1.2 and 1.0 um, to attenuate M2's drive further
     - -3.52 and -3.62
     - 12.68 and 12.97
   * - 2
     - shunt lengthened to 2.2 and 3.0 um
     - -3.09 and -2.77
     - 11.37 and 10.49
   * - 3
     - switch widened to 30 and 40 um, shunt 2.4 and 3.0 um
     - -3.28 and -3.46 (2.4 um), -3.04 and -3.18 (3.0 um)
     - deeper than with 20 um at the same shunt

The intercept falls as the step deepens, whatever carries the shunt current, so a wider switch did not help at an equal step. The shunt is 3.0 um (about 42 ohm): the drawn core reads -2.77 dBm with an IM3 slope of 2.93 at tt, and a step of 10.49 dB at tt, 9.60 dB at ss_hot, 10.36 dB at ss_cold and 11.29 dB at ff_cold (``signoff sim signoff/noar.toml lowgain lowgain_twotone``). Both rows hold with 0.23 dB and 0.60 dB to spare.

Gain-step fault inside its window
---------------------------------

The planted layout fault draws the shunt 0.5 um long in place of 3.0 um. A decade short (0.3 um) is below the shortest rppd that the kit's PCell draws. On scratch copies of the extracted netlist the 0.5 um shunt gives a step of 13.75 dB at tt, 12.65 dB at ss_hot, 13.74 dB at ss_cold and 14.42 dB at ff_cold, all inside the 9 to 15 dB row, because the switch's 25 ohm and the block's 22 ohm remain in series with it. The gain_step row does not catch it, and that fault stays listed under faults in signoff/pending. The same patch lowers the low-gain IIP3 at tt to -3.88 dBm, and a second fault entry with the same patch is caught by lowgain_iip3. LVS of the drawn core also reports the body (rppd L 0.5 um against 3 um), so the resistor lengths are compared by LVS after all.

The row was then narrowed to what an AGC can use: gain_step and gain_step_mismatch hold 9 to 13 dB, and two more rows hold the step's lowest and highest value across the band to 9 and 13 dB at every corner. The design is unchanged, and its step reads 10.08 to 10.79 dB across the band at tt and 9.26 dB at its lowest, at the upper band edge at ss_hot. Under the fault the step reads 13.76 dB at tt, 13.75 dB at ss_cold and 14.43 dB at ff_cold at 2.44 GHz, so gain_step catches it, and its line left signoff/pending (both from the clean-clone CI run at commit daa9d30).

RF-mode rewrite losing M2's gate
--------------------------------

``make rfmode`` stopped with "no sg13_lv_nmos finger with its gate on xgain_g2": with the gain step, g2 is a net of noar_core and the extraction names it g2. The rewrite now marks the fingers on xinput_g1 and g2.

Fault builds removing each other's PCell files
----------------------------------------------

With two layout faults in signoff/noar.toml, the faults check drew two patched copies at once, and one drawing stopped with "No such file or directory: '/tmp/bondpad_code_pre.py'": the kit's PCell library writes its preprocessed modules under fixed names in the temporary folder and deletes them after loading, so a second drawing deleted the first one's file. A crash is no catch, so that fault read as missed. layout/noar_core.py now points the temporary folder at a new folder of its own before it loads the library, and removes it on exit.

Stack current's mismatch spread above its 5% budget
---------------------------------------------------

In the clean-clone CI run at commit 40baabb the stack current at tt spreads by 5.7% (one sigma) over the 20 fixed-seed mismatch samples of the startup bench, against a budget of 5% and 4.6% on the core before the gain step (commit 7590676). The bias was not changed. The gain step adds devices to the extracted netlist, so each sample draws different mismatch for every device, and 20 samples resolve a sigma only to about 16%; the cause was not separated further, and no attempt to narrow the spread was made in this revision. The same run reads settling after the supply ramp at 1.79 us at ss_cold (1.54 us before), inside the 2 us row; that change was not analysed either.

Model's step network short of the block's capacitance
-----------------------------------------------------

The model first folded the off step network into g2 as one admittance from a block run of its kit devices, so it had no low-gain mode. Written from the circuit's own equations (CB, RSH, the switch as r_on or c_off, RBLEED, and the extracted wiring of the plate and the switch net), the model's full-gain S21 at tt read 14.827 dB against 14.624 dB on the extracted core, 0.20 dB off against a 0.2 dB budget, where the folded admittance had given 0.09 dB (``signoff sim signoff/noar.toml model --corner tt``). An AC run of the network's card values alone gave 60.8 fF at g2, against 69.8 fF that the block run of the kit devices had folded into g2 at tt (the card of ``make records`` at commit 40baabb). The difference is the rppd shunt's own area capacitance to the substrate, about 4 fF at each end, which the kit's r3_cmc card carries and a resistance from an operating point does not, and g2 moves S21 by about 0.01 dB a femtofarad. The model bench now drives each resistor from each end at 2.44 GHz and adds its capacitance at that end to the wiring of the net there. The same run then read 0.092 dB in full gain and 0.030 dB in low gain at tt.

Model defaults of an earlier tune
---------------------------------

The Verilog-A model's parameter defaults were typed when the model was written and did not follow the retunes: LS 2.8 nH, L1 5.6 nH, Ld 5.6 nH, RG2 1.7 kohm and C4 2.85 pF against 2.9, 5.05 and 6.7 nH, 2.13 kohm and 2.95 pF in the circuits, and the gain step's block, shunt and bleed defaulted to an open network. The model bench passes every value on the card, so no row saw it. The defaults are now the circuits' values at tt, and tests/test_model_defaults.py simulates each capacitor and resistor of the circuits with the kit and compares. The same reading found the bleed's comment at 54 kohm, where the kit's rhigh of that size reads 65.1 kohm at tt. The comment and the documents now give 65 kohm.

Unstable with M1 in the RF mode
-------------------------------

The kit's two MOS descriptions can be mixed, and a design review asked for K above 1.2 with each of the four combinations of M1's and M2's models at every corner. With the kit's diodes and the 80 fF pad at RFIN and the tanks of the gain-step landing, M1 in the RF mode and M2 in the default model gave K of 0.79 at tt and 0.68 at ff_cold (mu 0.88), at about 2.5 GHz, where S22 rose to -2.3 dB (``make rfmode`` on the extracted core with the diodes). The other three combinations stayed at 1.37 or more. M2's Cgd joins the interstage and output tanks, and where the load at M2's drain is inductive it presents a negative conductance to the interstage tank. The RF mode of M1 raises the interstage tank's Q and moves it toward the output tank. The attempts below are scratch runs of ``signoff sim`` with the sp and noise benches on copies of the extracted netlist with the diodes added, each change made to the schematic as well, read at tt and ff_cold. Each is compared with the same copy without damping, which read 14.02 dB worst in-band S21 and 3.44 dB NF at tt with the default model.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - K, M1 in RF mode, tt and ff_cold
     - S21 worst at tt, default model (dB)
     - NF at tt, default and RF mode (dB)
   * - 1
     - RG2 halved to about 1.05 kohm
     - 1.10 and 0.98
     - 13.40
     - not run
   * - 2
     - about 1.6 kohm of rppd across L1 (L1A to L1B)
     - 1.53 and 1.47
     - 12.77
     - 3.73 and 3.90 (with 2.1 kohm)
   * - 3
     - about 30 ohm of rppd in series with M2's gate
     - 1.45 and 1.32
     - 13.08
     - 3.65 and 3.95
   * - 4
     - tanks swapped in frequency, L1 4.4 to 4.6 nH and Ld 7.4 to 7.8 nH
     - 0.29 to 0.44 and 0.17 to 0.32
     - 13.37 to 13.88
     - not run
   * - 5
     - about 2.0 kohm of rppd across Ld (XRDAMP, LD to VDD), then the tanks retuned
     - 1.38 and 1.34
     - 12.98
     - 3.43 and 3.58

Damping at the output costs the least: per decibel of gain it bought the most K, and it adds 0.02 dB of NF where the other two cost 0.2 to 0.5 dB. The fifth attempt is the design. With the resistor in place, the tanks were retuned by a coordinate search over L1, Ld, LS, C1, C2, C4, C5 and the resistor's length (34 runs at tt and ff_cold on the default model, the RF mode of both and M1 alone in the RF mode), which ended at L1 5.2 nH, Ld 6.7 nH, LS 2.9 nH, C1 24 um, C2 19.4 um, C4 44.3 um, C5 4.7 um and 7.5 um of rppd. On the scratch copy every combination then read K of 1.31 or more at the four corners. The figures of the drawn core are in the README.

Flat band and gain budgets missed
---------------------------------

The budgets of the protected core are a worst in-band S21 of 14.5 dB at tt with both models and 12.5 dB at the worst corner, the band within 1.0 dB of its peak with both models at every corner, NF at tt of 3.5 dB with both models, and a figure of merit G·f/((F-1)·P) of 45 at tt. The two models' peaks still lie about 0.2 GHz apart (2.32 to 2.36 GHz and 2.54 to 2.56 GHz), because M1's drain capacitance is most of what L1 resonates and M1 keeps its size. The attempts below are the same scratch runs, at tt, with the worst in-band S21 and the drop below the peak for the default model and the RF mode of both devices.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - S21 worst (dB)
     - Below peak (dB)
     - K, M1 alone in RF mode
   * - 1
     - diodes and pad added to the tune of the gain-step landing, C1 24 um
     - 14.02 and 14.75
     - 1.31 and 1.25
     - 0.77 (tt, with C1 at 25.8 um)
   * - 2
     - damping across Ld, search weighted toward a flat band (22 runs)
     - 12.36 and 13.17
     - 0.87 and 0.98
     - 1.49 (tt)
   * - 3
     - damping across Ld, search weighted toward gain (34 runs), the design
     - 12.98 and 13.88
     - 1.09 and 1.12
     - 1.38 (tt)

The first attempt misses the stability requirement, which is binding for a block that must work with either model, and the damping that holds K costs about 1 dB of gain at every corner. A flat band within 1.0 dB needs lower tank Q still, and the second attempt shows that this costs another 0.6 dB. The figure of merit at tt falls from 39 to 30 with the damping (30.0 on the drawn core in CI). The gain budgets, the flatness budget, the RF mode's NF at tt (3.58 dB) and the figure of merit stay missed. Every limit of the NOAR specification is still met (see the README).

Divider legs in the kit's LVS deck
----------------------------------

With the ESD diodes drawn, signoff runs the kit's KLayout LVS deck on the core, because Magic cannot extract them. That deck read each divider leg as the PCell draws it (rppd w = 0.5 um, l = 35.455 um, b = 3) and merged the schematic's four series legs of l = 144 um, b = 0, so the divider failed to match. The schematic now writes each leg in the PCell's form. At tt the kit's model gives 73,265.7 ohm for it and 73,265.1 ohm for the straight leg (an ngspice run of both forms).

Extraction refused with the layout faults
-----------------------------------------

``signoff extract`` writes no netlist when the drawing differs from the schematic, so a layout fault's build stopped without one. layout/extracted.py takes Magic's netlist from signoff's pex step on a copy of the core without the diodes, which writes it as drawn, and adds the diode instances. Even so, signoff simulates the project's own extracted netlist only where it matches the schematic: under the C1 slip and the shortened gain-step shunt every bench of signoff/noar.toml stops with "not an extraction of this cell", and those faults give no figure there. They are listed in signoff/pending with a 'tool:' reason, and lvs in signoff/noar_core.toml catches both patches.

Model transient stalling on the vdd diode
-----------------------------------------

With the ESD diodes in the model, the first ``make records`` stopped at tt: the model's two-tone transient read "Timestep too small; time = 2.60722e-14 ... trouble with node vdd" (build/records/corners, model_full.log), while ss_hot, ss_cold and ff_cold ran. Removing RDAMP, the vdd diode or the pad from the card let it run, so the stall came from the vdd diode's capacitance sitting on the pin, which the bench feeds through 1 ohm, next to the model's ideal 1 nF block to its RF supply node. The vdd diode now returns to that supply node, as Ld does, which is the same at RF, and the transient at tt then ran to its end.

Low-gain intercept at ss_cold
-----------------------------

On the protected core (stack 1.0 mA at tt) the low-gain IIP3 read -2.87 dBm at tt, -2.97 dBm at ss_hot, -6.01 dBm at ss_cold and -2.96 dBm at ff_cold against at least -3 dBm, with M1's share read at L1A at +3.98 dBm at ss_cold (``signoff sim signoff/noar.toml lowgain_twotone``). The stack carried 0.67 mA at ss_cold, where the constant-gm bias lowers the current with the temperature and the rppd corner. The attempts are scratch runs of the configured lowgain_twotone deck at ss_cold on copies of the extracted netlist, with the low tone only in attempts 2 to 4 and with the node voltages of G2, X and the switch saved.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - IIP3, ss_cold (dBm)
     - M1's share (dBm)
   * - 1
     - M2 narrowed from 120 to 80 um, its replica alike (step 12.0 dB)
     - -6.12
     - +3.00
   * - 2
     - 10, 30 and 1000 pF added at X
     - -6.05, -5.80 and -0.52
     - +3.60, +2.40 and -0.39
   * - 3
     - RG2 raised to 10 kohm; the switch and bleed returned to X, with and without it
     - -5.71; -5.18 and -6.09
     - +3.67; -2.46 and -4.00
   * - 4
     - the error amplifier's reference moved from 0.27 V to 0.20, 0.36 and 0.45 V
     - -5.75, -6.40 and -10.30
     - +3.72, +3.97 and +0.07
   * - 5
     - constant-gm resistor shortened from 76 um to 68, 60 and 58 um (more stack current)
     - -4.71, -2.91 and -2.33
     - +4.17, +4.29 and +4.30

A narrower M2 and a deeper step left the intercept where it was, and only a capacitance of about 1 nF at X, which cannot be drawn, or more current moved it. The distortion that sets it does not pass through the step: M1's current at the 20 MHz tone spacing finds no path at X but M2, so it modulates M2's current and, near weak inversion, its gain. At ss_cold both devices sit deepest in weak inversion, where that modulation is largest. The constant-gm resistor is now 56 um, which sets the stack at 1.37 mA at tt and 0.93 mA at ss_cold. The shunt was shortened to 2.2 um for a step near 10.7 dB at tt, and RDAMP to 6.2 um (about 1.7 kohm), because with the M1 fingers in the RF mode K fell to 1.15 at ss_cold with the higher current and 2.0 kohm. The cost is power, 1.80 mW at tt against 1.31 mW (startup bench), above the 1.3 mW aim. The scratch run of the chosen sizes read -2.18 dBm at ss_cold.

Wake-up budgets counted from the ramp's start
---------------------------------------------

The budgets are the stack current settled to 1% of its final value within 0.5 us at tt and within 1.0 us at every corner, after the supply ramp and after EN's rise, with one rise through half its final value and a bias loop phase margin of 45 degrees or more. With the stack raised to 1.37 mA (commit 8353a5a) the startup bench read the times below. The loop drove VG1 and judged the replica, whose gate sat on VG1, while M1's gate followed behind RG1 and CG1 (about 50 ns). The replica therefore reached its balance first, and the loop eased off while M1 still lagged. The 4 pF on VG2 also held M2's gate low after enable, and the gain step's blocking capacitor then charged through its bleed out of the replica feed.

The replica's gate now follows VG1 through one divider leg of rppd (73 kohm) and about 0.7 pF, the lag of G1, so the loop keeps driving until M1 itself is at its value. VG2's capacitor was cut to 1 pF, so VG2 reaches the supply soon after enable and M2 charges C3 and the blocking capacitor before the replica conducts. The slew aid's tail was halved (at most four load currents), which keeps VG2 at the supply for longer. The filter capacitor was set for the fastest settling at tt. The figures are from ``signoff sim signoff/noar.toml startup loop`` at the four corners on each commit's extracted core.

.. list-table::
   :header-rows: 1

   * - Figure (us)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - From the ramp's start, commit 8353a5a
     - 1.35
     - 1.58
     - 1.78
     - 0.97
   * - From EN's rise, commit 8353a5a
     - 0.70
     - 0.86
     - 1.08
     - 0.56
   * - From the ramp's start, commit 2b03c32
     - 1.21
     - 1.37
     - 1.53
     - 1.10
   * - From the ramp's end, commit 2b03c32
     - 0.21
     - 0.37
     - 0.53
     - 0.10
   * - From EN's rise, commit 2b03c32
     - 0.48
     - 0.65
     - 0.80
     - 0.35

The current rises once at every corner in both phases, and the loop's phase margin is 60.4 degrees or more (ff_cold). The budgets after EN's rise are met. Counted from the ramp's end they are met as well, but counted from its start they cannot be. The bench ramps VDD in 1 us, and the final stack current moves by about 2% for 0.12 V of supply, so it cannot lie within 1% of its final value before about 0.95 us, whatever the bias does. The 0.5 us budget at tt and the 1.0 us budget at the slow corners, read from the ramp's start, stay missed, with 1.21 us at tt and 1.53 us at ss_cold. ff_cold settles later than before from the ramp (1.10 against 0.97 us), and the cause of that was not separated.

Bias draw and stack current spread
----------------------------------

The budgets are a draw of at most 0.08 mA for the bias, the replicas and the gain step's nor, and a stack current spread of at most 5% (one sigma over the 20 fixed-seed mismatch samples of the startup bench at tt). When the stack was raised to 1.37 mA the bias drew 0.131 mA at tt (supply 1.504 mA against a 1.372 mA stack, the current bench at commit 8353a5a), because the replica feed, one twentieth of the stack, rose to 69 uA. The spread on that core read 3.50%. The attempts are below. The first is the design and was run on the extracted core (``make design-current`` and the startup bench with 20 samples). The others are schematic runs of the startup, current and loop benches on copies, with the spread compared against 5.75% for the design on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Draw at tt (mA)
     - Spread at tt
   * - 1
     - the constant-gm unit from four 5 um fingers to two and its mirror from ten cells to five, the error amplifier's tail from four fingers to three, the divider legs from rppd to rhigh (4 uA to 0.6 uA)
     - 0.1075
     - 5.03% (extracted)
   * - 2
     - replica at 1:40 (ten feed cells, replica M1 of four fingers, replica M2 of 3 um, replica LS of 174 ohm), the tail at two fingers and the slew aid's sense doubled so the aid stays off at balance
     - 0.0711
     - 6.11% (schematic)
   * - 3
     - replica at 1:26.7 (six fingers, fifteen cells) with the trims of attempt 2
     - 0.0879
     - 5.88% (schematic)
   * - 4
     - the unit and its mirror of attempt 1 back at four fingers and ten cells
     - 0.123 (estimated from the mirror cells)
     - 5.73% (schematic)

A run with one device's mismatch shifted by one sigma at a time, on a copy of the kit's mismatch parameters, gave the stack current's change per device on the schematic: 2.76% for the replica M1's threshold (3.91% at 1:40), 2.82% for the constant-gm unit's threshold, 1.22% for the PMOS diode, and 3.76% and 3.66% for the channel length of M1 and of its replica. The kit draws one length shift for each instance. The extracted netlist holds one instance for each finger, which averages the length terms, so the extracted core reads less than the schematic, about 4.8% by the same sensitivities. The spread of 3.50% on the previous core and 5.03% on the present one come from different draws for a changed device list, and 20 samples resolve a sigma only to about 16%. On the schematic the two biases read 5.76% and 5.75% over the same 20 samples, so the change is not one of the circuit.

From these sensitivities the spread needs a replica ratio of about 1:19.5 or lower, and the draw needs about 1:32 or higher even with the trims, so the replica ratio cannot meet both budgets. The rest would have to come out of the constant-gm unit, and a larger unit at M1's current density costs about 24 uA for twice the area. More wide cells, a larger voltage across the core resistor, cost no current but move the corner currents and gm tracking, and that re-sizing was not tried. The design keeps the 1:20 replica and misses both budgets, with 0.1075 mA and 5.03%.
