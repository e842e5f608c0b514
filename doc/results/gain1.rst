.. Written by scripts/results_tables.tcl from the sweep results in doc/results; do not edit.

.. list-table:: GAIN = 1, 50 ns setting, 2 to 100 pe in 1 pe steps (make sweep-linearity, model)
   :header-rows: 1

   * - Corner
     - Held gain (mV/pe)
     - INL (% FS)
   * - tt
     - 4.149
     - 0.160
   * - ss_cold
     - 3.944
     - 0.121
   * - ss_hot
     - 3.849
     - 0.184
   * - ff_hot
     - 4.273
     - 0.287
   * - ff_cold
     - 4.451
     - 0.148
