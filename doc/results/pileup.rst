.. Written by scripts/results_tables.tcl from the sweep results in doc/results; do not edit.

.. list-table:: Held-peak error of 10-pe events against an isolated one (make sweep-pileup, model, tt, 300 events a rate, seed 7)
   :header-rows: 1

   * - Setting (ns)
     - Rate (kHz)
     - Read
     - Mean error (%)
     - RMS error (%)
     - Worst error (%)
     - Within 1%
     - sh_out before the event (mV)
     - csa_out shift (mV)
   * - 50
     - 10
     - 297
     - -0.05
     - 1.85
     - 29.68
     - 282
     - -0.13
     - -0.9
   * - 50
     - 30
     - 293
     - 0.22
     - 6.75
     - 86.29
     - 247
     - -0.36
     - -2.9
   * - 50
     - 100
     - 281
     - 0.17
     - 13.26
     - 153.93
     - 142
     - -1.29
     - -12.1
   * - 50
     - 300
     - 247
     - -0.40
     - 19.94
     - 190.74
     - 20
     - -3.62
     - -38.1
   * - 50
     - 1000
     - 180
     - -2.00
     - 32.99
     - 185.23
     - 4
     - -10.16
     - -177.1
   * - 50
     - 2000
     - 123
     - -7.37
     - 54.53
     - 244.11
     - 0
     - -19.09
     - -387.2
   * - 50
     - 4000
     - 77
     - -92.32
     - 99.22
     - 133.14
     - 0
     - 1.27
     - -798.3
   * - 175
     - 10
     - 294
     - 0.29
     - 6.56
     - 85.51
     - 267
     - -0.33
     - -0.3
   * - 175
     - 30
     - 288
     - 0.32
     - 12.26
     - 140.53
     - 211
     - -1.19
     - -2.2
   * - 175
     - 100
     - 270
     - -0.95
     - 18.30
     - 188.42
     - 82
     - -4.23
     - -9.6
   * - 175
     - 300
     - 224
     - -2.63
     - 30.59
     - 179.11
     - 8
     - -11.74
     - -33.7
   * - 175
     - 1000
     - 138
     - -1.02
     - 64.99
     - 393.33
     - 2
     - -32.81
     - -171.2
   * - 175
     - 2000
     - 88
     - 5.22
     - 95.22
     - 417.74
     - 0
     - -34.22
     - -383.9
   * - 175
     - 4000
     - 52
     - -87.06
     - 103.21
     - 197.10
     - 0
     - 4.31
     - -793.1
