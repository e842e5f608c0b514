.. Written by scripts/results_tables.tcl from the sweep results in doc/results; do not edit.

.. list-table:: GAIN = 1, 50 ns setting, 2 to 100 pe in 1 pe steps (make sweep-linearity, model)
   :header-rows: 1

   * - Corner
     - Held gain (mV/pe)
     - INL (% FS)
   * - tt
     - 4.073
     - 0.066
   * - ss_cold
     - 3.894
     - 0.045
   * - ss_hot
     - 3.794
     - 0.119
   * - ff_hot
     - 4.139
     - 0.165
   * - ff_cold
     - 4.332
     - 0.029
