Crossings
=========

CI runs the four corners of the lock. The crossings of the specification's ranges that it does not run were run once by hand on the schematic, with the corners of benches/crossings.toml and the command in its first lines. Each whole-circuit bench exercises every block. Nothing stopped working, and every row with a bench is met at every crossing.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_hot_low
     - ss_hot_lowres
     - ss_cold_lowres
     - ff_cold_highres
   * - Process, VDD, temperature
     - ff, 1.08 V, 85 C
     - ss, 1.08 V, 85 C
     - ss, 1.08 V, -40 C
     - ff, 1.32 V, -40 C
   * - rppd and cap_cmim
     - low
     - low
     - low
     - high
   * - Stack current (mA)
     - 1.29
     - 1.16
     - 0.68
     - 0.73
   * - S21 in band, worst (dB)
     - 16.0
     - 15.8
     - 14.3
     - 14.0
   * - S11 in band, worst (dB)
     - -13.5
     - -13.9
     - -14.5
     - -14.6
   * - NF at 2.44 GHz (dB)
     - 3.51
     - 3.60
     - 3.07
     - 3.01
   * - Rollett K, lowest
     - 1.77
     - 1.95
     - 2.21
     - 1.90
   * - Transient gain (dB)
     - 16.4
     - 16.2
     - 14.8
     - 14.4
   * - Settling (us)
     - 1.00
     - 1.18
     - 1.27
     - 1.11
   * - Power (mW)
     - 1.50
     - 1.35
     - 0.80
     - 1.04
   * - Node X (V)
     - 0.30
     - 0.30
     - 0.29
     - 0.36
   * - Lowest headroom (mV)
     - 128 (M1)
     - 68 (VG2 feed)
     - 93 (VG2 feed)
     - 242 (M1)

The design currents of these corners in benches/design_current.csv are the stack currents that the sp bench's operating point gave at each crossing. The tightest case is the VG2 feed at ss_hot_lowres, where the low rppd raises the constant-gm current by 24% at 1.08 V and leaves the feed 68 mV above its saturation voltage.
