.. Written by scripts/results_tables.tcl from the sweep results in doc/results; do not edit.

.. list-table:: Held gain (mV/pe) and INL (% FS) from 1 to 50 pe in 0.5 pe steps (make sweep-linearity, model)
   :header-rows: 1

   * - Corner
     - 25 ns
     - 50 ns
     - 75 ns
     - 100 ns
     - 125 ns
     - 150 ns
     - 175 ns
   * - tt
     - 6.97 / 0.000
     - 8.01 / 0.000
     - 8.66 / 0.000
     - 8.89 / 0.000
     - 9.03 / 0.000
     - 9.12 / 0.000
     - 9.25 / 0.000
   * - ss_cold
     - 7.09 / 0.000
     - 7.69 / 0.000
     - 8.09 / 0.000
     - 8.19 / 0.000
     - 8.24 / 0.000
     - 8.28 / 0.000
     - 8.35 / 0.000
   * - ss_hot
     - 6.72 / 0.000
     - 7.45 / 0.000
     - 7.91 / 0.000
     - 8.04 / 0.000
     - 8.11 / 0.000
     - 8.15 / 0.000
     - 8.23 / 0.000
   * - ff_hot
     - 6.54 / 0.000
     - 8.02 / 0.000
     - 8.98 / 0.000
     - 9.40 / 0.000
     - 9.68 / 0.000
     - 9.87 / 0.000
     - 10.09 / 0.000
   * - ff_cold
     - 7.08 / 0.000
     - 8.49 / 0.000
     - 9.40 / 0.000
     - 9.76 / 0.000
     - 10.01 / 0.000
     - 10.17 / 0.000
     - 10.38 / 0.000
