Crossings
=========

CI runs the four corners of the lock. The crossings of the specification's ranges that it does not run were run once on the extracted core of the 1.0 mA tune, with the corners of benches/crossings.toml: ``signoff sim benches/crossings.toml sp noise startup --corner ff_hot_low,ff_hot_high,ss_hot_lowres,ss_cold_lowres,ff_cold_highres --samples 0``. ff_hot_high (ff, 1.32 V, 85 C) is the crossing with the highest supply power and standby current. Every row with a bench in that run is met at every crossing. The stretch row for NF (3.5 dB, which the specification sets at tt only) is exceeded at ff_hot_low, ff_hot_high and ss_hot_lowres, as it is at ss_hot. The function and loop benches were not run again for this tune.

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
     - 1.12
     - 0.81
     - 0.83
   * - S21 in band, worst (dB)
     - 14.95
     - 15.62
     - 14.49
     - 14.41
     - 13.66
   * - S21 peak (dB) and its frequency (GHz)
     - 16.0 at 2.36
     - 16.7 at 2.37
     - 15.6 at 2.36
     - 15.7 at 2.36
     - 15.3 at 2.31
   * - S11 in band, worst (dB)
     - -12.4
     - -12.8
     - -12.5
     - -12.6
     - -13.3
   * - NF at 2.44 GHz (dB)
     - 3.71
     - 3.66
     - 3.83
     - 2.98
     - 3.03
   * - Rollett K, lowest
     - 1.56
     - 1.44
     - 1.70
     - 1.55
     - 1.22
   * - Settling (us)
     - 1.08
     - 1.11
     - 1.25
     - 1.30
     - 1.10
   * - Rises of the stack current
     - 1
     - 1
     - 1
     - 1
     - 1
   * - Supply power (mW)
     - 1.49
     - 1.89
     - 1.33
     - 0.97
     - 1.19
   * - Standby current, EN low (uA)
     - 0.55
     - 0.61
     - 0.03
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

The standby current is the supply current with EN low, averaged over the last 10% of the power-down phase of the startup bench. At the cold crossings it lies at the resolution of that transient (the figures read -0.003 and -0.008 uA), so only the bound is given. The design currents of the corners and crossings in benches/design_current.csv are written by ``make design-current`` from the operating point of the same extracted core. The device headroom figures of ``make design`` (schematic) were not run again for this tune. On the previous tune at 1.23 mA the tightest case was the VG2 feed at ss_hot_lowres, 37 mV above its saturation voltage (Design failures document), and VDD minus VG2 there is now 229 mV against 212 mV then.
