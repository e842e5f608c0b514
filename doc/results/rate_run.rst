.. Written by scripts/results_tables.tcl from the sweep results in doc/results; do not edit.

.. list-table:: Held heights of 10-pe events at a mean rate of 100 kHz, event 0 isolated (make rate-run, tt, seed 11: transistors from sim/rate_run.sp with the band-pass stage extracted, and the model in Verilator on the same events)
   :header-rows: 1

   * - Setting (ns)
     - Event
     - Time (us)
     - From the previous event (us)
     - To the next event (us)
     - Transistors (mV)
     - Model (mV)
     - Model - transistors (mV)
     - Transistors' error (%)
     - Model's error (%)
     - Transistors' holder shift (mV)
     - Model's holder shift (mV)
   * - 50
     - 0
     - 0.50
     - 
     - 19.5
     - 85.14
     - 84.77
     - -0.37
     - +0.00
     - +0.00
     - -0.00
     - +0.00
   * - 50
     - 1
     - 20.00
     - 19.5
     - 5.92
     - 85.11
     - 84.76
     - -0.35
     - -0.04
     - -0.01
     - +0.01
     - +0.03
   * - 50
     - 2
     - 25.92
     - 5.92
     - 3.73
     - 84.99
     - 84.67
     - -0.32
     - -0.18
     - -0.12
     - -0.04
     - +0.03
   * - 50
     - 3
     - 29.66
     - 3.73
     - 0.46
     - 85.23
     - 84.58
     - -0.65
     - +0.10
     - -0.23
     - -0.09
     - +0.03
   * - 50
     - 4
     - 49.81
     - 19.69
     - 5.25
     - 85.09
     - 84.77
     - -0.31
     - -0.07
     - -0.00
     - +0.05
     - +0.11
   * - 50
     - 5
     - 55.06
     - 5.25
     - 7.29
     - 84.96
     - 84.67
     - -0.29
     - -0.22
     - -0.12
     - +0.01
     - +0.10
   * - 50
     - 6
     - 62.35
     - 7.29
     - 6.3
     - 84.97
     - 84.69
     - -0.28
     - -0.21
     - -0.10
     - +0.02
     - +0.13
   * - 50
     - 7
     - 68.65
     - 6.3
     - 6.39
     - 84.94
     - 84.68
     - -0.26
     - -0.25
     - -0.11
     - +0.02
     - +0.14
   * - 50
     - 8
     - 75.05
     - 6.39
     - 3.31
     - 84.92
     - 84.68
     - -0.25
     - -0.26
     - -0.11
     - +0.03
     - +0.16
   * - 50
     - 9
     - 78.35
     - 3.31
     - 2.47
     - 84.78
     - 84.57
     - -0.21
     - -0.43
     - -0.24
     - -0.02
     - +0.16
   * - 50
     - 10
     - 80.82
     - 2.47
     - 12.5
     - 84.63
     - 84.46
     - -0.17
     - -0.61
     - -0.37
     - -0.09
     - +0.15
   * - 50
     - 11
     - 93.32
     - 12.5
     - 1.51
     - 84.99
     - 84.75
     - -0.24
     - -0.18
     - -0.03
     - +0.10
     - +0.23
   * - 50
     - 12
     - 94.84
     - 1.51
     - 4.79
     - 84.71
     - 84.51
     - -0.20
     - -0.51
     - -0.31
     - -0.01
     - +0.19
   * - 50
     - 13
     - 99.62
     - 4.79
     - 8.87
     - 84.72
     - 84.58
     - -0.14
     - -0.49
     - -0.22
     - +0.02
     - +0.22
   * - 50
     - 14
     - 108.49
     - 8.87
     - 17.53
     - 84.94
     - 84.72
     - -0.22
     - -0.24
     - -0.06
     - +0.12
     - +0.27
   * - 50
     - 15
     - 126.02
     - 17.53
     - 4.82
     - 85.07
     - 84.78
     - -0.29
     - -0.09
     - +0.01
     - +0.23
     - +0.29
   * - 50
     - 16
     - 130.84
     - 4.82
     - 0.89
     - 84.85
     - 84.67
     - -0.18
     - -0.35
     - -0.13
     - +0.18
     - +0.28
   * - 50
     - 17
     - 131.73
     - 0.89
     - 2.45
     - 84.65
     - 84.40
     - -0.25
     - -0.58
     - -0.44
     - +0.07
     - +0.24
   * - 50
     - 18
     - 134.18
     - 2.45
     - 13.29
     - 84.55
     - 84.36
     - -0.18
     - -0.70
     - -0.48
     - +0.03
     - +0.24
   * - 50
     - 19
     - 147.47
     - 13.29
     - 
     - 85.00
     - 84.76
     - -0.25
     - -0.17
     - -0.02
     - +0.24
     - +0.34
   * - 175
     - 0
     - 0.50
     - 
     - 19.5
     - 91.64
     - 92.36
     - +0.72
     - +0.00
     - +0.00
     - +0.00
     - +0.00
   * - 175
     - 1
     - 20.00
     - 19.5
     - 5.92
     - 91.57
     - 92.30
     - +0.73
     - -0.08
     - -0.06
     - +0.04
     - +0.05
   * - 175
     - 2
     - 25.92
     - 5.92
     - 3.73
     - 91.30
     - 92.05
     - +0.75
     - -0.37
     - -0.33
     - -0.03
     - +0.02
   * - 175
     - 3
     - 29.66
     - 3.73
     - 0.46
     - 123.08
     - 123.33
     - +0.25
     - +34.31
     - +33.54
     - -0.14
     - -0.04
   * - 175
     - 4
     - 49.81
     - 19.69
     - 5.25
     - 91.53
     - 92.28
     - +0.75
     - -0.12
     - -0.08
     - +0.22
     - +0.24
   * - 175
     - 5
     - 55.06
     - 5.25
     - 7.29
     - 91.24
     - 92.01
     - +0.77
     - -0.43
     - -0.38
     - +0.14
     - +0.20
   * - 175
     - 6
     - 62.35
     - 7.29
     - 6.3
     - 91.26
     - 92.03
     - +0.77
     - -0.41
     - -0.36
     - +0.18
     - +0.25
   * - 175
     - 7
     - 68.65
     - 6.3
     - 6.39
     - 91.19
     - 91.97
     - +0.78
     - -0.49
     - -0.42
     - +0.20
     - +0.28
   * - 175
     - 8
     - 75.05
     - 6.39
     - 3.31
     - 91.16
     - 91.95
     - +0.79
     - -0.52
     - -0.44
     - +0.23
     - +0.32
   * - 175
     - 9
     - 78.35
     - 3.31
     - 2.47
     - 90.81
     - 91.67
     - +0.86
     - -0.90
     - -0.75
     - +0.12
     - +0.26
   * - 175
     - 10
     - 80.82
     - 2.47
     - 12.5
     - 90.38
     - 91.36
     - +0.98
     - -1.38
     - -1.08
     - -0.04
     - +0.18
   * - 175
     - 11
     - 93.32
     - 12.5
     - 1.51
     - 91.31
     - 92.11
     - +0.80
     - -0.36
     - -0.27
     - +0.42
     - +0.49
   * - 175
     - 12
     - 94.84
     - 1.51
     - 4.79
     - 90.73
     - 91.59
     - +0.86
     - -0.99
     - -0.83
     - +0.22
     - +0.34
   * - 175
     - 13
     - 99.62
     - 4.79
     - 8.87
     - 90.79
     - 91.66
     - +0.87
     - -0.93
     - -0.76
     - +0.30
     - +0.41
   * - 175
     - 14
     - 108.49
     - 8.87
     - 17.53
     - 91.22
     - 92.01
     - +0.79
     - -0.46
     - -0.38
     - +0.51
     - +0.58
   * - 175
     - 15
     - 126.02
     - 17.53
     - 4.82
     - 91.50
     - 92.27
     - +0.76
     - -0.14
     - -0.09
     - +0.75
     - +0.76
   * - 175
     - 16
     - 130.84
     - 4.82
     - 0.89
     - 91.43
     - 91.97
     - +0.54
     - -0.22
     - -0.42
     - +0.66
     - +0.70
   * - 175
     - 17
     - 134.18
     - 2.45
     - 13.29
     - 90.30
     - 91.22
     - +0.92
     - -1.46
     - -1.24
     - +0.40
     - +0.53
   * - 175
     - 18
     - 147.47
     - 13.29
     - 
     - 91.38
     - 92.16
     - +0.78
     - -0.28
     - -0.22
     - +0.84
     - +0.87
