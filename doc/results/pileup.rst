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
     - 0.11
     - 1.83
     - 31.20
     - 295 (99.3%)
     - -0.01
     - -0.8
     - 0.04
   * - 50
     - 30
     - 293
     - 0.64
     - 6.72
     - 88.02
     - 288 (98.3%)
     - -0.02
     - -2.8
     - 0.13
   * - 50
     - 100
     - 281
     - 1.71
     - 13.42
     - 153.30
     - 270 (96.1%)
     - -0.06
     - -12.3
     - 0.42
   * - 50
     - 300
     - 247
     - 4.15
     - 20.25
     - 196.58
     - 218 (88.3%)
     - -0.03
     - -41.8
     - 0.93
   * - 50
     - 1000
     - 180
     - 13.16
     - 34.83
     - 202.63
     - 68 (37.8%)
     - 2.09
     - -188.7
     - 0.56
   * - 50
     - 2000
     - 123
     - 20.78
     - 54.92
     - 242.74
     - 6 (4.9%)
     - 5.32
     - -392.2
     - 0.12
   * - 50
     - 4000
     - 77
     - -60.52
     - 68.67
     - 130.97
     - 0 (0.0%)
     - 28.95
     - -799.9
     - -4.86
   * - 175
     - 10
     - 294
     - 0.64
     - 6.78
     - 88.47
     - 291 (99.0%)
     - -0.02
     - -0.2
     - 0.12
   * - 175
     - 30
     - 288
     - 1.54
     - 12.71
     - 145.18
     - 282 (97.9%)
     - -0.07
     - -2.1
     - 0.36
   * - 175
     - 100
     - 270
     - 3.64
     - 18.97
     - 196.90
     - 245 (90.7%)
     - -0.20
     - -9.8
     - 1.14
   * - 175
     - 300
     - 224
     - 10.69
     - 32.67
     - 201.12
     - 102 (45.5%)
     - 0.55
     - -37.3
     - 2.44
   * - 175
     - 1000
     - 138
     - 45.95
     - 79.00
     - 434.10
     - 2 (1.4%)
     - 10.35
     - -183.1
     - 0.52
   * - 175
     - 2000
     - 88
     - 91.96
     - 127.51
     - 470.75
     - 0 (0.0%)
     - 49.79
     - -389.0
     - -1.56
   * - 175
     - 4000
     - 52
     - 27.19
     - 49.40
     - 223.60
     - 0 (0.0%)
     - 110.05
     - -794.4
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
     - 0.17
     - 2.71
     - 45.57
     - 295 (99.3%)
     - -0.01
     - -0.8
     - 0.06
   * - 50
     - 30
     - 293
     - 0.75
     - 7.61
     - 92.38
     - 288 (98.3%)
     - -0.04
     - -3.0
     - 0.17
   * - 50
     - 100
     - 281
     - 1.44
     - 14.66
     - 168.88
     - 236 (84.0%)
     - -0.13
     - -13.5
     - 0.50
   * - 50
     - 300
     - 247
     - 4.35
     - 22.18
     - 198.64
     - 194 (78.5%)
     - -0.03
     - -52.9
     - 0.73
   * - 50
     - 1000
     - 180
     - 15.69
     - 39.23
     - 204.98
     - 10 (5.6%)
     - 2.43
     - -225.1
     - -0.07
   * - 50
     - 2000
     - 123
     - 37.95
     - 69.91
     - 382.61
     - 4 (3.3%)
     - 5.00
     - -459.0
     - -0.51
   * - 50
     - 4000
     - 77
     - 10.55
     - 58.73
     - 167.85
     - 1 (1.3%)
     - 42.02
     - -918.2
     - -2.54
   * - 175
     - 10
     - 294
     - 0.81
     - 7.96
     - 93.51
     - 290 (98.6%)
     - -0.04
     - -0.3
     - 0.17
   * - 175
     - 30
     - 288
     - 1.71
     - 14.19
     - 166.83
     - 277 (96.2%)
     - -0.13
     - -2.4
     - 0.49
   * - 175
     - 100
     - 270
     - 3.80
     - 21.15
     - 199.27
     - 171 (63.3%)
     - -0.12
     - -11.1
     - 1.38
   * - 175
     - 300
     - 224
     - 12.80
     - 37.44
     - 214.02
     - 16 (7.1%)
     - 1.37
     - -48.5
     - 1.85
   * - 175
     - 1000
     - 138
     - 59.63
     - 95.04
     - 489.37
     - 4 (2.9%)
     - 16.86
     - -220.5
     - -1.29
   * - 175
     - 2000
     - 88
     - 135.54
     - 175.62
     - 568.10
     - 2 (2.3%)
     - 63.92
     - -455.6
     - -3.23
   * - 175
     - 4000
     - 52
     - 185.01
     - 199.99
     - 455.57
     - 0 (0.0%)
     - 178.68
     - -913.3
     - -3.50
