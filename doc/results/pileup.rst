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
     - Holder shift (mV)
   * - 50
     - 10
     - 297
     - 0.12
     - 1.83
     - 31.29
     - 295 (99.3%)
     - -0.00
     - -0.8
     - 0.05
   * - 50
     - 30
     - 293
     - 0.66
     - 6.73
     - 88.20
     - 288 (98.3%)
     - -0.00
     - -2.8
     - 0.15
   * - 50
     - 100
     - 281
     - 1.79
     - 13.45
     - 153.48
     - 270 (96.1%)
     - 0.01
     - -13.2
     - 0.43
   * - 50
     - 300
     - 247
     - 4.39
     - 20.28
     - 196.62
     - 221 (89.5%)
     - 0.18
     - -49.8
     - 0.67
   * - 50
     - 1000
     - 180
     - 13.94
     - 35.13
     - 203.40
     - 124 (68.9%)
     - 2.75
     - -193.7
     - 0.89
   * - 50
     - 2000
     - 123
     - 22.08
     - 55.32
     - 244.48
     - 44 (35.8%)
     - 6.85
     - -394.6
     - 1.30
   * - 50
     - 4000
     - 77
     - -60.53
     - 68.68
     - 130.97
     - 0 (0.0%)
     - 28.95
     - -801.1
     - -4.86
   * - 175
     - 10
     - 294
     - 0.65
     - 6.79
     - 88.69
     - 291 (99.0%)
     - -0.00
     - -0.2
     - 0.14
   * - 175
     - 30
     - 288
     - 1.60
     - 12.74
     - 145.38
     - 282 (97.9%)
     - -0.02
     - -2.2
     - 0.40
   * - 175
     - 100
     - 270
     - 3.85
     - 19.00
     - 197.27
     - 253 (93.7%)
     - -0.01
     - -10.7
     - 1.15
   * - 175
     - 300
     - 224
     - 11.33
     - 32.85
     - 200.94
     - 166 (74.1%)
     - 1.15
     - -45.2
     - 1.57
   * - 175
     - 1000
     - 138
     - 47.98
     - 80.21
     - 436.42
     - 37 (26.8%)
     - 12.22
     - -188.2
     - 1.16
   * - 175
     - 2000
     - 88
     - 94.70
     - 128.98
     - 467.84
     - 3 (3.4%)
     - 52.97
     - -391.4
     - 0.63
   * - 175
     - 4000
     - 52
     - 27.20
     - 49.41
     - 223.62
     - 0 (0.0%)
     - 110.04
     - -795.6
     - -4.81

.. list-table:: Held-peak error of 10-pe events against an isolated one (make sweep-pileup, model, ss_hot, 300 events a rate, seed 7)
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
     - Holder shift (mV)
   * - 50
     - 10
     - 297
     - 0.18
     - 2.72
     - 45.69
     - 295 (99.3%)
     - -0.00
     - -0.9
     - 0.07
   * - 50
     - 30
     - 293
     - 0.78
     - 7.62
     - 92.58
     - 288 (98.3%)
     - -0.01
     - -3.1
     - 0.19
   * - 50
     - 100
     - 281
     - 1.89
     - 14.64
     - 169.02
     - 257 (91.5%)
     - -0.03
     - -15.8
     - 0.48
   * - 50
     - 300
     - 247
     - 5.18
     - 22.12
     - 199.09
     - 218 (88.3%)
     - 0.28
     - -62.6
     - 0.49
   * - 50
     - 1000
     - 180
     - 16.89
     - 39.76
     - 206.30
     - 103 (57.2%)
     - 3.39
     - -228.6
     - 0.62
   * - 50
     - 2000
     - 123
     - 40.15
     - 71.20
     - 385.13
     - 23 (18.7%)
     - 6.74
     - -460.7
     - 1.02
   * - 50
     - 4000
     - 77
     - 13.40
     - 59.26
     - 174.34
     - 0 (0.0%)
     - 44.35
     - -919.0
     - -0.36
   * - 175
     - 10
     - 294
     - 0.85
     - 7.97
     - 93.81
     - 290 (98.6%)
     - -0.01
     - -0.3
     - 0.19
   * - 175
     - 30
     - 288
     - 1.82
     - 14.23
     - 167.16
     - 280 (97.2%)
     - -0.03
     - -2.6
     - 0.54
   * - 175
     - 100
     - 270
     - 4.57
     - 21.30
     - 199.63
     - 229 (84.8%)
     - 0.18
     - -13.4
     - 1.27
   * - 175
     - 300
     - 224
     - 14.53
     - 37.90
     - 215.14
     - 135 (60.3%)
     - 2.34
     - -58.2
     - 1.03
   * - 175
     - 1000
     - 138
     - 63.08
     - 97.32
     - 493.51
     - 12 (8.7%)
     - 19.70
     - -224.1
     - 0.40
   * - 175
     - 2000
     - 88
     - 140.32
     - 179.30
     - 574.82
     - 2 (2.3%)
     - 67.89
     - -457.3
     - -0.32
   * - 175
     - 4000
     - 52
     - 184.99
     - 199.96
     - 455.65
     - 0 (0.0%)
     - 178.86
     - -914.1
     - -3.50
