Crossings
=========

CI runs the four corners of the lock. The crossings of the specification's ranges that it does not run were run once on the extracted core of the final tune with the gain step drawn, with the corners of benches/crossings.toml: ``signoff sim benches/crossings.toml sp noise startup function loop lowgain lowgain_noise --corner ff_hot_low,ff_hot_high,ss_hot_lowres,ss_cold_lowres,ff_cold_highres --samples 0 --out build/crossings``. The low-gain figures come from the lowgain and lowgain_noise benches, the decks of sp and noise with GAIN low; startup, function and loop have no gain mode and run in full gain. ff_hot_high (ff, 1.32 V, 85 C) is the crossing with the highest supply power and standby current. Every row with a bench in that run is met at every crossing, the low-gain rows too. The stretch row for NF (3.5 dB, which the specification sets at tt only) is exceeded at ff_hot_low, ff_hot_high and ss_hot_lowres, as it is at ss_hot. The lowest gain step, 9.71 dB at ss_hot_lowres, lies 0.71 dB inside its 9 dB bound. The two-tone and GAIN-edge benches were not run at the crossings.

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
     - 14.86
     - 15.50
     - 14.42
     - 14.37
     - 13.50
   * - S21 peak (dB) and its frequency (GHz)
     - 15.8 at 2.37
     - 16.5 at 2.37
     - 15.5 at 2.37
     - 15.6 at 2.36
     - 15.0 at 2.32
   * - S11 in band, worst (dB)
     - -12.8
     - -13.2
     - -12.9
     - -13.0
     - -13.7
   * - NF at 2.44 GHz (dB)
     - 3.68
     - 3.63
     - 3.80
     - 2.95
     - 3.01
   * - Rollett K, lowest
     - 1.56
     - 1.45
     - 1.69
     - 1.52
     - 1.21
   * - Transient gain, -40 dBm tone (dB)
     - 15.18
     - 15.83
     - 14.75
     - 14.80
     - 13.87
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
     - 9.87
     - 10.55
     - 9.71
     - 10.50
     - 11.07
   * - Low gain: S21 at 2.44 GHz (dB)
     - 5.55
     - 5.51
     - 5.27
     - 4.53
     - 3.03
   * - Low gain: S11 in band, worst (dB)
     - -20.5
     - -19.3
     - -21.0
     - -21.4
     - -17.1
   * - Low gain: Rollett K, lowest
     - 18.2
     - 20.0
     - 18.8
     - 21.4
     - 23.6
   * - Low gain: NF at 2.44 GHz (dB)
     - 7.77
     - 7.97
     - 7.93
     - 6.94
     - 7.65

The standby current is the supply current with EN low, averaged over the last 10% of the power-down phase of the startup bench. At the cold crossings it lies at the resolution of that transient (the figures read -0.008 and -0.004 uA), so only the bound is given. The design currents of the corners and crossings in benches/design_current.csv were written again by ``make design-current`` from the operating point of the same extracted core.

Device figures of the schematic
-------------------------------

``make design`` was run again on the final schematic (``--schematic``, no row reads it). gm1 is 22.06 mS at tt and lies between 19.23 mS (ss_cold, -12.8%) and 24.53 mS (ff_cold, +11.2%) over the four corners and the four crossings it runs, within 13% of tt. At tt the stack current is 0.975 mA at 1.08 V and 1.021 mA at 1.32 V, -2.5% and +2.1% of its 1.0005 mA at 1.2 V. The tightest headroom is the VG2 feed at ss_hot_lowres, 59 mV above its saturation voltage (80 mV at ss_hot, 71 mV at ss_cold_lowres), and M1's is 133 mV at ff_hot_low.

NF and S11 against C1 and LS were swept again on the final schematic at tt (``make sweep``) and are recorded in doc/sweeps/c1_ls.csv and doc/sweeps/c1_ls.png. On the schematic the lowest NF of the grid is 3.75 dB at C1 0.5 pF and LS 3.5 nH with S11 of -12.5 dB; the schematic lacks the wiring and is a different amplifier from the extracted core that the rows judge.
