Records
=======

These tables are written by ``make records`` (noar/records.py and noar/cascade.py) from the model_twotone bench of signoff/noar.toml (the model bench with two tones on both views), run by ``signoff sim`` at the four corners and, at tt, at nine two-tone levels. Each run simulates the extracted core and the model in the same deck, in full gain (GAIN high, gain = 1 on the model) and in low gain (GAIN low, gain = 0), and the mode column names which. They are generated files, so they are remade, never edited. The present tables come from ``make records`` at commit 2b03c32 (the core with its ESD diodes, RDAMP, the pad, the stack at 1.37 mA at tt and the bias of the faster wake-up), run while other runs shared the machine; it took about 15 minutes, and every run wrote its record. rfmode.csv and rfmode_mismatch.csv come from ``make rfmode`` at commit 2b03c32, whose core is the same.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - band.csv
     - S21, S11 and NF of the transistors and the model from 2.3 to 2.6 GHz at each corner in both modes
   * - gain_noise.csv
     - the model's S21 and NF at 2.44 GHz at each corner in both modes, with the transistors' beside them
   * - cascade.csv
     - the model in front of a mixer of 10 dB NF and 0 dB gain on a 50 ohm input, in both modes
   * - iip3.csv
     - output power of one tone and of one third-order product, and IIP3, against input power per tone at tt, from -60 to -20 dBm in full gain and from -50 to -10 dBm in low gain
   * - iip3_corners.csv
     - both views' IIP3 and their difference at each corner in both modes, at the deck's own tones (-45 dBm each in full gain, -35 dBm in low gain)
   * - model_parameters.csv
     - the model card of each corner, as the model bench derived it (gain is set on the card for each mode and is not listed)
   * - rfmode.csv
     - written by ``make rfmode``, not by ``make records``: the sp and noise figures in both gain modes (the low-gain figures are named lowgain_*) at each corner with the kit's default MOS model (default), with M1 alone (m1_rf), M2 alone (m2_rf) and both (both_rf) in its RF mode, from a design run that judges nothing
   * - rfmode_mismatch.csv
     - written by ``make rfmode``: the worst in-band S21 over 20 mismatch samples at ss_cold with the default model and with both devices in the RF mode
   * - failures.txt
     - the runs that wrote no record, with the error each gave
