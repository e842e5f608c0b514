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
     - 1.90
     - 30.59
     - 282
     - -0.13
     - -1.6
   * - 50
     - 30
     - 293
     - 0.22
     - 6.78
     - 86.16
     - 248
     - -0.36
     - -5.0
   * - 50
     - 100
     - 281
     - 0.15
     - 13.26
     - 154.14
     - 142
     - -1.30
     - -19.4
   * - 50
     - 300
     - 247
     - -0.42
     - 19.93
     - 189.16
     - 20
     - -3.63
     - -57.6
   * - 50
     - 1000
     - 180
     - -2.01
     - 33.09
     - 183.64
     - 3
     - -10.18
     - -197.1
   * - 50
     - 2000
     - 123
     - -8.97
     - 54.47
     - 230.16
     - 0
     - -18.56
     - -397.8
   * - 50
     - 4000
     - 77
     - -92.29
     - 99.25
     - 133.78
     - 0
     - 1.30
     - -805.3
   * - 175
     - 10
     - 294
     - 0.28
     - 6.53
     - 85.16
     - 267
     - -0.33
     - -1.0
   * - 175
     - 30
     - 288
     - 0.31
     - 12.20
     - 139.93
     - 212
     - -1.20
     - -4.4
   * - 175
     - 100
     - 270
     - -0.96
     - 18.18
     - 186.94
     - 83
     - -4.26
     - -16.9
   * - 175
     - 300
     - 224
     - -2.65
     - 30.41
     - 177.11
     - 8
     - -11.80
     - -53.1
   * - 175
     - 1000
     - 138
     - -1.02
     - 64.60
     - 389.45
     - 1
     - -32.88
     - -191.7
   * - 175
     - 2000
     - 88
     - 2.31
     - 91.85
     - 384.65
     - 0
     - -34.08
     - -394.5
   * - 175
     - 4000
     - 52
     - -87.06
     - 103.17
     - 196.12
     - 0
     - 4.32
     - -800.0
