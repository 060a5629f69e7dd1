# NOAR

NOAR is a 2.4 GHz low-noise amplifier hard block for a wireless sensor-node receiver, in IHP SG13G2 with sg13_lv MOS, for a 1.08 to 1.32 V supply and -40 to 85 C. A common-gate stage M1 takes the 50 ohm input at its source, and a common-source stage M2 sits above it in the same DC current, so both stages share about 1.37 mA at the typical corner. The interstage coil L1 carries that current from node X down to M1's drain, and C3 bypasses X. A shunt capacitor C1 beside the input coil LS sets, with LS, the source susceptance seen by M1, so that noise match and power match meet at low current with an on-chip size of LS. A constant-gm generator with a replica stack makes both gate voltages, and EN turns the whole block off. The kit's 2 kV ESD diodes are drawn at RFIN, and the input is matched for a pad of 80 fF, which every bench places at RFIN. RDAMP, about 1.7 kohm across the drain coil Ld, lowers the output tank's Q so that the amplifier stays stable with either of the kit's MOS descriptions for either device.

The technique follows Baimei Liu and Chunhua Wang, "Low-Power LNA Drops Noise At 2.4 GHz", Electronic Design, February 2010.

## Block diagram

```
                 VDD --+
                  |    |
                  Ld   RDAMP
               (coil)  |
                  |    |
                  LD --+-- C2 -- RFOUT
                  |    +-- C5 -- VSS
  VG2 - RG2 - g2 -| M2
              |   |
              C4  X ---- C3 -- VSS
              |   |
              |   L1 (coil)
              |   |
              +-- L1A
                  |
  VG1 - RG1 - g1 -| M1          g1 -- CG1 -- VSS
                  |
                 RFIN --+-- LS (coil) -- VSS
                        +-- C1 -- VSS
                        +-- diodevdd_2kv -- VDD
                        +-- diodevss_2kv -- VSS
                        +-- pad (80 fF, the integrator's)

  EN -- power-down -- bias (constant gm, start-up, replica stack) -- VG1, VG2

  gain step, at g2:
  g2 -- CB -- RSH --+-- MSW -- VSS       MSW on in low gain
                    +-- RBLEED -- VSS
  GAIN, ENB -- nor -- MSW gate
```

In low gain (GAIN low) the switch MSW closes a shunt of the block capacitor CB (2.95 pF) and RSH (about 32 ohm) from M2's gate to ground, which attenuates the signal ahead of M2 and raises the input-referred IIP3. Nothing sits in series with the RF current, the stack current is the same in both modes, and RBLEED (65 kohm) gives the plate between CB and RSH a DC path so that a GAIN edge finds no charge on it. The nor of GAIN and ENB keeps the switch off whenever EN is low, and GAIN sees two small gates. The block is circuits/noar_gain_step.sp.

The coils are lumped models with Q = 10 at 2.4 GHz and stay outside the core. Everything else is the core (noar_core), which is drawn (layout/noar_core.py) and judged as extracted. The ESD diodes are circuits/noar_esd.sp. noar_lna joins the core's pins to the coils and closes the bias loop by joining VG1D to VG1.

The view to simulate is the extracted netlist, build/extracted/noar_core.spice, which `make` writes beside the GDS: Magic's netlist of the drawing with each ESD diode reduced to its metal, because Magic cannot extract the kit's ESD devices, and the two diode instances added (layout/extracted.py). The schematic in circuits/ lacks the wiring and is a different amplifier: with the present tune it peaks at 2.58 GHz at tt (`signoff sim signoff/noar.toml sp --corner tt --schematic` at commit 601e25b), where the extracted core peaks at 2.32 GHz. The NOAR datasheet lists every view with the command that makes it.

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC at ground through LS, with diodevdd_2kv to VDD and diodevss_2kv from VSS; matched with 80 fF of pad |
| RFOUT | output | 50 ohm RF output, DC blocked by C2 |
| EN | input | CMOS enable, high is on |
| GAIN | input | CMOS gain select, high is full gain and low is the low-gain mode; ignored while EN is low |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | substrate and RF ground |
| L1A | coil | M1 drain, the lower end of L1 |
| L1B | coil | node X, the upper end of L1 |
| LD | coil | M2 drain, the lower end of Ld |
| VG1D | bias | output of the bias error amplifier |
| VG1 | bias | M1 gate feed (RG1), the M1 replica's gate and the VG1 pull-down |

## Protection

RFIN is protected by LS, which holds it at VSS for DC, by diodevdd_2kv from RFIN to VDD and by diodevss_2kv from VSS to RFIN, the kit's 2 kV diodes drawn with its PCells. A discharge that leaves by VDD also needs the pad ring's rail clamp between VDD and VSS, which is the integrator's, and the protection level is the kit's rating of its diodes with that clamp. No discharge was simulated, because the kit's compact diode models carry no snapback, breakdown current or self-heating. In operation the diodes add about 55 fF at RFIN, and the match is centred with them and with 80 fF of pad.

## Results

Every figure below is from the extracted core (Magic's netlist of build/gds/noar_core.gds with its wiring capacitance and the kit's two ESD diodes, 80 fF of pad at RFIN, and the coils as lumped models), from the run of `signoff run signoff/noar.toml` that `make test` made in .ci/run on a clean clone at commit 601e25b. Its spec check met all 32 rows, and it ended in SIGNOFF OPEN with only the three 'tool:' fault rows of signoff/pending open (Planted faults). Corners are those of the NOAR specification's lock: tt (1.20 V, 27 C), ss_hot (ss, 1.08 V, 85 C, high rppd and cap_cmim), ss_cold (ss, 1.08 V, -40 C, high) and ff_cold (ff, 1.32 V, -40 C, low).

Full gain (GAIN high):

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 in band, worst (dB) | at least 10 | 14.51 | 13.43 | 13.33 | 15.50 |
| S21 peak (dB) and its frequency (GHz) | | 15.8 at 2.32 | 14.9 at 2.30 | 14.9 at 2.30 | 16.7 at 2.34 |
| S11 in band, worst (dB) | at most -8 | -15.2 | -13.2 | -14.0 | -17.2 |
| NF at 2.44 GHz (dB) | at most 5.0 (stretch 3.5 at tt) | 2.96 | 3.54 | 2.73 | 2.37 |
| Rollett K, 0.1 to 10 GHz, lowest | above 1 | 2.01 | 2.08 | 1.97 | 1.98 |
| Magnitude of delta, highest | below 1 | 0.85 | 0.85 | 0.85 | 0.85 |
| Settling after the supply ramp's start (us) | at most 2 | 1.21 | 1.37 | 1.53 | 1.10 |
| Settling after EN rises (us) | at most 2 | 0.48 | 0.65 | 0.80 | 0.35 |
| Rises of the stack current through half its final value, after the ramp and after EN | | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| Bias loop phase margin (deg) | at least 45 | 63.3 | 66.3 | 61.3 | 60.4 |
| Bias loop gain margin (dB) and unity gain (MHz) | | 47.5, 5.95 | 49.2, 4.47 | 47.2, 5.25 | 45.5, 8.05 |
| Transient gain, -40 dBm tone (dB) | at least 10 | 14.8 | 13.7 | 13.6 | 15.8 |
| Supply power (mW) | at most 2.4 at tt | 1.77 | 1.48 | 1.08 | 1.98 |
| Standby current, EN low (uA) | | 0.01 | 0.03 | below 0.01 | below 0.01 |
| IIP3 (dBm), IM3 slope 3.22 | stretch, at least -15 | -6.43 | | | |
| M1's share of IIP3, from the IM3 at L1A (dBm) | | -9.70 | | | |
| Model S21 at 2.44 GHz minus the transistors' (dB) | at most 0.5 | 0.077 | 0.074 | 0.078 | 0.074 |
| Stack current (mA) | | 1.37 | 1.28 | 0.93 | 1.39 |
| Node X (V) | 0.30 within 80 mV | 0.33 | 0.29 | 0.29 | 0.36 |

Low gain (GAIN low), the project's own rows:

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| Gain step, S21 at 2.44 GHz full minus low (dB) | 9 to 13 | 10.74 | 9.90 | 10.73 | 11.26 |
| Gain step from 2.400 to 2.4835 GHz, lowest (dB) | at least 9 | 10.42 | 9.58 | 10.38 | 10.90 |
| Gain step from 2.400 to 2.4835 GHz, highest (dB) | at most 13 | 10.99 | 10.14 | 11.00 | 11.54 |
| S21 at 2.44 GHz (dB) | | 4.29 | 4.06 | 3.17 | 4.78 |
| S11 in band, worst (dB) | at most -8 | -14.0 | -14.5 | -14.8 | -13.3 |
| Rollett K, 0.1 to 10 GHz, lowest | above 1 | 29.0 | 25.3 | 30.2 | 30.9 |
| Magnitude of delta, highest | below 1 | 0.85 | 0.85 | 0.85 | 0.85 |
| NF at 2.44 GHz (dB) | at most 15 | 7.51 | 8.06 | 7.08 | 6.50 |
| IIP3, tones of -35 dBm (dBm) | at least -3 | 0.52 | 0.44 | -2.01 | 1.88 |
| IM3 slope, -35 to -30 dBm | 2.7 to 3.3 | 2.92 | 2.91 | 2.96 | 2.93 |
| M1's share of IIP3, from the IM3 at L1A (dBm) | at least +3 (budget) | 7.24 | 7.65 | 4.26 | 6.38 |
| Output settled after GAIN falls (ns) | at most 1000 | | | 1.6 | 1.2 |
| Output settled after GAIN rises (ns) | at most 1000 | | | 1.6 | 2.0 |
| Model S21 at 2.44 GHz minus the transistors' (dB) | at most 0.5 | 0.025 | 0.031 | 0.029 | 0.021 |

The stack current is the same in both modes: the lowgain bench reads it with GAIN low and high, and the GAIN-edge decks read 0.927 to 0.928 mA at ss_cold and 1.390 mA at ff_cold on both sides of each edge, where it never leaves its 5% band. The GAIN-edge rows run at ss_cold and ff_cold only, because one extracted run of an edge deck takes 7 to 9 minutes on one core. The low-gain intercept and its slope are rows at every corner. The lowest intercept lies at ss_cold, 1.0 dB inside its bound, where the stack carries its lowest current and M1's share, at +4.26 dBm, is also lowest.

Over 20 fixed-seed mismatch samples the worst figures are S21 12.33 dB (ss_cold), S11 -13.2 dB (ss_cold), NF 3.76 dB (ss_hot) and power 1.91 mW (tt) in full gain, and in low gain a step of 9.77 dB at 2.44 GHz and 9.45 to 11.23 dB across the band, S11 of -13.2 dB (tt) and NF of 8.49 dB (ss_hot). The stack current spreads by 5.03% (one sigma) over mismatch at tt, against a budget of 5%. Only the supply power at tt is a row. The other corners' power and the standby current come from the same startup runs, and the Crossings document gives them at the crossings. The drawn core is 294.6 um by 153.7 um (45,280 um², reported by LVS), and `signoff run signoff/noar_core.toml` passes its DRC, LVS (the kit's KLayout deck, with the diodes), extraction, LEF, its S21 row and its three layout faults.

### Both MOS models of the kit

The kit describes its MOS in a default model, which every row judges, and in an RF mode (rfmode=1). `make rfmode`, a design run that no row reads, runs sp and noise in both gain modes at the four corners with M1's fingers, M2's or both in the RF mode beside the default netlist (doc/records/rfmode.csv, run at commit 2b03c32). Rollett K is 1.97 or more with both devices in the default model, 2.08 or more with both in the RF mode, 1.21 or more with M1 alone in the RF mode (ss_cold) and 3.07 or more with M2 alone, at every corner. Every binding row with a bench in that run is met with every combination, S11 is -11.8 dB or better, and the worst in-band S21 over 20 mismatch samples at ss_cold is 12.33 dB with the default model and 13.76 dB with both devices in the RF mode. In low gain the step lies between 9.90 and 12.03 dB in every combination.

RDAMP is what holds K there. On the tanks of the gain-step landing, with the diodes and the pad added, M1 alone in the RF mode gave K of 0.79 at tt and 0.68 at ff_cold, because M2's Cgd turns the interstage tank's load negative where the output tank is inductive. Damping at the output bought the most K for the gain it costs and adds 0.02 dB of NF, where a series gate resistor or damping across L1 added 0.2 to 0.5 dB (Design failures document).

### Budgets

| Figure, extracted | Budget | Figure (run) | |
|---|---|---|---|
| Worst in-band S21 at tt, default model and both in the RF mode | at least 14.5 dB with both | 14.51 and 15.97 dB (`make rfmode`) | met |
| Worst in-band S21 at the worst corner | at least 12.5 dB | 13.33 dB (ss_cold, default) | met |
| Worst in-band S21 below the peak, every corner | at most 1.0 dB with both models | 1.61 dB (default, ss_cold), 0.96 dB (RF mode, ff_cold) | missed with the default model |
| NF at 2.44 GHz at tt, default and RF mode | at most 3.5 dB with both | 2.96 and 3.07 dB | met |
| S11 in band, every corner, with the diodes and the pad | at most -10 dB with both models | -11.8 dB (both in the RF mode, ff_cold) | met |
| Rollett K, 0.1 to 10 GHz | above 1.2 with each device in each model | 1.21 (M1 alone in the RF mode, ss_cold) | met |
| Supply power at tt | at most 1.3 mW | 1.77 mW | missed |
| Figure of merit G·f/((F-1)·P) at tt, default model (G the worst in-band S21, f in GHz, P in mW) | at least 45 | 39.9 | missed |
| Gain step at tt | 10.5 to 11.5 dB | 10.74 dB | met |
| M1's share of the low-gain IIP3, every corner | at least +3 dBm | +4.26 dBm (ss_cold) | met |
| Worst in-band S21 over mismatch at ss_cold, both models | at least 11 dB | 12.33 dB (default), 13.76 dB (RF mode) | met |
| Model IIP3 against the transistors' at tt, both modes | within 1 dB | 0.67 dB full gain, 0.42 dB low gain (`make records`, 0.67 dB or less at every corner) | met |
| Model S21 at 2.44 GHz against the transistors | within 0.2 dB | 0.078 dB full gain, 0.031 dB low gain | met |
| Stack current settled after EN rises, at tt and at every corner | at most 0.5 us and 1.0 us | 0.48 us and 0.80 us (ss_cold) | met |
| Stack current settled after the supply ramp, at tt and at every corner | at most 0.5 us and 1.0 us | 1.21 us and 1.53 us (ss_cold) from the ramp's start, 0.21 us and 0.53 us from its end | missed from the ramp's start |
| Rises through half the final current | one | one at every corner, after the ramp and after EN | met |
| Bias loop phase margin, every corner | at least 45 deg | 60.4 deg (ff_cold) | met |
| Bias, replicas and gain-step nor | at most 0.08 mA | 0.1075 mA (supply 1.4801 mA against a 1.3726 mA stack, `make design-current`) | missed |
| Stack current's mismatch spread at tt | at most 5% | 5.03% | missed |

Every limit of the NOAR specification is met at every corner and over mismatch, and so is every low-gain row, the low-gain intercept and its slope at every corner among them. The stack carries 1.37 mA at tt, against 1.0 mA in the released core, because at ss_cold the low-gain intercept needs the current: M1's current at the tone spacing flows through M2 and modulates its gain, most where both devices sit deepest in weak inversion. That costs the power and figure-of-merit budgets. The band stays tilted with the default model because M1's drain capacitance, which follows the model, is most of what L1 resonates. The wake-up settles within its budgets after EN and after the ramp's end, but a 1 us ramp leaves the budgets counted from the ramp's start out of reach. The bias draw and the mismatch spread pull the replica ratio in opposite directions, and the draw needs about 1:32 where the spread needs about 1:19.5. The attempts and the causes of each miss are in the Design failures document. signoff/pending holds three 'tool:' rows, for the layout faults that signoff/noar.toml cannot simulate (Planted faults). The model carries both gain modes, the diodes, the pad, RDAMP and the distortion of M1, M2 and the switch. The NOAR datasheet gives the model, the long records made with it in both modes, the cascade with a mixer, the views (extracted netlist, model, Touchstone files, LEF) and the plots.

The bias holds gm1 within 13% of its tt value over the four corners and the four crossings (-13.0% at ss_cold, +10.8% at ff_cold), and the stack current moves by -2.8% and +2.2% at 1.08 V and 1.32 V at tt. These are schematic figures from `make design`, which no row reads. NF and S11 against C1 and LS are recorded in doc/sweeps (`make sweep`, schematic at tt). The crossings that CI does not run (fast and hot at 1.08 V and at 1.32 V, slow with low rppd at both temperatures, fast and cold with high rppd) were run on the extracted core of commit 2b03c32 with sp, noise, startup, function and loop, with the low-gain sp and noise decks, and with the two-tone benches of both modes, and met every row with a bench there. At ff_hot_high the block draws 2.55 mW, above the 2.4 mW that the NOAR specification sets at the typical corner only. The Crossings document holds the figures.

## Use

The flow needs ngspice-45, OpenVAF, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with venv, and the sign-off command `signoff`, which is part of the machine and not of this project. Python packages, the klayout module among them, are installed into `.venv` from requirements.txt by the first make.

| Command | What it does |
|---|---|
| `make gds` | draws the core into build/gds/noar_core.gds with the kit's PCells (never committed) |
| `make extracted` | writes build/extracted/noar_core.spice, the view to simulate (part of `make`): layout/extracted.py takes Magic's netlist of the drawn core with its wiring from signoff's pex step on a copy of the GDS whose ESD diodes are reduced to their metal, and adds the two diode instances |
| `make lef` | writes build/lef/noar_core.lef, the LEF abstract of the built GDS (layout/lef.py, part of `make`), which the lef check of signoff/noar_core.toml judges |
| `make rules` | measures LU.b and the wide-metal spacing rules on the built GDS (layout/rules.py) |
| `make layout-png` | writes doc/layout.png from the built GDS |
| `make model` | compiles model/noar_lna.va with OpenVAF into build/model/noar_lna.osdi |
| `make tt` | runs every bench of both gain modes at tt on the extracted core in one `signoff sim` call over the machine's cores (sp, noise, startup, function, twotone, loop, model, lowgain, lowgain_noise and lowgain_twotone) and prints their figures and rows; the GAIN-edge decks are left to `make test` |
| `make design` | prints gm1, the stack current and the headroom of the schematic at the corners, the crossings and both supply ends |
| `make rfmode` | design run, read by no row: sp and noise in both gain modes at the four corners on the extracted netlist and on three copies with M1's fingers, M2's or both in the kit's RF mode, and S21 over mismatch at ss_cold with the default model and with both in the RF mode, into doc/records/rfmode.csv and rfmode_mismatch.csv |
| `make design-current` | writes benches/design_current.csv, the stack current of the extracted core at every corner and crossing, which the startup rows settle to |
| `make sweep` | runs the C1 and LS sweep on the schematic at tt and records it in doc/sweeps |
| `make test` | runs `signoff run` whole on signoff/noar_core.toml and signoff/noar.toml, writes the Touchstone files, runs the layout rules, prints signoff/pending, and runs the measurement tests under pytest |
| `make touchstone` | writes build/touchstone/noar_CORNER_full.s2p and noar_CORNER_low.s2p from the sp and lowgain runs of `make test` (0.1 to 10 GHz, dense across the band) |
| `make records` | runs the model_twotone bench (the model bench with two tones on both views) in both gain modes at the four corners and at nine two-tone levels at tt (-60 to -20 dBm in full gain, 10 dB higher in low gain), and records the band sweeps, both views' IIP3 at each corner in both modes, IIP3 against input power, the model's parameters and the mixer cascade in doc/records |
| `make plots` | draws the datasheet's plots into doc/plots from the runs of `make test` (S-parameters and the gain step in both modes, start-up, one GAIN edge at ss_cold) and the records (model against transistors and IIP3 in both modes) |

`make test` is what CI runs (.ci/run). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every item that failed is on signoff/pending. In a clean clone at commit 601e25b, beside a copy of shared/ and with an empty HOME, .ci/run took 14 min 27 s of wall time on 8 cores and exited 0. signoff/noar_core.toml ended in SIGNOFF PASS with DRC, LVS, pex, LEF, its row and its three layout faults caught. signoff/noar.toml met 32 of 32 rows and caught four of its seven planted faults, and ended in SIGNOFF OPEN, because the other three are the layout faults that it cannot simulate with the project's own extracted netlist, each on signoff/pending with a 'tool:' reason and caught by lvs in signoff/noar_core.toml. 309 measurement tests passed.

| Part of .ci/run | Wall time |
|---|---|
| spec check of signoff/noar.toml (32 rows, four corners, 20 mismatch samples), as signoff reports it | 642 s |
| of which the three lowgain_twotone runs added at ss_hot, ss_cold and ff_cold, each on one core | 240, 255 and 217 s |
| faults check of signoff/noar.toml (seven planted faults), as signoff reports it | 78 s |
| the rest: venv, drawing, extraction, LEF and model compile (`make`), the whole of signoff/noar_core.toml, the other checks, Touchstone files, layout rules and 309 measurement tests (the whole run less the two checks above) | 147 s |
| whole run | 14 min 27 s |

The spec check's critical path is the GAIN-edge deck gain_switch_full at ss_cold, which started 140 s into the check and ran 502 s to its end. The three added two-tone runs (712 s of core time) ran beside the four GAIN-edge decks on cores that those left free, and the last of them ended 41 s before the check did. By that schedule they did not lengthen the check, and no run without them was made to measure it directly. The model bench runs no transient in CI, and its two-tone form is left to `make records`. The run meets the 30 minutes that the project aims at.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a block: noar_esd, noar_input_stage, noar_gain_stage, noar_gain_step, noar_output_match, noar_bias, noar_powerdown, noar_coil, and the levels noar_core and noar_lna |
| layout | the klayout script that draws noar_core, the script that writes its extracted netlist, the LEF writer, the rules measurement and the PNG snapshot |
| model | the Verilog-A model noar_lna.va |
| benches | plain ngspice decks (sp, noise, startup, function, twotone, loop, model, current, design, sweep_c1_ls, and the low-gain decks lowgain, lowgain_noise, lowgain_twotone, gain_switch_low and gain_switch_full), the design current of each corner, the crossings configuration and the RF-mode configuration |
| noar | measurement code that reduces ngspice's raw files to figures, run as each bench's post script, the model bench's command, the mixer cascade, the Touchstone writer, the records and the plots |
| signoff | the configurations of the core and of the block, the copies of the locked limits, and the pending list |
| tests | measurement tests, their inputs in tests/cases, and planted faults in tests/faults |
| doc | the datasheet, design review, design failures, crossings, recorded sweeps and records, plots and the layout picture |

## Layout

The core is drawn by layout/noar_core.py, a klayout.db script that places the kit's PCells and draws the routes between them. M1 is four rows of 5 um fingers, each row holding a dummy, 20 fingers, two fingers of the M1 replica, 20 fingers and a dummy. M2 is one row of 12 fingers, its replica's two fingers and 12 more, so each replica sits inside its device's array. The RF nets run on TopMetal1 and leave at the bottom edge, and the bias pins EN, VG1, VG1D and VDD leave at the top edge. A 15 um strip along the bottom edge holds the two ESD diodes on their sides, diodevdd_2kv left and diodevss_2kv right of the RFIN pin, with their PAD combs strapped on Metal3 and stacked to the RFIN bar on TopMetal1 near the pin, and RDAMP in its own ptap ring under the LD pin. A Metal3 bus in the strip carries VDD to the vdd diode from a Metal4 riser up the left edge, and another carries it from the vss diode's ring to RDAMP. The constant-gm pair is one row (dummy, two wide cells, the unit, two wide cells, dummy). The PMOS mirror bank is two row pairs of the same 4 um by 0.5 um finger with dummies at the row ends, and the four rhigh divider legs are one row between two dummies. The error amplifier's input pair is drawn A B B A on its tail, and its NMOS mirror pair shares one diffusion. Every NMOS group has a ptap ring, and a grounded Metal5 plane covers the PMOS bank, with the 1 pF VG2 capacitor at its lower right. The replica gate's filter, one bent rppd leg and a 12 um by 36 um MIM, sits left of the divider above the power-down block. The gain step's blocking MIM sits above C3A beside RG2, the free site nearest M2's gate, and its shunt, switch and bleed share one ring on its right, with the nor above. The resistor sizes in the script (the constant-gm resistor, the replica LS, the divider legs, the replica gate's filter leg, RG2, RDAMP and the gain step's shunt and bleed) must be changed with the netlist; LVS, which the kit's KLayout deck runs because of the ESD diodes, compares their width and length, and reads each bent divider or filter leg in the PCell's own form (w = 0.5 um, l = 35.455 um, b = 3), which the schematic therefore writes.

![noar_core](doc/layout.png)

## Benches

Each deck loads noar_lna through a 50 ohm source and load, places 80 fF of pad at RFIN, feeds the supply from `{vdd}` through 1 ohm and EN and GAIN through 1 kohm each, and saves only the nodes it needs. GAIN is high (full gain) in every deck but the low-gain ones. Every deck that a row reads probes only pins, nets at noar_core's own level and the coils' currents, because the extracted core is flat. The stack current is L1's own current, and the headroom figures are pin voltages (L1A minus RFIN for M1, LD minus L1B for M2, VDD minus VG2 for the VG2 feed). The startup bench ramps the supply in 1 us with EN high, takes EN low at 3 us and high again at 5 us. Settling is timed in both enabled phases against the corner's design current (benches/design_current.csv, the extracted core's stack current written by `make design-current`, within 20%), and power is averaged only while enabled and settled. The post prints the time from the ramp's start (settle1_us) and from EN's second rise (settle2_us), and the startup row reads the longer. The function bench ramps the supply, raises EN at 1 us, and applies a -40 dBm tone at 3 us. The twotone bench starts from the operating point with tones of -45 and then -40 dBm each, settles for 20 ns and reads a 100 ns window, at RFOUT and at L1A, whose IM3 reads M1's share of the distortion. The lowgain deck runs S-parameters with GAIN low and then S21 at 2.44 GHz and across the band in full gain, and the step is their difference, at 2.44 GHz and at its lowest and highest across the band; lowgain_noise is the noise deck with GAIN low, and lowgain_twotone is the two-tone deck with GAIN low and tones of -35 and -30 dBm each. gain_switch_low and gain_switch_full each hold one GAIN edge: the supply ramps, EN rises in full gain, the deck reaches the edge with coarse steps and starts a -40 dBm tone 20 ns before it, and the post reads when the output envelope and the stack current (its mean over whole tone periods) settle within 5% of their final values. The loop bench instantiates noar_core with its coils, opens the bias loop between VG1D and VG1, and injects a voltage and then a current at the break. The model bench is a command (`python3 -m noar.model`) that runs the operating point, AC and noise of benches/model.sp on the extracted core and then on the Verilog-A model in each gain mode, with parameters that it derives at the corner from the operating points, the schematic blocks of M1, M2 and the gain step's switch and the extracted netlist, and prints the difference of the two S21 at 2.44 GHz in each mode. It runs no transient. The model_twotone bench, which no row reads, is the same command with `--two-tone`: it adds the deck's two tones on both views (-45 dBm each in full gain and -35 dBm in low gain), and `make records` runs it. The NOAR datasheet describes both.

The noise bench's source and load are noiseless (noisy=0) and the reduction adds 4kT0Rs with T0 = 290 K, so the figure is the standard one at every corner. A test checks that the kit's rppd makes the same noise in .noise as an ideal resistor of equal value.

## Planted faults

| Patch | What it does | Caught by |
|---|---|---|
| tests/faults/ls_decimal_slip.patch | writes LS as 0.29 nH in noar_lna | s11_band in signoff/noar.toml (-0.30 to -0.31 dB at every corner in the CI run at commit 601e25b) |
| tests/faults/coil_loss_q.patch | writes the coil's series loss as ωL·Q in place of ωL/Q in noar_coil | model_s21 in signoff/noar.toml, because the model keeps Q = 10 |
| tests/faults/c1_layout_slip.patch | draws C1 24.0 um by 2.4 um in the layout script | lvs in signoff/noar_core.toml. Its entry in signoff/noar.toml (s11_band) gives no figure and stands in signoff/pending with a 'tool:' reason: signoff simulates the project's own extracted netlist, which the ESD diodes need, only where it matches the schematic |
| tests/faults/gain_step_resistor_short.patch | draws the gain step's shunt 0.5 um long in place of 2.2 um, the shortest rppd the kit's PCell draws (a decade short cannot be drawn) | lvs in signoff/noar_core.toml (gain_step_resistor_short_lvs). Its two entries in signoff/noar.toml (gain_step and lowgain_iip3) give no figure for the same reason and stand in signoff/pending |
| tests/faults/gain_step_shunt_sized_short.patch | sizes the same shunt 0.5 um long in the schematic and in the layout alike, so LVS matches and the extracted netlist is simulated | gain_step in signoff/noar.toml: in the faults check of the CI run at commit 601e25b the step read 13.10, 12.12, 13.20 and 13.47 dB at tt, ss_hot, ss_cold and ff_cold, so it was caught at three corners |
| tests/faults/esd_diode_missing.patch | leaves diodevss_2kv out of the drawing | lvs in signoff/noar_core.toml, which reports the missing diode and RDAMP, whose VDD route runs through that diode's ring |
| tests/faults/wakeup_sense_narrow.patch | draws the start-up sense device 0.5 um wide in place of 5 um, in the schematic and the layout alike, so LVS matches and the extracted netlist is simulated. The start node is never released, and the kick keeps pulling pbias down | startup in signoff/noar.toml: in the faults check of the CI run at commit 601e25b the stack current settled at 1.96, 1.86 and 2.56 mA at tt, ss_cold and ff_cold, more than 20% from the design current, so no settling was read within the 8 us run. At ss_hot it settled at 1.48 mA in 1.35 us, inside the row |
