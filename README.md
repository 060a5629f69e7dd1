# NOAR

NOAR is a 2.4 GHz low-noise amplifier hard block for a wireless sensor-node receiver, in IHP SG13G2 with sg13_lv MOS, for a 1.08 to 1.32 V supply and -40 to 85 C. A common-gate stage M1 takes the 50 ohm input at its source, and a common-source stage M2 sits above it in the same DC current, so both stages share about 0.95 mA. The interstage coil L1 carries that current from node X down to M1's drain, and C3 bypasses X. A shunt capacitor C1 beside the input coil LS sets, with LS, the source susceptance seen by M1, so that noise match and power match meet at low current with an on-chip size of LS. A constant-gm generator with a replica stack makes both gate voltages, and EN turns the whole block off.

The technique follows Baimei Liu and Chunhua Wang, "Low-Power LNA Drops Noise At 2.4 GHz", Electronic Design, February 2010.

## Block diagram

```
                 VDD
                  |
                  Ld (coil)
                  |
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

  EN -- power-down -- bias (constant gm, start-up, replica stack) -- VG1, VG2
```

The coils are lumped models with Q = 10 at 2.4 GHz and stay outside the core. Everything else is the core (noar_core), which has the pins below plus L1A, L1B (node X) and LD for the coils.

| Pin | Direction | Description |
|---|---|---|
| RFIN | input | 50 ohm RF input, DC at ground through LS |
| RFOUT | output | 50 ohm RF output, DC blocked by C2 |
| EN | input | CMOS enable, high is on |
| VDD | supply | 1.08 to 1.32 V |
| VSS | ground | substrate and RF ground |

## Results

Every figure below is from the schematic (no layout is drawn yet), from one run of `signoff run signoff/noar.toml` on this project's netlists, and is repeated by `make test`. Corners are those of the NOAR specification's lock: tt (1.20 V, 27 C), ss_hot (ss, 1.08 V, 85 C, high rppd and cap_cmim), ss_cold (ss, 1.08 V, -40 C, high) and ff_cold (ff, 1.32 V, -40 C, low).

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| S21 in band, worst (dB) | at least 10 | 15.0 | 14.1 | 12.5 | 15.8 |
| S11 in band, worst (dB) | at most -8 | -14.6 | -13.4 | -14.2 | -14.9 |
| NF at 2.44 GHz (dB) | at most 5.0 (stretch 3.5 at tt) | 3.35 | 3.86 | 3.32 | 2.80 |
| Rollett K, 0.1 to 10 GHz, lowest | above 1 | 1.86 | 2.03 | 2.47 | 1.77 |
| Magnitude of delta, highest | below 1 | 0.86 | 0.87 | 0.87 | 0.86 |
| Settling after the supply ramp (us) | at most 2 | 1.12 | 1.36 | 1.49 | 1.06 |
| Transient gain, -40 dBm tone (dB) | at least 10 | 15.5 | 14.5 | 13.0 | 16.3 |
| Supply power (mW) | at most 2.4 at tt | 1.22 | | | |
| IIP3 (dBm), IM3 slope 3.26 | stretch, at least -15 | -9.6 | | | |
| Stack current (mA) | | 0.95 | 0.93 | 0.55 | 0.91 |
| Node X (V) | 0.30 within 80 mV | 0.33 | 0.30 | 0.29 | 0.36 |

Over 20 fixed-seed mismatch samples the worst figures are S21 11.7 dB (ss_cold), S11 -13.3 dB (ss_cold), NF 3.99 dB (ss_hot) and power 1.36 mW (tt). The stack current spreads by about 10% (one sigma) over mismatch at tt. A breakdown run during the bias design, with one group mismatched at a time, gave 4.2% from M1 and M2, 5.1% from their replicas and 4.1% from the constant-gm core and its mirrors, where the kit's per-device length offset of 2 nm weighs most on the 0.13 um devices.

Against the budgets at tt the schematic misses three: NF is 3.35 dB against 3.0 dB, power 1.22 mW against 1.14 mW, and settling 1.1 us against 0.5 us. The causes are given in the Design failures document. Every limit of the NOAR specification that has a bench is met at every corner. The figures still open are listed in signoff/pending.

NF and S11 against C1 and LS are recorded in doc/sweeps (`make sweep`, schematic at tt). The crossings that CI does not run (fast and hot at 1.08 V, slow with low rppd at both temperatures, fast and cold with high rppd) were run once on the schematic, and every row with a bench is met there. The Crossings document holds the figures.

## Use

The flow needs ngspice-45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with venv, and the sign-off command `signoff`, which is part of the machine and not of this project. Python packages are installed into `.venv` from requirements.txt by the first make.

| Command | What it does |
|---|---|
| `make tt` | runs the sp, noise, startup, function and twotone benches at tt and prints their figures |
| `make test` | runs `signoff run signoff/noar.toml` whole, prints signoff/pending, and runs the measurement tests under pytest |

`make test` is what CI runs (.ci/run). Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every item that failed is on signoff/pending. In a clean clone .ci/run took 66 s of wall time on 8 cores, of which the spec check took 43 s.

## Layout of the project

| Folder | Contents |
|---|---|
| circuits | one hand-written SPICE subcircuit a block: noar_input_stage, noar_gain_stage, noar_output_match, noar_bias, noar_powerdown, noar_coil, and the levels noar_core and noar_lna |
| benches | plain ngspice decks (sp, noise, startup, function, twotone, sweep_c1_ls) and the design current of each corner |
| noar | measurement code that reduces ngspice's raw files to figures, run as each bench's post script |
| signoff | the configuration, the copy of the locked limits, and the pending list |
| tests | measurement tests, their inputs in tests/cases, and planted faults in tests/faults |
| doc | design review, design failures, crossings and recorded sweeps |

## Benches

Each deck loads noar_lna through a 50 ohm source and load, feeds the supply from `{vdd}` through 1 ohm and EN through 1 kohm, and saves only the nodes it needs. The startup bench ramps the supply in 1 us with EN high, takes EN low at 3 us and high again at 5 us. Settling is timed in both enabled phases against the corner's design current (benches/design_current.csv, within 20%), and power is averaged only while enabled and settled. The function bench ramps the supply, raises EN at 1 us, and applies a -40 dBm tone at 3 us. The twotone bench starts from the operating point with tones of -45 and then -40 dBm each, settles for 20 ns and reads a 100 ns window.

The noise bench's source and load are noiseless (noisy=0) and the reduction adds 4kT0Rs with T0 = 290 K, so the figure is the standard one at every corner. A test checks that the kit's rppd makes the same noise in .noise as an ideal resistor of equal value.

## Planted fault

tests/faults/c1_plate_slip.patch draws C1 ten times too large, and the s11_band row must fail on it at the sp bench.
