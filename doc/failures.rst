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

The budget at tt is 1.14 mW and the schematic draws 1.22 mW (startup bench at tt). The stack runs at 0.95 mA against the budget's 0.85 mA, because M1's input resistance rises with its interstage load and needs the extra gm to hold S11 near -14 dB, and the bias with its replicas and divider takes 72 uA. The limit of the NOAR specification (2.4 mW) is met with 1.36 mW at the worst mismatch sample.

Transient gain short of S21
---------------------------

The function bench first read 13.1 dB at tt while S21 at 2.44 GHz was 15.3 dB. With gear integration and default truncation error control, the tone ran at about 23 ps a step (18 points a period) and the integrator damped the tanks. Trapezoidal integration rang and read -16.5 dB. The bench now sets trtol=0.3, which gives about 7.6 ps a step and 15.1 dB for 12 s of CPU time (``signoff sim signoff/noar.toml function --corner tt``).

Bias too slow at ss_cold
------------------------

The first bias charged the 10 pF behind VG1 from the 9.5 uA tail of its error amplifier alone and settled in 2.15 us at ss_cold, over the 2 us limit. A slew boost was added: a comparator on the replica X switches a PMOS from VDD into VG1 while X is more than about 40 mV above its reference. Settling is now 1.06 to 1.49 us over the four corners (``signoff run signoff/noar.toml``, startup row). The 0.5 us budget is still missed, because the start cannot finish before the 1 us supply ramp ends and 1% in weak inversion takes about 7 RG1·CG1.

Main stack off its replica ratio
--------------------------------

The main stack ran at 20.6 times the replica current, not 20. Main M2 has 0.86 V across it against 0.54 V in its replica, so DIBL put main X about 27 mV above the replica X. The constant-gm resistor was trimmed so that the stack carries its design current at tt.

Noise plot lost in the sweep
----------------------------

The C1 and LS sweep first wrote no noise records. ngspice answered 'no such plot named noise1' when the deck selected the spectrum by name inside its loop. The benches now write the current plot right after each noise analysis, which is the spectrum when no summary is asked for.
