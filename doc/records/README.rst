Records
=======

These tables are written by ``make records`` (noar/records.py and noar/cascade.py) from the model bench of signoff/noar.toml, run by ``signoff sim`` at the four corners and, at tt, at nine two-tone levels. Each run simulates the extracted core and the model in the same deck. They are generated files, so they are remade, never edited.

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - band.csv
     - S21, S11 and NF of the transistors and the model from 2.3 to 2.6 GHz at each corner
   * - gain_noise.csv
     - the model's S21 and NF at 2.44 GHz at each corner, with the transistors' beside them
   * - cascade.csv
     - the model in front of a mixer of 10 dB NF and 0 dB gain on a 50 ohm input
   * - iip3.csv
     - output power of one tone and of one third-order product, and IIP3, against input power per tone from -60 to -20 dBm at tt
   * - model_parameters.csv
     - the model card of each corner, as the model bench derived it
   * - rfmode.csv
     - written by ``make rfmode``, not by ``make records``: the sp and noise figures at each corner with the kit's default MOS model and with M1 and M2 in its RF mode, and the worst S21 over 20 mismatch samples at ss_cold, from a design run that judges nothing
   * - failures.txt
     - the runs that wrote no record, with the error each gave
