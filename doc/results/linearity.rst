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
     - 7.18 / 0.150
     - 8.16 / 0.162
     - 8.78 / 0.168
     - 8.99 / 0.170
     - 9.12 / 0.170
     - 9.20 / 0.171
     - 9.33 / 0.171
   * - ss_cold
     - 7.22 / 0.114
     - 7.77 / 0.121
     - 8.15 / 0.126
     - 8.24 / 0.127
     - 8.28 / 0.127
     - 8.32 / 0.127
     - 8.39 / 0.127
   * - ss_hot
     - 6.88 / 0.168
     - 7.57 / 0.179
     - 8.01 / 0.186
     - 8.13 / 0.187
     - 8.20 / 0.187
     - 8.24 / 0.187
     - 8.32 / 0.188
   * - ff_hot
     - 6.91 / 0.274
     - 8.35 / 0.291
     - 9.29 / 0.296
     - 9.68 / 0.296
     - 9.93 / 0.295
     - 10.11 / 0.295
     - 10.32 / 0.294
   * - ff_cold
     - 7.38 / 0.143
     - 8.72 / 0.151
     - 9.60 / 0.154
     - 9.93 / 0.154
     - 10.15 / 0.154
     - 10.30 / 0.153
     - 10.49 / 0.153

.. list-table:: INL (% FS) and held gain (mV/pe) at 1, 2, 5, 10, 20, 30, 40 and 50 pe, 50 ns setting (make sweep-linearity: model in Verilator, transistors from sim/linearity.sp with the band-pass stage extracted)
   :header-rows: 1

   * - Corner
     - Model INL
     - Transistors INL
     - Model gain
     - Transistors gain
   * - tt
     - 0.124
     - 0.132
     - 8.15
     - 8.11
   * - ss_cold
     - 0.106
     - 0.109
     - 7.76
     - 7.72
   * - ss_hot
     - 0.145
     - 0.149
     - 7.56
     - 7.51
   * - ff_hot
     - 0.206
     - 0.211
     - 8.34
     - 8.37
   * - ff_cold
     - 0.108
     - 0.120
     - 8.72
     - 8.72
