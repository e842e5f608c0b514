.. Written by scripts/results_tables.tcl from the sweep results in doc/results; do not edit.

.. list-table:: GAIN = 1, 50 ns setting, 2 to 100 pe in 1 pe steps (make sweep-linearity, model)
   :header-rows: 1

   * - Corner
     - Held gain (mV/pe)
     - INL (% FS)
   * - tt
     - 4.059
     - 0.000
   * - ss_cold
     - 3.886
     - 0.000
   * - ss_hot
     - 3.772
     - 0.000
   * - ff_hot
     - 4.088
     - 0.000
   * - ff_cold
     - 4.315
     - 0.000
