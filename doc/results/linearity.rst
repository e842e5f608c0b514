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
     - 8.04 / 0.059
     - 8.60 / 0.059
     - 9.03 / 0.059
     - 9.13 / 0.058
     - 9.20 / 0.058
     - 9.24 / 0.058
     - 9.35 / 0.057
   * - ss_cold
     - 8.22 / 0.045
     - 8.28 / 0.045
     - 8.44 / 0.046
     - 8.41 / 0.046
     - 8.39 / 0.045
     - 8.38 / 0.045
     - 8.43 / 0.045
   * - ss_hot
     - 7.89 / 0.093
     - 8.10 / 0.094
     - 8.32 / 0.095
     - 8.31 / 0.095
     - 8.31 / 0.095
     - 8.31 / 0.094
     - 8.36 / 0.095
   * - ff_hot
     - 7.52 / 0.157
     - 8.62 / 0.153
     - 9.42 / 0.145
     - 9.73 / 0.141
     - 9.94 / 0.138
     - 10.09 / 0.135
     - 10.29 / 0.132
   * - ff_cold
     - 7.97 / 0.033
     - 8.96 / 0.026
     - 9.70 / 0.037
     - 9.96 / 0.043
     - 10.14 / 0.048
     - 10.27 / 0.051
     - 10.46 / 0.056

.. list-table:: INL (% FS) and held gain (mV/pe) at 1, 2, 5, 10, 20, 30, 40 and 50 pe, 50 ns setting (make sweep-linearity: model in Verilator, transistors from sim/linearity.sp with the band-pass stage extracted)
   :header-rows: 1

   * - Corner
     - Model INL
     - Transistors INL
     - Model gain
     - Transistors gain
   * - tt
     - 0.041
     - 0.057
     - 8.59
     - 8.55
   * - ss_cold
     - 0.039
     - 0.049
     - 8.28
     - 8.25
   * - ss_hot
     - 0.071
     - 0.082
     - 8.09
     - 8.05
   * - ff_hot
     - 0.101
     - 0.108
     - 8.61
     - 8.66
   * - ff_cold
     - 0.017
     - 0.029
     - 8.96
     - 8.97
