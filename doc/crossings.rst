Crossings
=========

CI runs the four corners of the lock. The crossings of the specification's ranges that it does not run were run once on the extracted core of the protected revision (the kit's ESD diodes drawn, RDAMP across Ld and 80 fF of pad at RFIN, commit b14f7be), with the corners of benches/crossings.toml: ``signoff sim benches/crossings.toml sp noise startup function loop lowgain lowgain_noise --corner ff_hot_low,ff_hot_high,ss_hot_lowres,ss_cold_lowres,ff_cold_highres --samples 0 --out build/crossings``. The low-gain figures come from the lowgain and lowgain_noise benches, the decks of sp and noise with GAIN low; startup, function and loop have no gain mode and run in full gain. ff_hot_high (ff, 1.32 V, 85 C) is the crossing with the highest supply power and standby current. Every row with a bench in that run is met at every crossing, the low-gain rows too. The stretch row for NF (3.5 dB, which the specification sets at tt only) is exceeded at ff_hot_low, ff_hot_high and ss_hot_lowres, as it is at ss_hot. The lowest gain step, 9.49 dB across the band at ss_hot_lowres, lies 0.49 dB inside its 9 dB bound. The two-tone and GAIN-edge benches were not run at the crossings, and neither were the kit's RF-mode netlists.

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
     - 1.26
     - 1.31
     - 1.13
     - 0.81
     - 0.83
   * - S21 in band, worst (dB)
     - 13.50
     - 14.10
     - 13.03
     - 12.90
     - 12.54
   * - S21 peak (dB) and its frequency (GHz)
     - 14.4 at 2.36
     - 15.0 at 2.36
     - 14.0 at 2.35
     - 14.0 at 2.35
     - 13.9 at 2.32
   * - S11 in band, worst (dB)
     - -14.3
     - -15.1
     - -14.0
     - -14.5
     - -13.3
   * - NF at 2.44 GHz (dB)
     - 3.68
     - 3.62
     - 3.80
     - 2.95
     - 3.01
   * - Rollett K, lowest
     - 2.32
     - 2.21
     - 2.51
     - 2.42
     - 1.92
   * - Transient gain, -40 dBm tone (dB)
     - 13.7
     - 14.3
     - 13.3
     - 13.2
     - 12.8
   * - Bias loop phase margin (deg)
     - 113.5
     - 112.9
     - 113.3
     - 113.7
     - 115.5
   * - Bias loop gain margin (dB) and unity gain (MHz)
     - 29.3, 12.1
     - 28.9, 13.3
     - 29.3, 10.4
     - 26.6, 12.9
     - 26.2, 12.1
   * - Settling (us)
     - 1.15
     - 0.99
     - 1.27
     - 1.34
     - 1.66
   * - Rises of the stack current
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Supply power (mW)
     - 1.49
     - 1.90
     - 1.33
     - 0.97
     - 1.19
   * - Standby current, EN low (uA)
     - 0.56
     - 0.62
     - 0.02
     - below 0.01
     - below 0.01
   * - Node X (V)
     - 0.30
     - 0.37
     - 0.30
     - 0.29
     - 0.36
   * - VDD minus VG2 (mV)
     - 330
     - 502
     - 229
     - 185
     - 466
   * - Low gain: step at 2.44 GHz (dB)
     - 9.99
     - 10.68
     - 9.83
     - 10.63
     - 11.64
   * - Low gain: step across the band, lowest and highest (dB)
     - 9.67, 10.20
     - 10.37, 10.88
     - 9.49, 10.06
     - 10.25, 10.91
     - 11.32, 11.87
   * - Low gain: S21 at 2.44 GHz (dB)
     - 3.97
     - 3.88
     - 3.68
     - 2.80
     - 1.44
   * - Low gain: S11 in band, worst (dB)
     - -18.5
     - -17.6
     - -18.8
     - -19.3
     - -16.3
   * - Low gain: Rollett K, lowest
     - 26.4
     - 29.6
     - 27.4
     - 32.8
     - 32.2
   * - Low gain: NF at 2.44 GHz (dB)
     - 8.11
     - 8.33
     - 8.28
     - 7.30
     - 8.10

The standby current is the supply current with EN low, averaged over the last 10% of the power-down phase of the startup bench. At the cold crossings it lies at the resolution of that transient (the figures read -0.008 and -0.004 uA), so only the bound is given. The design currents of the corners and crossings in benches/design_current.csv were written again by ``make design-current`` from the operating point of the same extracted core.

Device figures of the schematic
-------------------------------

``make design`` was run again on the schematic of the protected revision (``--schematic``, no row reads it). gm1 is 22.06 mS at tt and lies between 19.23 mS (ss_cold, -12.8%) and 24.53 mS (ff_cold, +11.2%) over the four corners and the four crossings it runs, within 13% of tt. At tt the stack current is 0.975 mA at 1.08 V and 1.021 mA at 1.32 V, -2.5% and +2.1% of its 1.0005 mA at 1.2 V. The tightest headroom is the VG2 feed at ss_hot_lowres, 59 mV above its saturation voltage (80 mV at ss_hot, 71 mV at ss_cold_lowres), and M1's is 133 mV at ff_hot_low.

NF and S11 against C1 and LS were swept again on that schematic at tt, with the diodes and the pad (``make sweep``), and are recorded in doc/sweeps/c1_ls.csv and doc/sweeps/c1_ls.png. On the schematic the lowest NF of the grid is 3.66 dB at C1 0.5 pF and LS 3.5 nH with S11 of -14.9 dB; the schematic lacks the wiring and is a different amplifier from the extracted core that the rows judge.
