.. Written by scripts/results_tables.tcl from the sweep results in doc/results; do not edit.

.. list-table:: csa_out against its level with 2 uA of DC, and 50-pe events against an isolated one, with 2 uA of dark current as 1-pe pulses (make sweep-darkcount, model, code 2, seed 5). The mean-following servo is the model's servo with a wide, symmetric transition and the same loop gain, for comparison
   :header-rows: 1

   * - Corner
     - Servo
     - Crosstalk
     - csa_out mean (mV)
     - csa_out rms (mV)
     - csa_out top (mV)
     - csa_out lowest (mV)
     - Follower room below it (mV)
     - 50-pe error, mean (%)
     - 50-pe error, rms (%)
     - 50-pe events short by 5% or more
   * - tt
     - one-sided (built)
     - none
     - -40.1
     - 28.0
     - +60.6
     - -147.7
     - 397
     - -1.36
     - 3.38
     - 1 of 20
   * - tt
     - one-sided (built)
     - one in five doubled
     - -45.4
     - 32.2
     - +51.5
     - -197.7
     - 347
     - -1.42
     - 4.30
     - 4 of 20
   * - tt
     - mean-following
     - none
     - -0.8
     - 26.9
     - +100.5
     - -108.1
     - 436
     - -1.35
     - 3.38
     - 1 of 20
   * - ss_cold
     - one-sided (built)
     - none
     - -49.4
     - 29.7
     - +55.5
     - -155.5
     - 128
     - -1.53
     - 3.43
     - 3 of 20
   * - ss_cold
     - one-sided (built)
     - one in five doubled
     - -52.3
     - 31.9
     - +41.8
     - -193.4
     - 90
     - -1.75
     - 4.75
     - 5 of 20
   * - ss_cold
     - mean-following
     - none
     - -1.5
     - 26.6
     - +89.8
     - -98.1
     - 185
     - -1.50
     - 3.48
     - 3 of 20
   * - ss_hot
     - one-sided (built)
     - none
     - -37.4
     - 29.2
     - +64.9
     - -143.8
     - 776
     - -1.54
     - 3.53
     - 3 of 20
   * - ss_hot
     - one-sided (built)
     - one in five doubled
     - -43.5
     - 33.4
     - +53.6
     - -186.0
     - 733
     - -1.51
     - 4.61
     - 5 of 20
   * - ss_hot
     - mean-following
     - none
     - -1.8
     - 27.4
     - +89.6
     - -97.7
     - 822
     - -5.85
     - 4.94
     - 11 of 20
   * - ff_hot
     - one-sided (built)
     - none
     - -38.9
     - 27.9
     - +61.2
     - -158.6
     - 398
     - -1.23
     - 3.26
     - 1 of 20
   * - ff_hot
     - one-sided (built)
     - one in five doubled
     - -42.7
     - 32.1
     - +54.9
     - -203.9
     - 353
     - -1.44
     - 4.13
     - 4 of 20
   * - ff_hot
     - mean-following
     - none
     - -0.9
     - 27.0
     - +99.6
     - -115.4
     - 441
     - -1.23
     - 3.27
     - 1 of 20
   * - ff_cold
     - one-sided (built)
     - none
     - -42.3
     - 27.1
     - +52.4
     - -160.9
     - 299
     - -1.35
     - 3.17
     - 1 of 20
   * - ff_cold
     - one-sided (built)
     - one in five doubled
     - -46.5
     - 31.3
     - +52.1
     - -205.5
     - 254
     - -1.61
     - 3.94
     - 3 of 20
   * - ff_cold
     - mean-following
     - none
     - -0.4
     - 26.1
     - +102.5
     - -116.8
     - 343
     - -1.35
     - 3.17
     - 1 of 20
