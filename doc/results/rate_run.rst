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
     - 84.78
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
     - 85.15
     - 84.79
     - -0.36
     - +0.01
     - +0.02
     - +0.03
     - +0.03
   * - 50
     - 2
     - 25.92
     - 5.92
     - 3.73
     - 85.16
     - 84.77
     - -0.39
     - +0.02
     - -0.01
     - +0.09
     - +0.08
   * - 50
     - 3
     - 29.66
     - 3.73
     - 0.46
     - 85.50
     - 84.72
     - -0.77
     - +0.42
     - -0.06
     - +0.13
     - +0.12
   * - 50
     - 4
     - 49.81
     - 19.69
     - 5.25
     - 85.18
     - 84.81
     - -0.36
     - +0.04
     - +0.05
     - +0.07
     - +0.08
   * - 50
     - 5
     - 55.06
     - 5.25
     - 7.29
     - 85.15
     - 84.77
     - -0.39
     - +0.01
     - -0.01
     - +0.12
     - +0.12
   * - 50
     - 6
     - 62.35
     - 7.29
     - 6.3
     - 85.20
     - 84.81
     - -0.38
     - +0.07
     - +0.05
     - +0.16
     - +0.15
   * - 50
     - 7
     - 68.65
     - 6.3
     - 6.39
     - 85.20
     - 84.81
     - -0.39
     - +0.07
     - +0.04
     - +0.17
     - +0.17
   * - 50
     - 8
     - 75.05
     - 6.39
     - 3.31
     - 85.20
     - 84.82
     - -0.39
     - +0.07
     - +0.05
     - +0.18
     - +0.18
   * - 50
     - 9
     - 78.35
     - 3.31
     - 2.47
     - 85.14
     - 84.73
     - -0.40
     - -0.01
     - -0.05
     - +0.20
     - +0.19
   * - 50
     - 10
     - 80.82
     - 2.47
     - 12.5
     - 85.08
     - 84.66
     - -0.42
     - -0.07
     - -0.13
     - +0.22
     - +0.21
   * - 50
     - 11
     - 93.32
     - 12.5
     - 1.51
     - 85.22
     - 84.85
     - -0.37
     - +0.09
     - +0.09
     - +0.17
     - +0.18
   * - 50
     - 12
     - 94.84
     - 1.51
     - 4.79
     - 85.03
     - 84.63
     - -0.40
     - -0.14
     - -0.18
     - +0.15
     - +0.15
   * - 50
     - 13
     - 99.62
     - 4.79
     - 8.87
     - 85.13
     - 84.77
     - -0.36
     - -0.01
     - -0.01
     - +0.25
     - +0.24
   * - 50
     - 14
     - 108.49
     - 8.87
     - 17.53
     - 85.23
     - 84.85
     - -0.38
     - +0.11
     - +0.09
     - +0.22
     - +0.22
   * - 50
     - 15
     - 126.02
     - 17.53
     - 4.82
     - 85.17
     - 84.80
     - -0.36
     - +0.03
     - +0.03
     - +0.13
     - +0.13
   * - 50
     - 16
     - 130.84
     - 4.82
     - 0.89
     - 85.05
     - 84.75
     - -0.30
     - -0.11
     - -0.03
     - +0.18
     - +0.17
   * - 50
     - 17
     - 131.73
     - 0.89
     - 2.45
     - 84.89
     - 84.49
     - -0.40
     - -0.29
     - -0.34
     - +0.12
     - +0.13
   * - 50
     - 18
     - 134.18
     - 2.45
     - 13.29
     - 84.99
     - 84.56
     - -0.42
     - -0.18
     - -0.25
     - +0.25
     - +0.24
   * - 50
     - 19
     - 147.47
     - 13.29
     - 
     - 85.22
     - 84.86
     - -0.37
     - +0.10
     - +0.10
     - +0.22
     - +0.22
   * - 175
     - 0
     - 0.50
     - 
     - 19.5
     - 91.63
     - 92.35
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
     - 91.65
     - 92.37
     - +0.72
     - +0.02
     - +0.02
     - +0.06
     - +0.06
   * - 175
     - 2
     - 25.92
     - 5.92
     - 3.73
     - 91.60
     - 92.29
     - +0.69
     - -0.03
     - -0.07
     - +0.15
     - +0.13
   * - 175
     - 3
     - 29.66
     - 3.73
     - 0.46
     - 123.59
     - 123.71
     - +0.12
     - +34.88
     - +33.95
     - +0.19
     - +0.15
   * - 175
     - 4
     - 49.81
     - 19.69
     - 5.25
     - 91.69
     - 92.42
     - +0.73
     - +0.07
     - +0.07
     - +0.17
     - +0.18
   * - 175
     - 5
     - 55.06
     - 5.25
     - 7.29
     - 91.59
     - 92.28
     - +0.69
     - -0.05
     - -0.08
     - +0.23
     - +0.20
   * - 175
     - 6
     - 62.35
     - 7.29
     - 6.3
     - 91.68
     - 92.37
     - +0.69
     - +0.06
     - +0.02
     - +0.30
     - +0.28
   * - 175
     - 7
     - 68.65
     - 6.3
     - 6.39
     - 91.67
     - 92.35
     - +0.68
     - +0.04
     - +0.00
     - +0.33
     - +0.31
   * - 175
     - 8
     - 75.05
     - 6.39
     - 3.31
     - 91.68
     - 92.36
     - +0.68
     - +0.05
     - +0.01
     - +0.36
     - +0.34
   * - 175
     - 9
     - 78.35
     - 3.31
     - 2.47
     - 91.49
     - 92.16
     - +0.66
     - -0.15
     - -0.21
     - +0.35
     - +0.31
   * - 175
     - 10
     - 80.82
     - 2.47
     - 12.5
     - 91.30
     - 91.94
     - +0.64
     - -0.36
     - -0.45
     - +0.33
     - +0.27
   * - 175
     - 11
     - 93.32
     - 12.5
     - 1.51
     - 91.75
     - 92.46
     - +0.71
     - +0.13
     - +0.12
     - +0.38
     - +0.38
   * - 175
     - 12
     - 94.84
     - 1.51
     - 4.79
     - 91.21
     - 91.94
     - +0.72
     - -0.46
     - -0.45
     - +0.19
     - +0.20
   * - 175
     - 13
     - 99.62
     - 4.79
     - 8.87
     - 91.51
     - 92.22
     - +0.70
     - -0.13
     - -0.15
     - +0.46
     - +0.42
   * - 175
     - 14
     - 108.49
     - 8.87
     - 17.53
     - 91.75
     - 92.44
     - +0.69
     - +0.13
     - +0.10
     - +0.47
     - +0.46
   * - 175
     - 15
     - 126.02
     - 17.53
     - 4.82
     - 91.67
     - 92.40
     - +0.73
     - +0.04
     - +0.05
     - +0.34
     - +0.34
   * - 175
     - 16
     - 130.84
     - 4.82
     - 0.89
     - 91.80
     - 92.24
     - +0.45
     - +0.18
     - -0.12
     - +0.40
     - +0.38
   * - 175
     - 17
     - 134.18
     - 2.45
     - 13.29
     - 91.17
     - 91.78
     - +0.61
     - -0.50
     - -0.61
     - +0.45
     - +0.36
   * - 175
     - 18
     - 147.47
     - 13.29
     - 
     - 91.76
     - 92.47
     - +0.71
     - +0.14
     - +0.13
     - +0.52
     - +0.51
