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
     - 6.99 / 0.064
     - 8.03 / 0.066
     - 8.69 / 0.066
     - 8.92 / 0.066
     - 9.06 / 0.065
     - 9.15 / 0.065
     - 9.29 / 0.065
   * - ss_cold
     - 7.10 / 0.042
     - 7.70 / 0.045
     - 8.11 / 0.046
     - 8.21 / 0.047
     - 8.26 / 0.047
     - 8.30 / 0.047
     - 8.37 / 0.048
   * - ss_hot
     - 6.75 / 0.113
     - 7.49 / 0.118
     - 7.96 / 0.121
     - 8.09 / 0.122
     - 8.16 / 0.122
     - 8.20 / 0.122
     - 8.29 / 0.123
   * - ff_hot
     - 6.62 / 0.167
     - 8.12 / 0.166
     - 9.10 / 0.158
     - 9.52 / 0.152
     - 9.80 / 0.148
     - 10.00 / 0.144
     - 10.22 / 0.140
   * - ff_cold
     - 7.11 / 0.037
     - 8.52 / 0.026
     - 9.44 / 0.048
     - 9.80 / 0.058
     - 10.04 / 0.065
     - 10.21 / 0.070
     - 10.41 / 0.076

.. list-table:: INL (% FS) and held gain (mV/pe) at 1, 2, 5, 10, 20, 30, 40 and 50 pe, 50 ns setting (make sweep-linearity: model in Verilator, transistors from sim/linearity.sp with the band-pass stage extracted)
   :header-rows: 1

   * - Corner
     - Model INL
     - Transistors INL
     - Model gain
     - Transistors gain
   * - tt
     - 0.046
     - 0.062
     - 8.03
     - 8.00
   * - ss_cold
     - 0.037
     - 0.052
     - 7.70
     - 7.67
   * - ss_hot
     - 0.085
     - 0.098
     - 7.49
     - 7.44
   * - ff_hot
     - 0.111
     - 0.118
     - 8.11
     - 8.15
   * - ff_cold
     - 0.018
     - 0.032
     - 8.52
     - 8.53
