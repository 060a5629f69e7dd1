NOAR 2.4 GHz low-noise amplifier
================================

NOAR is a low-noise amplifier hard block for the 2.4 GHz receiver of a wireless sensor node, in IHP SG13G2 with sg13_lv MOS. It runs from 1.08 to 1.32 V and from -40 to 85 C, takes 1.8 mW at 1.2 V, and gives 15 dB of gain with a 3.0 dB noise figure at 2.44 GHz at the typical corner, with 50 ohm at both ports and no trimming. The kit's 2 kV ESD diodes are drawn at RFIN, and the input is matched with a pad of 80 fF. A low-gain mode, selected by the GAIN pin, steps the gain down by about 11 dB for strong-signal sites and keeps the input matched.

A common-gate stage M1 takes the input at its source and a common-source stage M2 sits above it in the same DC current, which flows through the interstage coil L1 from node X down to M1's drain. C3 grounds X at RF and C4 couples M1's drain to M2's gate. A shunt capacitor C1 at the input, beside the source coil LS, sets with LS the source susceptance that M1 sees, so that its noise match and power match meet at low current. The stack carries 1.37 mA at tt, more than the 1.0 mA of that match, so that the low-gain mode holds its intercept at the cold corner. The drain coil Ld, C5 and the series C2 match M2's drain to the 50 ohm load, and RDAMP (about 1.7 kohm of rppd across Ld) lowers the output tank's Q, so that the amplifier stays stable with either of the kit's MOS descriptions for either device. A constant-gm generator holds the gm of a scaled copy of M1, and a replica stack with an error amplifier sets M1's gate so that X sits near 0.3 V. EN low pulls both RF gates and the bias off. The technique follows Baimei Liu and Chunhua Wang, "Low-Power LNA Drops Noise At 2.4 GHz", Electronic Design, February 2010.

The three coils are lumped models with Q = 10 at 2.4 GHz and are placed outside the drawn core (noar_core). The core holds the transistors, the bias, the capacitors, the resistors and the ESD diodes.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - RFIN
     - input
     - 50 ohm RF input at M1's source, held at ground for DC through LS, with diodevdd_2kv to VDD and diodevss_2kv from VSS
   * - RFOUT
     - output
     - 50 ohm RF output, DC blocked by C2
   * - EN
     - input
     - CMOS enable, high is on
   * - GAIN
     - input
     - CMOS gain select, high for full gain and low for the low-gain mode, buffered inside the core. EN low turns the block off whatever GAIN is
   * - VDD
     - supply
     - 1.08 to 1.32 V
   * - VSS
     - ground
     - substrate and RF ground
   * - L1A, L1B
     - coil
     - the two ends of L1 (M1's drain and node X)
   * - LD
     - coil
     - M2's drain, the lower end of Ld, whose upper end goes to VDD
   * - VG1D, VG1
     - bias
     - the bias error amplifier's output and M1's gate feed, joined outside the core

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.08 to 1.32 V, fed through 1 ohm in every bench
   * - Temperature
     - -40 to 85 C
   * - Source and load
     - 50 ohm, both returned to VSS with no inductance between them, the input DC-blocked by 1 nF. A ground inductance common to VSS and both ports couples the output to the input, and no bench includes one.
   * - Pad at RFIN
     - 80 fF to ground, placed in every bench; the match is centred with it
   * - Coils
     - LS 2.9 nH, L1 5.2 nH, Ld 6.7 nH, each with its series loss ωL/Q at Q = 10 and 2.4 GHz
   * - Corners
     - tt (1.20 V, 27 C), ss_hot (1.08 V, 85 C, high rppd and cap_cmim), ss_cold (1.08 V, -40 C, high) and ff_cold (1.32 V, -40 C, low)

Protection
----------

RFIN is protected by three paths: LS, which holds it at VSS for DC through a few ohms, diodevdd_2kv from RFIN to VDD, and diodevss_2kv from VSS to RFIN. The diodes are the kit's 2 kV devices, drawn in the core with its PCells and checked by its DRC and LVS. A discharge that enters RFIN and leaves by VSS passes through LS or diodevss_2kv, and one that leaves by VDD passes through diodevdd_2kv and then needs the pad ring's clamp between VDD and VSS, which is the integrator's. The protection level is the kit's rating of its diodes with such a clamp. No discharge was simulated, because the kit's compact diode models are junction diodes with series resistance that carry no snapback, breakdown current or self-heating, so a simulated pulse would measure nothing real. In operation the two diodes add about 55 fF at RFIN (the vdd diode reverse-biased by the supply), and the match is centred with them and with the 80 fF pad.

Electrical characteristics
--------------------------

Every figure in these tables is from the extracted core (Magic's netlist of the drawn core with its wiring capacitance and the kit's two ESD diodes, 80 fF of pad at RFIN, and the coils as lumped models), from the clean-clone CI run of ``signoff run signoff/noar.toml`` that ``make test`` made at commit 601e25b, whose spec check met every row. The mismatch column is the worst of 20 fixed-seed samples at the corners the rows name (tt and ss_cold for S21 and S11, tt and ss_hot for NF, tt for power).

Full gain (GAIN high):

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - mismatch
   * - S21 in band, worst (dB)
     - at least 10
     - 14.5
     - 13.4
     - 13.3
     - 15.5
     - 12.3
   * - S21 peak (dB) at (GHz)
     - 
     - 15.8 at 2.32
     - 14.9 at 2.30
     - 14.9 at 2.30
     - 16.7 at 2.34
     - 
   * - S11 in band, worst (dB)
     - at most -8
     - -15.2
     - -13.2
     - -14.0
     - -17.2
     - -13.2
   * - NF at 2.44 GHz (dB)
     - at most 5.0
     - 2.96
     - 3.54
     - 2.73
     - 2.37
     - 3.76
   * - Rollett K from 0.1 to 10 GHz, lowest
     - above 1
     - 2.01
     - 2.08
     - 1.97
     - 1.98
     - 
   * - Magnitude of delta, highest
     - below 1
     - 0.85
     - 0.85
     - 0.85
     - 0.85
     - 
   * - Settling, the longer of after the ramp's start and after EN (us)
     - at most 2
     - 1.21
     - 1.37
     - 1.53
     - 1.10
     - 
   * - Bias loop phase margin (deg)
     - at least 45
     - 63.3
     - 66.3
     - 61.3
     - 60.4
     - 
   * - Transient gain at 2.44 GHz, -40 dBm (dB)
     - at least 10
     - 14.8
     - 13.7
     - 13.6
     - 15.8
     - 
   * - Stack current (mA)
     - 
     - 1.37
     - 1.28
     - 0.93
     - 1.39
     - 
   * - Supply power (mW)
     - at most 2.4 at tt
     - 1.77
     - 1.48
     - 1.08
     - 1.98
     - 1.91
   * - Standby current, EN low (uA)
     - 
     - 0.01
     - 0.03
     - below 0.01
     - below 0.01
     - 
   * - IIP3, tones of -45 dBm at 2.43 and 2.45 GHz (dBm)
     - stretch, at least -15 at tt
     - -6.4
     - 
     - 
     - 
     - 
   * - Model S21 at 2.44 GHz minus the transistors' (dB)
     - at most 0.5
     - 0.08
     - 0.07
     - 0.08
     - 0.07
     - 

The stretch row for NF (at most 3.5 dB at tt) is met with 2.96 dB, and with 3.07 dB in the kit's RF mode (Both MOS models of the kit). The stack current spreads by 5.03% (one sigma) over the 20 mismatch samples at tt. The standby current is the supply current with EN low, averaged over the last 10% of the power-down phase of the startup bench. Where the table gives a bound, the figure (-0.009 uA at ss_cold, -0.002 uA at ff_cold) lies at the resolution of that transient. Supply power and standby current are highest at the fast, hot, high-supply crossing (ff, 1.32 V, 85 C): 2.55 mW and 0.51 uA. The Crossings document gives them at every crossing. The bias, the replicas and the gain step's nor draw 0.1075 mA of the supply current at tt (1.4801 mA against a 1.3726 mA stack, ``make design-current``), 0.099 mA at ss_hot, 0.073 mA at ss_cold and 0.111 mA at ff_cold.

The core is 294.6 um by 153.7 um (45,280 um²), as LVS of ``signoff run signoff/noar_core.toml`` reports it, without the coils. The diodes and RDAMP take a 15 um strip along its bottom edge.

Start-up
--------

With EN high the block wakes when the supply comes up, and with the supply up it wakes when EN rises. A start-up branch kicks the constant-gm core out of its zero-current state and releases once the core runs. The error amplifier then drives VG1 until the replica's X sits at VDD/4, and a slew aid adds tail current while the amplifier's x side is starved and adds none near balance. The replica's gate follows VG1 through a copy of G1's own RG1·CG1 lag, so the loop settles M1 itself and not only its replica. The startup bench ramps VDD from 0 in 1 us with EN high, takes EN low at 3 us and high again at 5 us, and times the stack current to 1% of its final value. The figures are from the same CI run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Settled after the ramp's start (us)
     - 1.21
     - 1.37
     - 1.53
     - 1.10
   * - Settled after the ramp's end (us)
     - 0.21
     - 0.37
     - 0.53
     - 0.10
   * - Settled after EN's rise (us)
     - 0.48
     - 0.65
     - 0.80
     - 0.35
   * - Rises through half the final current, after the ramp and after EN
     - 1, 1
     - 1, 1
     - 1, 1
     - 1, 1
   * - Bias loop phase margin (deg)
     - 63.3
     - 66.3
     - 61.3
     - 60.4
   * - Bias loop gain margin (dB) and unity gain (MHz)
     - 47.5, 5.95
     - 49.2, 4.47
     - 47.2, 5.25
     - 45.5, 8.05

The startup row of the NOAR specification (at most 2 us) reads the longer of the two times from the ramp's start and from EN's rise. The block is ready within 0.53 us of the supply reaching its final value and within 0.80 us of EN's rise at every corner. Counted from the ramp's start, the times include the 1 us ramp itself, and the stack current cannot lie within 1% of its final value before the supply has nearly reached its own. The slowest corner is ss_cold, where the bias currents are lowest (the bias draws 0.073 mA there against 0.108 mA at tt).

.. image:: plots/startup.png

Low-gain mode
-------------

GAIN low selects a gain about 11 dB lower for sites where a strong signal would overload the receiver. The step is made at M2's gate. A switch MSW (20 um, four fingers) closes a shunt from g2 to ground through the block capacitor CB (2.95 pF) and the rppd shunt RSH (about 32 ohm), which attenuates the signal ahead of M2 and so raises the input-referred IIP3. M1 and the input network are untouched, so the input stays matched, and nothing is placed in series with the RF current. The stack current is the same in both modes. RBLEED (about 65 kohm of rhigh) holds the switch net and the plate between CB and RSH at ground while the switch is open, so that no charge is left on the plate to step g2 at the next edge. The shunt was sized on the present tanks for a step near 11 dB at tt, because the step follows the impedance at L1A.

GAIN is a static CMOS input that loads the pin with two small gates. A nor of GAIN and the inverted enable drives the switch, so the switch is open whenever EN is low and the block powers up in whichever mode GAIN selects once the bias has settled. GAIN may change at any time while the block runs. After an edge the output and the stack current settle within 1.2 to 2.0 ns (5% of their final values, the stack current taken as its mean over whole tone periods), and the stack current does not move: the GAIN-edge benches read 0.927 to 0.928 mA at ss_cold and 1.390 mA at ff_cold on both sides of each edge. In those benches the supply ramps, EN rises in full gain, and GAIN then falls or rises through 1 kohm with a 1 ns edge under a -40 dBm tone. The edge rows run at ss_cold and ff_cold only, because one extracted run of an edge deck takes 7 to 9 minutes on one core. On the core of commit fabbff6, before the diodes and the retune, with GAIN held low through the whole startup deck at tt (a scratch copy of the deck that its CI run configured, judged by no row), the block draws 1.315 mW enabled and 0.007 uA with EN low, against 1.313 mW and 0.007 uA with GAIN high, and the stack current settles in 1.15 us with one rise.

.. image:: plots/gain_switch.png

Low gain (GAIN low), the project's own rows on the extracted core, from the same CI run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - mismatch
   * - Gain step, S21 at 2.44 GHz full minus low (dB)
     - 9 to 13
     - 10.74
     - 9.90
     - 10.73
     - 11.26
     - 9.77
   * - Gain step from 2.400 to 2.4835 GHz, lowest (dB)
     - at least 9
     - 10.42
     - 9.58
     - 10.38
     - 10.90
     - 9.45
   * - Gain step from 2.400 to 2.4835 GHz, highest (dB)
     - at most 13
     - 10.99
     - 10.14
     - 11.00
     - 11.54
     - 11.23
   * - S21 at 2.44 GHz (dB)
     - 
     - 4.29
     - 4.06
     - 3.17
     - 4.78
     - 
   * - S11 in band, worst (dB)
     - at most -8
     - -14.0
     - -14.5
     - -14.8
     - -13.3
     - -13.2
   * - Rollett K from 0.1 to 10 GHz, lowest
     - above 1
     - 29.0
     - 25.3
     - 30.2
     - 30.9
     - 
   * - Magnitude of delta, highest
     - below 1
     - 0.85
     - 0.85
     - 0.85
     - 0.85
     - 
   * - NF at 2.44 GHz (dB)
     - at most 15
     - 7.51
     - 8.06
     - 7.08
     - 6.50
     - 8.49
   * - IIP3, tones of -35 dBm at 2.43 and 2.45 GHz (dBm)
     - at least -3
     - 0.52
     - 0.44
     - -2.01
     - 1.88
     - 
   * - IM3 slope, tones of -35 to -30 dBm
     - 2.7 to 3.3
     - 2.92
     - 2.91
     - 2.96
     - 2.93
     - 
   * - M1's share of IIP3, from the IM3 at L1A (dBm)
     - at least +3 (budget)
     - 7.24
     - 7.65
     - 4.26
     - 6.38
     - 
   * - Output settled after GAIN falls (ns)
     - at most 1000
     - 
     - 
     - 1.6
     - 1.2
     - 
   * - Output settled after GAIN rises (ns)
     - at most 1000
     - 
     - 
     - 1.6
     - 2.0
     - 
   * - Model S21 at 2.44 GHz minus the transistors' (dB)
     - at most 0.5
     - 0.025
     - 0.031
     - 0.029
     - 0.021
     - 

The mismatch column is the worst of 20 fixed-seed samples at tt and ss_hot for the step, across the band too, and NF, and at tt and ss_cold for S11. The step is held to 9 to 13 dB at 2.44 GHz and across the band, so an AGC knows it within 2 dB of 11 dB on every channel at every corner. It varies by at most 0.64 dB across the band at every corner. The smallest step lies at ss_hot, where the switch's on-resistance and the shunt are highest (about 43 and 35 ohm in the model bench's block runs, against 31 and 32 ohm at tt). The low-gain intercept and its slope are rows at every corner. The intercept is lowest at ss_cold, -2.01 dBm, 1.0 dB inside its bound, where the stack carries its lowest current (0.93 mA). There M1's current at the tones' spacing, which finds no path at X but M2, modulates M2's gain most, because both devices sit deepest in weak inversion, and the step does not attenuate that part. The stack was raised to 1.37 mA at tt for that corner (Design failures document). M1's share of the intercept lies 4.5 dB or more above the whole at every corner, and at every crossing the intercept is -1.33 dBm or better (Crossings document).

.. image:: plots/gain_step.png

Views
-----

The extracted netlist is the view to simulate. The drawn blocks carry no wiring, so the SPICE schematic alone is a different amplifier: with the present tune it peaks at 2.58 GHz at tt with a worst in-band S21 of 15.6 dB (``signoff sim signoff/noar.toml sp --corner tt --schematic`` at commit 601e25b), while the extracted core peaks at 2.32 GHz.

.. list-table::
   :header-rows: 1

   * - View
     - File
     - Made by
   * - Extracted netlist of noar_core, with wiring capacitance (the simulation view)
     - build/extracted/noar_core.spice
     - ``make extracted`` (part of ``make``): layout/extracted.py takes Magic's netlist of the drawing with each ESD diode reduced to its metal, from signoff's pex step, and adds the two diode instances, because Magic cannot extract them
   * - SPICE schematic, one subcircuit a block, and noar_lna with the coils
     - ``circuits/*.sp``
     - hand-written
   * - Verilog-A model, both gain modes
     - model/noar_lna.va, compiled to build/model/noar_lna.osdi, with a card for each corner in doc/records/model_parameters.csv
     - ``make model``, cards by ``make records``
   * - Touchstone files at the four corners in both gain modes
     - build/touchstone/noar_CORNER_full.s2p and noar_CORNER_low.s2p
     - ``make touchstone`` after ``make test``
   * - LEF abstract of noar_core
     - build/lef/noar_core.lef
     - ``make lef`` (part of ``make``), judged by the lef check of ``signoff run signoff/noar_core.toml``
   * - GDS of the core
     - build/gds/noar_core.gds
     - ``make gds``

The coils stay lumped models (noar_coil, Q = 10 at 2.4 GHz) in every view. noar_lna joins them to the core and joins VG1D to VG1.

The LEF is written from the built GDS by layout/lef.py. It gives the macro as a CLASS BLOCK of 294.6 um by 153.7 um with its origin at the lower left corner, and each of the eleven pins as the whole piece of metal its label sits on: RFIN, RFOUT, L1A, L1B and LD on TopMetal1, EN, GAIN, VG1 and VG1D on Metal4, VDD on Metal3 and VSS on Metal5. Every other shape of Metal1 to Metal5 and TopMetal1 is an obstruction. Nothing is drawn on TopMetal2, so the LEF leaves that layer free over the core, and a chip team that must keep TopMetal2 routes off the RF nets and the MIM capacitors has to add that blockage at the level above. The pins hold no antenna figures.

Both MOS models of the kit
--------------------------

The kit describes its MOS in a default model, which the extraction emits and every row judges, and in an RF mode (rfmode=1: non-quasi-static charge, gate resistance and the substrate network), in which M1's fingers carry about 0.2 pF less gate capacitance. Either description may be the better one for either device, so the tanks are centred between them and the amplifier is held stable with each of the four combinations. ``make rfmode`` is a design run that no row reads and that judges nothing. It copies the extracted netlist three times, sets rfmode=1 on every finger whose gate is M1's, M2's or both, and runs the sp, noise, lowgain and lowgain_noise benches on the four netlists. The figures below are from that run on the core of this datasheet at commit 2b03c32 (doc/records/rfmode.csv). Each cell gives the default model, M1 alone in the RF mode, M2 alone in the RF mode, and both in the RF mode.

.. list-table::
   :header-rows: 1

   * - Figure (default, M1 in RF mode, M2 in RF mode, both)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - S21 in band, worst (dB)
     - 14.5, 16.2, 15.7, 16.0
     - 13.4, 15.1, 14.7, 15.1
     - 13.3, 15.2, 14.6, 15.2
     - 15.5, 17.4, 16.6, 16.8
   * - S21 peak frequency (GHz)
     - 2.32, 2.43, 2.40, 2.53
     - 2.30, 2.42, 2.38, 2.52
     - 2.30, 2.42, 2.37, 2.51
     - 2.34, 2.43, 2.42, 2.53
   * - Worst in-band S21 below the peak (dB)
     - 1.30, 0.15, 0.33, 0.76
     - 1.42, 0.14, 0.47, 0.63
     - 1.61, 0.18, 0.61, 0.60
     - 1.22, 0.16, 0.22, 0.96
   * - S11 in band, worst (dB)
     - -15.2, -15.4, -16.7, -13.1
     - -13.2, -16.7, -14.1, -14.9
     - -14.0, -16.9, -14.8, -15.0
     - -17.2, -14.0, -18.3, -11.8
   * - Rollett K, lowest
     - 2.01, 1.31, 3.09, 2.16
     - 2.08, 1.37, 3.20, 2.24
     - 1.97, 1.21, 3.09, 2.08
     - 1.98, 1.28, 3.07, 2.14
   * - NF at 2.44 GHz (dB)
     - 2.96, 3.02, 2.97, 3.07
     - 3.54, 3.60, 3.55, 3.65
     - 2.73, 2.78, 2.74, 2.82
     - 2.37, 2.44, 2.38, 2.47
   * - Low gain: gain step at 2.44 GHz (dB)
     - 10.74, 11.44, 11.48, 11.29
     - 9.90, 10.63, 10.69, 10.60
     - 10.73, 11.59, 11.58, 11.60
     - 11.26, 12.03, 11.91, 11.70
   * - Low gain: S11 in band, worst (dB)
     - -14.0, -14.9, -14.2, -15.0
     - -14.5, -16.2, -14.8, -16.5
     - -14.8, -16.3, -15.0, -16.5
     - -13.3, -13.8, -13.4, -13.8
   * - Low gain: Rollett K, lowest
     - 29.0, 26.1, 41.6, 36.3
     - 25.3, 22.5, 36.9, 32.2
     - 30.2, 26.5, 42.0, 36.0
     - 30.9, 28.5, 42.0, 37.0
   * - Low gain: NF at 2.44 GHz (dB)
     - 7.51, 7.20, 7.55, 7.24
     - 8.06, 7.78, 8.10, 7.83
     - 7.08, 6.81, 7.12, 6.85
     - 6.50, 6.17, 6.54, 6.22

Over 20 mismatch samples at ss_cold the worst in-band S21 is 12.33 dB with the default model and 13.76 dB with both devices in the RF mode (doc/records/rfmode_mismatch.csv). Every limit of the NOAR specification with a bench in this run is met with every combination, and so are the low-gain rows that it runs (step, S11, K and NF). With M1 alone in the RF mode the interstage tank moves up toward the output tank, the response peaks in the band at 2.42 to 2.43 GHz, and Rollett K is lowest in that combination (1.21 at ss_cold). RDAMP across Ld holds it: without it that combination gave K of 0.79 at tt and 0.68 at ff_cold on the tanks of the gain-step landing. The low-gain intercept and the GAIN edges were not run in the RF mode.

Model
-----

model/noar_lna.va is a weakly nonlinear Verilog-A model of the whole amplifier with its coils in both gain modes, compiled by OpenVAF (``make model``). Its pins are rfin, rfout and vdd, and ground is implicit. The mode is the integer parameter gain, 1 for full gain (the default) and 0 for low gain, so a receiver's AGC model selects it on the model card. The model is written from the circuit's own equations, with the internal nodes g1, l1a, x, g2, plate, switch and ld of the schematic:

- LS and C1 shunt rfin, and M1's gate g1 is held at RF by CG1 and fed through RG1.
- Each ESD diode is its junction capacitance in series with its resistance, from rfin to the vdd pin and from ground to rfin, and the pad cpad (80 fF by default) shunts rfin.
- M1 carries i = gm1·vgs + gmb1·vbs + gds1·vds from l1a to rfin, with the second- and third-order terms of its drain current in vgs, vds and vbs (sixteen coefficients, m1_gg to m1_bbb), and its charge is the nine coefficients cxy = dQx/dVy of its gate, drain and source.
- L1 runs from l1a to x, and x is a node of the model with C3 and its wiring to ground, so the signal that X carries is kept (12% of L1A's at 2.44 GHz in an AC run of the transistors' deck at tt).
- C4 couples l1a to M2's gate g2, which RG2 feeds from the node vg2. At vg2 the bias side is a resistance r_vg2 beside a capacitance c_vg2, taken at the two tones' spacing, where the second-order products of both stages reach M2's gate.
- The gain step hangs from g2: cblock to the plate, rshunt from the plate to the switch net, and rbleed from the switch net to ground. The switch is the resistance r_on, with square and cube terms (switch_dd, switch_ddd), from the switch net to ground when gain = 0 and the capacitance c_off when gain = 1.
- M2 carries i = gm2·vgs + gmb2·vbs + gds2·vds from ld to x, with its sixteen second- and third-order terms (m2_gg to m2_bbb) and its nine charge coefficients.
- Ld runs from the vdd pin to ld with RDAMP across it, with C5 to ground and C2 in series to rfout.
- The wiring of the drawn core is nineteen capacitances, to ground at each node and between the pairs of nodes that the extraction couples. Each resistor's own capacitance to the substrate is added to the wiring of the nets at its ends.

Each coil has the series loss 2π·f_q·L/q_coil, with q_coil = 10 at f_q = 2.4 GHz as the NOAR specification defines the coils, and each coil is written as the equation of a node that carries its current. Noise comes from the drain noise of M1 and M2 (sid1, sid2), the thermal noise of RG1, RG2, RDAMP, rshunt, rbleed, the diodes' series resistances and, in low gain, r_on, and the three coil losses. The model holds no DC operating point, so the vdd pin is coupled at RF only, through an ideal 1 nF block, and the supply's own impedance then loads Ld as it does in the circuit. It is continuous-time only. A change of gain is a new operating state, not an edge in time: the GAIN-edge response is that of the transistors (Low-gain mode).

The model bench (``model`` in signoff/noar.toml, run by ``python3 -m noar.model``) derives a card at each corner and compares in both modes. It runs the extracted core in benches/model.sp twice, with GAIN high and with GAIN low (operating point, and AC and noise from 2.3 to 2.6 GHz), and takes the operating points from those runs. The model_twotone bench (``python3 -m noar.model --two-tone``), which no row reads and ``make records`` runs, adds the deck's two tones to every run, -45 dBm each in full gain and -35 dBm in low gain, read at RFOUT and at L1A. M1 and M2 are simulated from their schematic blocks at their terminal voltages, driven at one terminal at a time at 2.44 GHz, and once for their drain noise. For the distortion terms each device is swept in DC over ±40 mV about its operating point in 5 mV steps of vgs, vds and vbs, and the drain current is fitted to the fifth order, so that the higher terms do not leak into the second and third. vg2's bias side comes from an AC run of the extracted core with a current injected at VG2 at 20 MHz. The switch is simulated from its schematic block at the voltages of its gate and drain in each mode's run and driven at its drain at 2.44 GHz: r_on is the inverse of the real part of its admittance with the gate high, and c_off the imaginary part over ω with the gate low, and its square and cube terms come from a DC sweep of its drain with the gate high. Each device is simulated as the fingers that the layout draws, with pre_layout=0, because the kit's fringe capacitance belongs to each device, and the wiring comes from the extracted netlist instead. The capacitors and resistors of the core are sized from the extracted netlist and simulated at the corner, each resistor driven from each end for its value and its capacitance there, each ESD diode is simulated with its pad pin at RFIN's operating voltage and its VDD pin at the supply's and split into a capacitance and a series resistance at 2.44 GHz, the pad is read from the deck's Cpad line and kept in the transistors' deck while the model carries it, the coils are read from the netlist, and the wiring capacitances are summed from it. The bench then runs the model in the same deck in each mode and prints s21_error_db (full gain) and s21_lowgain_error_db (low gain), the magnitude of the difference of the two S21 at 2.44 GHz, with the step, S11 and NF of both views, and with two tones also the IIP3 of both views and M1's share of the transistors' IIP3. It fails on any ngspice error line, a missing plot or a record short of its stop. The transistors' S21 at 2.44 GHz equals the sp and lowgain benches' at every corner (15.03 and 4.29 dB at tt). signoff labels the model figures as schematic, because the bench lists the schematic blocks of M1, M2 and the gain step among its cells, while the transistors it compares with are the extracted core.

The cards of the four corners are recorded in doc/records/model_parameters.csv. To use the model in a receiver netlist, load build/model/noar_lna.osdi with ``pre_osdi`` and instance it as ``N1 rfin rfout vdd noar_model`` with a card from a model bench run (model_parameters.txt in its run folder), adding ``gain=0`` for low gain. Every parameter that the circuits fix has that value as its default: the coils of noar_lna, and the capacitors, gate feeds and the gain step's block, shunt and bleed as the kit's devices read at tt and 27 C (a test compares them). The device figures of M1, M2 and the switch and the wiring have no useful default, so an instance without a card does not amplify.

.. list-table:: Model against the transistors at 2.44 GHz (``make records`` at commit 2b03c32, extracted core and model in the same deck)
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Full gain: S21, transistors and model (dB)
     - 15.03, 15.10
     - 13.96, 14.03
     - 13.90, 13.97
     - 16.04, 16.11
   * - Full gain: NF, transistors and model (dB)
     - 2.96, 2.94
     - 3.54, 3.52
     - 2.73, 2.71
     - 2.37, 2.35
   * - Full gain: IIP3 at -45 dBm, transistors and model (dBm)
     - -6.43, -5.75
     - -5.55, -5.90
     - -10.34, -10.16
     - -9.67, -9.03
   * - Full gain: model's IIP3 minus the transistors' (dB)
     - 0.67
     - -0.35
     - 0.18
     - 0.64
   * - Full gain: M1's share of the transistors' IIP3 (dBm)
     - -9.70
     - -9.56
     - -12.96
     - -11.56
   * - Low gain: S21, transistors and model (dB)
     - 4.29, 4.31
     - 4.06, 4.09
     - 3.17, 3.20
     - 4.78, 4.80
   * - Low gain: step, transistors and model (dB)
     - 10.74, 10.79
     - 9.90, 9.94
     - 10.73, 10.78
     - 11.26, 11.32
   * - Low gain: NF, transistors and model (dB)
     - 7.51, 7.49
     - 8.06, 8.03
     - 7.08, 7.06
     - 6.50, 6.49
   * - Low gain: IIP3 at -35 dBm, transistors and model (dBm)
     - 0.52, 0.94
     - 0.44, 0.83
     - -2.01, -1.81
     - 1.88, 1.74
   * - Low gain: model's IIP3 minus the transistors' (dB)
     - 0.42
     - 0.39
     - 0.20
     - -0.14
   * - Low gain: M1's share of the transistors' IIP3 (dBm)
     - 7.24
     - 7.65
     - 4.26
     - 6.38
   * - Switch r_on and c_off in the card (ohm, fF)
     - 31.1, 13.7
     - 43.0, 13.9
     - 35.8, 13.7
     - 25.1, 13.5

At 2.44 GHz the model's S21 lies 0.07 to 0.08 dB above the transistors' in full gain and 0.02 to 0.03 dB above in low gain at every corner, against a budget of 0.2 dB. Across 2.3 to 2.6 GHz its S21 is within 0.09 dB in both modes, its NF within 0.04 dB, and its S11 within 0.50 dB in full gain and 0.22 dB in low gain (0.008 and 0.005 in magnitude). That remaining difference was not broken down. The model leaves out the gate noise of M1 and M2, the devices' non-quasi-static delay and the bias nets other than VG2, which it takes as RF ground.

The model's IIP3 lies within 0.67 dB of the transistors' in full gain and within 0.42 dB in low gain at every corner, against a budget of 1 dB at tt in both modes (doc/records/iip3_corners.csv, which gives both views at every corner in both modes). It carries the second- and third-order terms of M1 and M2 in all three of their voltages, the switch's square and cube terms, and VG2's feed at the tones' spacing, where the second-order products of both stages meet at M2's gate. In full gain M1's share lies 1.9 to 4.0 dB below the whole. In low gain the step attenuates the signal at M2's gate, and M1's share lies 4.5 to 7.2 dB above the whole. The model holds its card's operating point and its polynomial terms, so it does not compress, and from about -30 dBm per tone in full gain its intercept departs from the transistors' (Linearity).

Linearity
---------

IIP3 against input power per tone (``make records`` at tt) is recorded in doc/records/iip3.csv, in full gain from -60 to -20 dBm and in low gain 10 dB higher, from -50 to -10 dBm.

In full gain, from -45 to -35 dBm per tone the transistors read -6.4 to -7.2 dBm and the model -5.8 to -4.7 dBm. At -50 dBm and below the records reach the numerical floor of the transient (reltol 1e-4), where the third-order products lie near -120 to -135 dBm and the IIP3 figures are not valid. From -30 dBm the transistors' IIP3 falls as they compress, and the model, which holds no term above the third order, reads higher.

In low gain, from -40 to -25 dBm per tone the transistors read 0.0 to +0.9 dBm and the model -0.8 to +0.9 dBm. At -45 dBm and below the products again lie near the floor (below -125 dBm). From -20 dBm the transistors' IIP3 rises to +6.6 dBm at -10 dBm, because their third-order product flattens (-59, -48 and -39 dBm at -20, -15 and -10 dBm) while the fundamental still grows, which is the higher-order distortion of M1 and M2 and not an intercept. The -35 dBm row figure lies on the straight part of both records.

Cascade with a mixer
--------------------

noar/cascade.py puts the model in front of a mixer load on a 50 ohm input and adds the mixer's noise by Friis' formula, F = F1 + (F2 - 1)/G1. With a mixer of 10 dB NF and 0 dB gain (``make records``, doc/records/cascade.csv):

.. list-table::
   :header-rows: 1

   * - Corner
     - NOAR gain (dB), full and low
     - NOAR NF (dB), full and low
     - Cascade NF (dB), full and low
   * - tt
     - 15.10, 4.31
     - 2.94, 7.49
     - 3.51, 9.51
   * - ss_hot
     - 14.03, 4.09
     - 3.52, 8.03
     - 4.16, 9.94
   * - ss_cold
     - 13.97, 3.20
     - 2.71, 7.06
     - 3.48, 9.73
   * - ff_cold
     - 16.11, 4.80
     - 2.35, 6.49
     - 2.87, 8.71

In full gain the mixer adds 0.52 to 0.77 dB to the receiver's noise figure. In low gain it adds 1.9 to 2.7 dB, so the cascade's noise figure rises by 5.8 to 6.3 dB with the 9.9 to 11.3 dB step, which is the price of the strong-signal mode. Other mixers are taken with ``python3 -m noar.cascade doc/records/gain_noise.csv --mixer-nf NF --mixer-gain G``.

S-parameter files
-----------------

``make touchstone`` writes build/touchstone/noar_CORNER_full.s2p and noar_CORNER_low.s2p for each corner from the sp and lowgain runs of ``make test``: the extracted core with its coils from 0.1 to 10 GHz in 100 MHz steps, with 10 MHz steps from 2.0 to 2.8 GHz and 2.5 MHz steps across the band, in real and imaginary parts on 50 ohm. Each file's comment lines name the raw files, the corner and the gain mode. ``make test`` writes them in CI.

Curves
------

The plots are drawn by ``make plots`` from the CI run of ``make test`` and from ``make records``.

.. image:: plots/s_parameters.png

.. image:: plots/noise_figure.png

.. image:: plots/model_s21.png

.. image:: plots/iip3.png

The start-up is plotted in Start-up, and the gain step and the GAIN edge in Low-gain mode.

.. image:: layout.png

What was run
------------

The tables of electrical characteristics in both modes and of start-up come from the sign-off run in CI at commit 601e25b, on the extracted core with its ESD diodes and 80 fF of pad at the four corners of the lock and over 20 mismatch samples, with the GAIN edges at ss_cold and ff_cold only. The model, linearity and cascade tables come from ``make records`` at commit 2b03c32, which ran the model_twotone bench in both modes at the four corners and at nine two-tone levels at tt. The two commits differ only in documents, records, the layout picture and the design currents that the startup rows settle to, rewritten by ``make design-current`` within 0.001 mA. The crossings of the specification's ranges that CI does not run were run on the core of commit 2b03c32, and the Crossings document holds them, with the two-tone benches of both modes and without the GAIN-edge benches. ``make rfmode`` ran the sp, noise, lowgain and lowgain_noise benches on the same core at the four corners with each of the four combinations of the two devices' MOS models, and S21 over 20 mismatch samples at ss_cold with the default model and with both devices in the RF mode, as a design run that no row reads. Not run: the low-gain intercept and the GAIN edges with the kit's RF mode, the GAIN-edge decks at tt and ss_hot and the startup deck with GAIN low on this core, any discharge through the ESD diodes (see Protection), the coils as drawn inductors (they are lumped models with Q = 10), and any silicon.
