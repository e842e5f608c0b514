.. Written by scripts/results_tables.tcl from the sweep results in doc/results; do not edit.

.. list-table:: GAIN = 1, 50 ns setting, 2 to 100 pe in 1 pe steps (make sweep-linearity, model)
   :header-rows: 1

   * - Corner
     - Held gain (mV/pe)
     - INL (% FS)
   * - tt
     - 4.298
     - 0.059
   * - ss_cold
     - 4.139
     - 0.045
   * - ss_hot
     - 4.042
     - 0.094
   * - ff_hot
     - 4.324
     - 0.152
   * - ff_cold
     - 4.491
     - 0.026
