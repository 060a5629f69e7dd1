Crossings
=========

CI runs the four corners of the lock. The crossings of the specification's ranges that it does not run were run on the extracted core of commit 2b03c32 (the stack at 1.37 mA at tt and the bias of the faster wake-up), with the corners of benches/crossings.toml: ``signoff sim benches/crossings.toml sp noise startup function loop lowgain lowgain_noise --corner ff_hot_low,ff_hot_high,ss_hot_lowres,ss_cold_lowres,ff_cold_highres --samples 0`` and, in a second call, the two-tone benches of both gain modes, ``twotone lowgain_twotone`` at the same crossings. The low-gain figures come from the lowgain, lowgain_noise and lowgain_twotone benches, the decks of sp, noise and twotone with GAIN low. Startup, function and loop have no gain mode and run in full gain. ff_hot_high (ff, 1.32 V, 85 C) is the crossing with the highest supply power and standby current.

Every row with a bench in these runs is met at every crossing, the low-gain intercept and its slope too, with one exception. The power row reads 2.55 mW at ff_hot_high against 2.4 mW. The NOAR specification sets that limit at 1.2 V and 27 C, typical corner, where the block draws 1.77 mW, so the figure judges no limit, and it is given here because the stack was raised to 1.37 mA at tt for the low-gain intercept at ss_cold. The lowest low-gain intercept, -1.33 dBm at ff_cold_highres, lies 1.67 dB inside its -3 dBm bound, and M1's share is +4.55 dBm or more at every crossing. The lowest gain step, 9.30 dB across the band at ss_hot_lowres, lies 0.30 dB inside its 9 dB bound. The full-gain IM3 slope at ff_hot_high, 3.35, lies outside 2.7 to 3.3, which the specification asks of the low-gain slope only. The GAIN-edge benches and the kit's RF-mode netlists were not run at the crossings.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ff_hot_high
     - ss_hot_lowres
     - ss_cold_lowres
     - ff_cold_highres
   * - Process, VDD, temperature
     - ff, 1.08 V, 85 C
     - ff, 1.32 V, 85 C
     - ss, 1.08 V, 85 C
     - ss, 1.08 V, -40 C
     - ff, 1.32 V, -40 C
   * - rppd and cap_cmim
     - low
     - low
     - low
     - low
     - high
   * - Stack current (mA)
     - 1.72
     - 1.79
     - 1.53
     - 1.12
     - 1.14
   * - S21 in band, worst (dB)
     - 14.96
     - 15.50
     - 14.55
     - 14.59
     - 14.31
   * - S21 peak (dB) and its frequency (GHz)
     - 16.0 at 2.34
     - 16.5 at 2.35
     - 15.6 at 2.34
     - 15.9 at 2.33
     - 15.8 at 2.30
   * - S11 in band, worst (dB)
     - -15.5
     - -16.4
     - -15.3
     - -16.6
     - -14.9
   * - NF at 2.44 GHz (dB)
     - 3.19
     - 3.15
     - 3.30
     - 2.51
     - 2.56
   * - Rollett K, lowest
     - 2.14
     - 2.06
     - 2.31
     - 2.22
     - 1.75
   * - Transient gain, -40 dBm tone (dB)
     - 15.2
     - 15.7
     - 14.8
     - 14.9
     - 14.6
   * - IIP3, tones of -45 dBm (dBm)
     - -6.54
     - -4.67
     - -7.26
     - -11.17
     - -8.45
   * - IM3 slope, -45 to -40 dBm
     - 3.11
     - 3.35
     - 3.08
     - 3.00
     - 3.12
   * - M1's share of IIP3, from the IM3 at L1A (dBm)
     - -8.48
     - -7.74
     - -9.23
     - -12.77
     - -11.60
   * - Bias loop phase margin (deg)
     - 66.7
     - 64.6
     - 69.2
     - 64.2
     - 58.0
   * - Bias loop gain margin (dB) and unity gain (MHz)
     - 46.6, 6.45
     - 46.1, 7.01
     - 46.7, 5.84
     - 45.7, 7.00
     - 47.0, 5.96
   * - Settling from the ramp start and from EN (us)
     - 0.97, 0.29
     - 1.01, 0.29
     - 1.14, 0.43
     - 1.21, 0.49
     - 1.44, 0.70
   * - Rises of the stack current
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Supply power (mW)
     - 2.00
     - 2.55
     - 1.79
     - 1.31
     - 1.62
   * - Standby current, EN low (uA)
     - 0.46
     - 0.51
     - 0.03
     - below 0.01
     - below 0.01
   * - Node X (V)
     - 0.30
     - 0.37
     - 0.29
     - 0.29
     - 0.36
   * - VDD minus VG2 (mV)
     - 304
     - 476
     - 204
     - 166
     - 445
   * - Low gain: step at 2.44 GHz (dB)
     - 9.79
     - 10.52
     - 9.64
     - 10.43
     - 11.56
   * - Low gain: step across the band, lowest and highest (dB)
     - 9.47, 10.02
     - 10.20, 10.74
     - 9.30, 9.88
     - 10.05, 10.74
     - 11.23, 11.81
   * - Low gain: S21 at 2.44 GHz (dB)
     - 5.65
     - 5.45
     - 5.40
     - 4.70
     - 3.29
   * - Low gain: S11 in band, worst (dB)
     - -14.1
     - -13.3
     - -14.6
     - -14.9
     - -13.7
   * - Low gain: Rollett K, lowest
     - 22.7
     - 25.9
     - 23.7
     - 28.6
     - 32.2
   * - Low gain: NF at 2.44 GHz (dB)
     - 7.28
     - 7.53
     - 7.41
     - 6.39
     - 7.21
   * - Low gain: IIP3, tones of -35 dBm (dBm)
     - 4.74
     - 2.79
     - 3.68
     - 1.99
     - -1.33
   * - Low gain: IM3 slope, -35 to -30 dBm
     - 2.82
     - 2.86
     - 2.85
     - 2.95
     - 2.95
   * - Low gain: M1's share of IIP3 (dBm)
     - 9.66
     - 8.53
     - 7.74
     - 4.55
     - 5.35

The standby current is the supply current with EN low, averaged over the last 10% of the power-down phase of the startup bench. At the cold crossings it lies at the resolution of that transient (the figures read -0.009 and -0.002 uA), so only the bound is given. The design currents of the corners and crossings in benches/design_current.csv were written again by ``make design-current`` from the operating point of the same extracted core.

Device figures of the schematic
-------------------------------

``make design`` was run on the schematic of commit 2b03c32 (``--schematic``, no row reads it). gm1 is 28.46 mS at tt and lies between 24.76 mS (ss_cold, -13.0%) and 31.52 mS (ff_cold, +10.8%) over the four corners and the four crossings it runs. At tt the stack current is 1.335 mA at 1.08 V and 1.403 mA at 1.32 V, -2.8% and +2.2% of its 1.373 mA at 1.2 V. The tightest headroom is the VG2 feed at ss_hot_lowres, 27 mV above its saturation voltage (50 mV at ss_hot, 45 mV at ss_cold_lowres), and M1's is 122 mV at ff_hot_low. The VG2 feed lost about 30 mV at each of these corners to the higher stack current, which raises VG2.

NF and S11 against C1 and LS were swept on the schematic of the protected revision (commit b14f7be) at tt, with the diodes and the pad (``make sweep``), and are recorded in doc/sweeps/c1_ls.csv and doc/sweeps/c1_ls.png. On the schematic the lowest NF of the grid is 3.66 dB at C1 0.5 pF and LS 3.5 nH with S11 of -14.9 dB; the schematic lacks the wiring and is a different amplifier from the extracted core that the rows judge.
