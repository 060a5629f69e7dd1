Design review
=============

The plan was read against the NOAR specification in independent readings, each hunting one kind of fault. The table keeps every fault that a reading could show, with its failing case, the fix now in the design and the test or run that covers it. Rows P1 to P10 are from the first round of readings, rows S1 and S2 from a second round that read the plan and the specification again. Rows R11 to R21 are from the review of the first circuit, where R18 to R21 came from a reading of the layout plan and the revised bias by a reviewer who had no part in them. Rows R22 to R26 and R29 are from the review of the drawn core and of the centring and power plan, rows R27, R28, R30 and R31 from the review of the gain-step plan, rows R32 to R35 from the review of the re-centred 1.0 mA core, rows R36 to R43 from the review of the gain-step landing and of the plan for the protected input and flat band, and rows R44 and R45 from the review of the release. The last column names what covers each finding, and says so where nothing does yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - VG2 has no headroom at 1.08 V when X is made by an I·R drop of the constant-gm current, because that drop rises with temperature and puts X near 0.55 V at ss_hot.
     - high
     - X is set by the replica stack to about 0.3 V with a reference that does not follow the constant-gm current.
     - The startup bench prints X and the headroom of M1, M2 and the VG1 and VG2 feeds at every corner, and was run at the crossings with low rppd (Crossings document).
   * - P2
     - A diode replica of M1 has Vds = Vgs1 while M1 has Vds = X, so with DIBL and LS's dc drop the stack runs 21 to 38% low at ss_cold.
     - high
     - The M1 replica sits under an M2 replica, has M1's Vds and carries a scaled copy of LS's dc drop.
     - The startup bench prints the stack current at every corner, and the mismatch rows run at ss_cold as well as tt.
   * - P3
     - M1's input resistance rises with its load, Rin = (ro1 + Z_L1)/(1 + (gm1 + gmb1)·ro1), so a 1 to 2 kohm interstage tank leaves S11 near -7 dB.
     - high
     - M1 is 800 um wide at 1.23 mA and the interstage tank is damped by RG2 (1.7 kohm), which holds Rin near 50 ohm.
     - The sp bench at every corner (s11_band).
   * - P4
     - A bench resistor given temp=16.85 in ngspice-45 makes the noise of 317 K, and the load's noise is counted in the output.
     - medium
     - Source and load resistors are noiseless (noisy=0) and the reduction adds 4kT0Rs with T0 = 290 K.
     - A matched 3 dB pad reads 3.09 dB at 27 C and 3.49 dB at 85 C through the same reduction (measurement tests).
   * - P5
     - C1 beside LS cannot raise the source resistance seen by M1 above 50 ohm in parallel with LS's loss.
     - medium
     - C1 sets the source susceptance with LS and lets LS shrink to 2.8 nH. The topology is kept.
     - NF and S11 against C1 and LS, recorded as a longer sweep (make sweep).
   * - P6
     - A start-up that fires only on an EN edge passes a settling check judged against its own final value, because leakage is flat.
     - high
     - Settling is judged against the corner's design current within 20%, timed from the ramp start, and a record that never settles reads its whole length. RG1·CG1 is 50 ns.
     - Measurement tests with a dead record and a still-rising record, both failing. The function row fails a dead bias.
   * - P7
     - A control deck that ends in quit exits 0, and an aborted transient still closes its raw file, so a short record gives a figure.
     - medium
     - Every reduction requires the record to reach its requested stop. The model command also fails on any ngspice error line, a non-zero exit and a missing plot.
     - Measurement tests with cleanly closed short raw files (transient and two-tone records of the benches and of the model command) and a log with an error line, each of which must fail.
   * - P8
     - A model that grounds X misses 0.7 to 3 dB of gain and 1.5 to 3% of f0.
     - high
     - X is a node of the model, with L1 to L1A, C3 and its wiring, and M2's source with gm2, gmb2 and M2's capacitances. The device figures come from the corner's operating point.
     - model_s21 at every corner in signoff/noar.toml (the model bench runs the transistors and the model in one deck).
   * - P9
     - Tones of -30 dBm compress M2, so the 3:1 extrapolation fails.
     - medium
     - Tones at -40 dBm with a second run at -45 dBm, and the IM3 slope is printed.
     - The twotone bench prints iip3_dbm and im3_slope.
   * - P10
     - A two-tone run at 2 ps after a 0.5 us power-up takes 300,000 steps, and the extracted core is hundreds of fingers.
     - medium
     - twotone starts from the operating point, with a 20 ns settle and a 100 ns window at 5 ps. startup and function set no global tmax.
     - CI wall time in the README. The extracted run is timed once the core is drawn.
   * - S1
     - Only S21 is sure to be judged on the extracted core, so a layout that adds 50 fF from g2 to LD can drop K below 1 unseen while the schematic K row passes.
     - high
     - Once the core is drawn, the benches instantiate its extracted netlist and fail when it is missing, so NF, S11, K, delta and settling are all judged on it.
     - Every bench of signoff/noar.toml simulates the core extracted from build/gds/noar_core.gds, and a run without the GDS fails.
   * - S2
     - A power figure averaged over the whole startup record includes the off interval, and a settling time over the whole record is always after the second enable.
     - high
     - settle_us and power_mw are taken between the ramp and EN's fall, power only while enabled and settled. The second enable is timed on its own and the worse settling time is printed.
     - Measurement tests: a diluted power record, a block that stays dead after re-enable, and both orders of the two settling times.
   * - R11
     - The band sat on the falling side of the gain peak (17.05 dB near 2.30 GHz at tt on the schematic), and the extracted core put the peak at 2.16 GHz with 10.6 dB worst in band, because Magic's finger-by-finger M1 carries about 40% more gate and drain capacitance than the multi-finger schematic device.
     - high
     - L1 and LD were cut to 5.6 nH, LS raised to 2.8 nH and the stack current raised to 1.23 mA, tuned on the extracted core.
     - The sp bench prints s21_peak_ghz and s21_below_peak_db at every corner on the extracted core.
   * - R12
     - The constant-gm core held the gm of its own 2 um device in weak inversion, so the stack ran 0.55 mA at ss_cold and 1.29 mA at ff with 1.08 V and 85 C.
     - high
     - The core holds the gm of a scaled M1 copy (L = 0.13 um, 5 um fingers at M1's current density) in a 1:4 pair.
     - make design prints gm1 of the schematic at the four corners and the four crossings.
   * - R13
     - The comparator-driven slew boost oscillated while VG1 charged, with stack pulses up to 0.45 mA.
     - high
     - A continuous slew aid adds tail current in proportion to how far the x-side current of the error amplifier has fallen, and is zero near balance.
     - The startup bench prints rises, rises1 and rises2 (crossings of half the final current) at every corner, with measurement tests on a pulsed record.
   * - R14
     - The bias error loop had no stability bench or row.
     - high
     - The loop bench and the locked row bias_loop.
     - benches/loop.sp at every corner on the extracted core (phase_margin_deg, gain_margin_db, unity_gain_mhz), with measurement tests on a three-pole case.
   * - R15
     - CG1 and C3 were 6659 um² each, above the kit's 5625 um² for one MIM device.
     - high
     - Each is two 57.7 um square devices.
     - DRC of the drawn core (signoff/noar_core.toml).
   * - R16
     - The stack current was read through a typed coil resistance, so a changed Ld left an 8% error inside the design band.
     - medium
     - Every bench reads the current of L1's own inductor.
     - The startup bench's design-current check at every corner.
   * - R17
     - make sweep failed in a fresh clone because matplotlib was not in requirements.txt.
     - medium
     - requirements.txt names it.
     - make sweep in a fresh clone.
   * - R18
     - Benches that probe devices inside the core void every run on the flat extracted netlist.
     - high
     - Judged benches probe only pins, nets at noar_core's level and the coils' currents. Headroom is taken from L1A minus RFIN, LD minus L1B and VDD minus VG2 as pin voltages. Device figures and the C1 sweep run with --schematic.
     - Every bench at every corner on the extracted core in CI, and make design and make sweep with --schematic.
   * - R19
     - The C1 circuit fault was no longer simulated once the core was drawn.
     - high
     - The C1 slip is a layout fault in layout/noar_core.py, and a new circuit fault slips LS in noar_lna.
     - The faults check of both configurations (lvs and s11_band for the layout fault, s11_band for the LS fault).
   * - R20
     - A constant-gm core at L = 0.13 um follows the supply through DIBL, by 15 to 27% over 1.08 to 1.32 V.
     - high
     - Both core devices sit under cascodes on one gate bias, so their drains do not follow VDD.
     - make design prints the stack current at tt with 1.08 V and 1.32 V.
   * - R21
     - The bias loop could not be opened on the extracted core, so a schematic loop bench would miss the drawn VG1 route.
     - high
     - The core has the pins VG1D and VG1, which noar_lna joins.
     - benches/loop.sp opens the loop between the two pins of the extracted core.
   * - R22
     - With only the fingers of M1 and M2 in the kit's RF mode, the signed-off core peaked at 2.59 GHz at tt instead of 2.38 GHz, tilted the band by up to 3.9 dB and reached -8.7 dB S11 at ff_cold.
     - high
     - L1, Ld, LS, C4, C5 and RG2 were retuned so that the band lies between the two models' peaks. Every binding row holds with both models, and S11 is -10.2 dB or better with both. The worst in-band S21 lies up to 1.87 dB below its peak, against a budget of 1.5 dB (Design failures document).
     - ``make rfmode``, a design run read by no row, at the four corners and over 20 mismatch samples at ss_cold, recorded in doc/records/rfmode.csv.
   * - R23
     - The core drew 1.62 mW at tt, against about 1.2 mW in the NOAR specification's description.
     - medium
     - The stack runs at 1.0 mA (constant-gm resistor 76 um), 1.31 mW at tt. The bias and replicas still take 0.094 mA against a budget of 0.08 mA.
     - power and power_mismatch on the extracted core in CI.
   * - R24
     - Supply power and standby current were given at the four corners only, while at ff with 1.32 V and 85 C the standby current is far higher.
     - medium
     - ff_hot_high (ff, 1.32 V, 85 C) is a crossing, and the datasheet gives power and standby current at every corner and crossing.
     - The startup bench at the crossings, in the Crossings document.
   * - R25
     - The start-up check compared the settled current with a typed table, which a retune could make stale.
     - medium
     - ``make design-current`` writes benches/design_current.csv from the operating point of the extracted core at every corner and crossing, and the file names that command.
     - The startup rows in CI, against the written table.
   * - R26
     - The schematic alone lacks the wiring, so it peaked near 2.59 GHz at tt with K of 0.97, while the extracted core is the amplifier that was signed off. With the present tune it peaks at 2.60 GHz with K of 0.62 (``signoff sim signoff/noar.toml sp --corner tt --schematic``).
     - medium
     - ``make`` writes the extracted netlist to build/extracted/noar_core.spice, and the README and datasheet name it as the view to simulate.
     - The views table of the datasheet. The sp bench in CI runs on the same extraction.
   * - R29
     - The lower power and the centring spend the same gain margin.
     - medium
     - The stack current was set so that the worst in-band S21 at ss_cold over 20 mismatch samples is at least 11 dB with both models (11.8 dB with the signed-off model, 13.1 dB with the RF mode). The 117 fF between RFIN and L1A was not shortened in this revision.
     - ``make rfmode`` and s21_band_mismatch in CI.
   * - R27
     - The low-gain IIP3 rests on M1, which the step does not attenuate, so a larger step could tend to about -5.7 dBm.
     - high
     - M1's share has its own budget line: its IIP3 read from the IM3 at L1A is at least +3 dBm in low gain at tt, 6 dB above the low-gain row. It reads +8.5 dBm (-9.5 dBm in full gain, where it partly cancels M2's), so M1 was not resized. The intercept was instead limited by the shunt path, and falls as the step deepens (Design failures document); the shunt was lengthened to 3.0 um for -2.77 dBm.
     - The twotone and lowgain_twotone benches print the IIP3 at L1A beside the one at RFOUT on the extracted core (``signoff sim signoff/noar.toml lowgain_twotone --corner tt``).
   * - R28
     - Low-gain IM3 at -45 and -40 dBm tones lies on the transient's floor, so a design at -5.3 dBm could read -3.0 dBm.
     - high
     - In low gain the tones are -35 and -30 dBm each, and the row lowgain_im3_slope holds the IM3 slope between the two at 2.7 to 3.3.
     - lowgain_iip3 and lowgain_im3_slope at tt in CI (2.93 in ``signoff sim signoff/noar.toml lowgain_twotone --corner tt``).
   * - R30
     - The network's floating plate would step g2 down at the first GAIN fall after EN's rise and blank the output for 100 to 300 ns.
     - medium
     - A 65 kohm rhigh bleed holds the plate and the switch node at ground while the switch is off, and the shunt joins them, so every node of the network has a DC path.
     - gain_switch_low and gain_switch_full ramp the supply and raise EN in full gain before the edge; on the extracted core the output settles 1.6 ns after the fall and 2.0 to 2.5 ns after the rise, and the stack current does not leave its 5% band, at ss_cold and ff_cold (``signoff sim signoff/noar.toml gain_switch_low gain_switch_full --corner ss_cold,ff_cold``).
   * - R31
     - A GAIN-edge row with a tone at every corner would cost as much CI time as all of CI.
     - medium
     - Each edge is its own deck, reached with coarse steps, with the tone started 20 ns before the edge and the stack current read as its mean over whole tone periods. One extracted run (gain_switch_low at ss_cold) took 8 min 6 s on one core, so the rows run at ss_cold and ff_cold, and say so in their reason.
     - The CI time in the README's CI table.
   * - R32
     - The re-centring cost more gain and noise than the power it saved: G·f/((F-1)·P) fell from 59.3 to 39.7 at tt, power fell from 1.62 to 1.31 mW, the worst in-band S21 at tt from 16.09 to 14.16 dB, and NF rose from 3.08 to 3.46 dB.
     - medium
     - No limit is missed. The cause is the tanks' dependence on M1's and M2's gate capacitance, and a later revision of the tanks addresses it without more current. With the gain step drawn the figure is 38.9 at tt (14.03 dB, NF 3.438 dB, 1.31 mW, ``signoff sim signoff/noar.toml sp noise startup --corner tt``).
     - sp and noise at the four corners with both models (``make rfmode``).
   * - R33
     - The gain step's NF allowance of 0.05 dB would take NF at tt past the 3.5 dB stretch row.
     - medium
     - The off network costs at most 0.03 dB. As first drawn it cost 0.034 dB (3.497 against 3.461 dB with the block removed from a copy of the extracted netlist). RG2 was raised from 1.4 to 2.1 kohm and the coils retuned, and NF at tt in full gain reads 3.438 dB with the network drawn, against 3.463 dB signed off for the 1.0 mA core before the step; the worst in-band S21 at tt reads 14.03 dB against 14.16 dB (Design failures document).
     - nf_stretch and s21_band on the extracted core in full gain in CI.
   * - R34
     - The datasheet gave the previous coils (LS 2.8, L1 5.6, Ld 5.6 nH) while noar_lna held others, so an integrator would build the previous tune.
     - high
     - The datasheet's coils are those of noar_lna (now LS 2.9, L1 5.05, Ld 6.7 nH).
     - tests/test_datasheet.py reads the coil values from circuits/noar_lna.sp and from the datasheet and fails when they differ.
   * - R35
     - The loop and function benches were not run again at the crossings after the retune, and make design and make sweep were last run on the 1.23 mA tune.
     - low
     - Every bench that a crossing can move was run again at the crossings on the final core, in both gain modes where the bench has one, and make design and make sweep were run again.
     - ``signoff sim benches/crossings.toml`` with sp, noise, startup, function, loop, lowgain and lowgain_noise at its five crossings, in the Crossings document; make design and make sweep, in the Crossings document and doc/sweeps.
   * - R36
     - The step row could not catch the shunt drawn short, and read 2.44 GHz only. The planted fault draws the shunt 0.5 um long in place of 3.0 um, the shortest body that the kit's PCell draws, and the step then read 12.66 to 14.43 dB, inside the 9 to 15 dB row. The step also falls by about 0.3 dB toward the upper band edge at ss_hot.
     - high
     - An AGC needs the step known within about 2 dB on every channel, so gain_step and gain_step_mismatch hold 9 to 13 dB at 2.44 GHz, and gain_step_band_min and gain_step_band_max hold the step's lowest and highest value across the band to the same limits at every corner. The lowgain bench sweeps S21 across the band in both modes for them. Under the fault the step reads 13.76, 12.66, 13.75 and 14.43 dB at tt, ss_hot, ss_cold and ff_cold, so gain_step fails at three corners. Centring the step at tt between 10.5 and 11.5 dB is left to the retune of the tanks.
     - The gain_step_resistor_short fault with fails = "spec:gain_step" in the faults check of signoff/noar.toml, and the step rows at every corner in CI.
   * - R37
     - CI's time was spent on the model bench's two-tone runs, which ran the transistors' two tones in both modes at every corner and again at four corners under the coil-loss fault.
     - medium
     - The model bench that CI runs (``python3 -m noar.model``) compares S21, S11 and NF in both modes and runs no transient. The two-tone comparison runs in the model_twotone bench (``python3 -m noar.model --two-tone``), which no row reads and ``make records`` runs.
     - The README's CI table, from the clean-clone run.
   * - R38
     - The model's parameter defaults were the previous tune's (LS 2.8 nH, L1 5.6 nH, Ld 5.6 nH, RG2 1.7 kohm, C4 2.85 pF), so a model instanced with its defaults sat about 0.1 GHz off.
     - medium
     - Every default with a value in the circuits is that value: the coils of noar_lna, and the capacitors and resistors as the circuits size them, at tt and 27 C, the gain step's block, shunt and bleed included. The device figures of M1, M2 and the switch keep no useful default and come from the corner's card.
     - tests/test_model_defaults.py reads the coils from noar_lna and simulates each capacitor and resistor of the circuits with the kit at tt, and fails where a default differs by more than 1%.
   * - R39
     - A narrower M1 lowers its drain capacitance but costs noise and the match: at gm/Id of 18 F - 1 rises by at least a sixth, and with L1 at 8 nH Rin reaches 96 ohm at tt and 112 ohm at ss_cold.
     - high
     - M1 keeps its 800 um, its length and its current, and the band is shaped by the tanks alone. L1 is 5.2 nH, whose parallel resistance at L1A (about 0.8 kohm with its Q of 10) keeps Rin near 50 ohm.
     - ``make rfmode``: sp and noise at the four corners with each combination of the two devices' models, recorded in doc/records/rfmode.csv.
   * - R40
     - A discharge simulated with the kit's compact diode models would measure the wrong things, because they carry no snapback, breakdown current or self-heating, and a bench supply would do the rail clamp's work.
     - medium
     - No discharge is simulated. The datasheet states what protects RFIN (LS to VSS, diodevdd_2kv and diodevss_2kv, and the pad ring's rail clamp, which is the integrator's) and that the rating is the kit's for its diodes with that clamp.
     - The protection paragraph of the datasheet. The diodes are drawn, pass DRC and LVS in signoff/noar_core.toml, and a fault that leaves diodevss_2kv out of the drawing is caught by lvs there.
   * - R41
     - The step's depth follows the impedance at L1A, so the retune of the tanks can move it out of its 9 to 13 dB row at either end.
     - medium
     - The shunt was sized again on the retuned core, from 3.0 to 2.6 um, for a step near 10.9 dB at tt with the low-gain intercept still at -3 dBm or above.
     - gain_step, gain_step_band_min, gain_step_band_max and gain_step_mismatch at every corner and over mismatch in signoff/noar.toml.
   * - R42
     - The low-gain intercept was a row at tt only, with 0.23 dB of margin, and the lowgain_twotone bench on the extracted core read -2.88 dBm at ss_hot, -5.77 dBm at ss_cold and -2.79 dBm at ff_cold against -3 dBm. At ss_cold the stack carried 0.67 mA.
     - high
     - M1's current at the tone spacing flows through M2 and modulates its gain, so the step does not attenuate that part of the distortion, and it grows as both devices sink into weak inversion at ss_cold. The constant-gm resistor was shortened from 76 to 56 um, which sets the stack at 1.37 mA at tt and 0.93 mA at ss_cold, the shunt was sized again for the step and RDAMP lowered for K. The attempts that failed are in the Design failures document.
     - lowgain_iip3 and lowgain_im3_slope at every corner in signoff/noar.toml. M1's share is printed by the same bench (l1a_iip3_dbm).
   * - R43
     - Stability leaned on M2's model: with M1's fingers in the RF mode and M2's in the default model, K fell to 0.79 at tt and 0.68 at ff_cold, and a flattening that brought the tanks together would repeat it with either model.
     - high
     - XRDAMP (about 2.0 kohm of rppd across Ld) lowers the output tank's Q, so that M2's Cgd no longer turns the interstage load negative, and the tanks were retuned with it. The Design failures document keeps the attempts.
     - ``make rfmode`` runs the four combinations of the two devices' models at the four corners and records K, mu and delta for each (doc/records/rfmode.csv).
   * - R44
     - The step across the band was judged at the nominal corners only, and its lowest value over the mismatch samples at ss_hot came within 0.04 dB of its limit.
     - medium
     - gain_step_band_min_mismatch and gain_step_band_max_mismatch hold the step's lowest and highest values across the band over the 20 mismatch samples at tt and ss_hot, on the runs of gain_step_mismatch, and the shorter shunt lifts the step.
     - The two rows in signoff/noar.toml.
   * - R45
     - The GAIN-edge decks are the critical path of CI, and loosening their integration (the default reltol and trtol) lost the tone at about seven points a period, so the deck read a step of -39 dB and never settled.
     - low
     - The edge decks keep their tolerances and run at ss_cold and ff_cold only, the two corners that bound the switch and the bias.
     - The README's CI table, from the clean-clone run: gain_switch_full at ss_cold ran 502 s and set the spec check's 642 s at commit 601e25b.
