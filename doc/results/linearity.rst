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
     - 7.19 / 0.147
     - 8.17 / 0.158
     - 8.79 / 0.165
     - 9.00 / 0.166
     - 9.13 / 0.167
     - 9.21 / 0.167
     - 9.34 / 0.168
   * - ss_cold
     - 7.23 / 0.112
     - 7.77 / 0.119
     - 8.15 / 0.124
     - 8.24 / 0.124
     - 8.29 / 0.124
     - 8.32 / 0.124
     - 8.40 / 0.125
   * - ss_hot
     - 6.88 / 0.172
     - 7.58 / 0.182
     - 8.02 / 0.189
     - 8.14 / 0.190
     - 8.20 / 0.190
     - 8.25 / 0.190
     - 8.33 / 0.190
   * - ff_hot
     - 6.92 / 0.270
     - 8.36 / 0.286
     - 9.30 / 0.290
     - 9.69 / 0.290
     - 9.95 / 0.289
     - 10.12 / 0.289
     - 10.34 / 0.287
   * - ff_cold
     - 7.40 / 0.140
     - 8.74 / 0.147
     - 9.61 / 0.149
     - 9.94 / 0.149
     - 10.16 / 0.149
     - 10.31 / 0.149
     - 10.51 / 0.148

.. list-table:: INL (% FS) and held gain (mV/pe) at 1, 2, 5, 10, 20, 30, 40 and 50 pe, 50 ns setting (make sweep-linearity: model in Verilator, transistors from sim/linearity.sp with the band-pass stage extracted)
   :header-rows: 1

   * - Corner
     - Model INL
     - Transistors INL
     - Model gain
     - Transistors gain
   * - tt
     - 0.122
     - 0.130
     - 8.16
     - 8.12
   * - ss_cold
     - 0.105
     - 0.107
     - 7.77
     - 7.73
   * - ss_hot
     - 0.145
     - 0.150
     - 7.57
     - 7.52
   * - ff_hot
     - 0.203
     - 0.207
     - 8.35
     - 8.38
   * - ff_cold
     - 0.104
     - 0.117
     - 8.73
     - 8.73
