.. Written by scripts/results_tables.tcl from the sweep results in doc/results; do not edit.

.. list-table:: GAIN = 1, 50 ns setting, 2 to 100 pe in 1 pe steps (make sweep-linearity, model)
   :header-rows: 1

   * - Corner
     - Held gain (mV/pe)
     - INL (% FS)
   * - tt
     - 4.147
     - 0.164
   * - ss_cold
     - 3.942
     - 0.123
   * - ss_hot
     - 3.846
     - 0.181
   * - ff_hot
     - 4.269
     - 0.293
   * - ff_cold
     - 4.448
     - 0.153
