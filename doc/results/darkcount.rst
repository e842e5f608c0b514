.. Written by scripts/results_tables.tcl from the sweep results in doc/results; do not edit.

.. list-table:: csa_out against its level with 2 uA of DC, and 50-pe events, with 2 uA of dark current as 1-pe pulses (make sweep-darkcount, model, code 2, seed 5)
   :header-rows: 1

   * - Corner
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
     - none
     - -39.3
     - 27.9
     - +61.4
     - -146.9
     - 396
     - -7.76
     - 2.92
     - 16 of 20
   * - tt
     - one in five doubled
     - -44.7
     - 32.2
     - +52.4
     - -197.1
     - 346
     - -9.37
     - 4.34
     - 17 of 20
   * - ss_cold
     - none
     - -49.0
     - 29.8
     - +56.3
     - -155.5
     - 143
     - -8.04
     - 2.98
     - 16 of 20
   * - ss_cold
     - one in five doubled
     - -51.5
     - 31.9
     - +42.7
     - -192.7
     - 106
     - -9.51
     - 4.67
     - 17 of 20
   * - ss_hot
     - none
     - -36.5
     - 29.1
     - +65.5
     - -142.3
     - 774
     - -8.70
     - 2.90
     - 18 of 20
   * - ss_hot
     - one in five doubled
     - -42.5
     - 33.3
     - +54.5
     - -185.1
     - 731
     - -10.33
     - 4.89
     - 16 of 20
   * - ff_hot
     - none
     - -38.0
     - 27.9
     - +62.0
     - -157.4
     - 398
     - -7.28
     - 2.78
     - 16 of 20
   * - ff_hot
     - one in five doubled
     - -41.9
     - 32.1
     - +55.5
     - -203.1
     - 352
     - -8.96
     - 4.18
     - 17 of 20
   * - ff_cold
     - none
     - -41.7
     - 27.1
     - +53.1
     - -160.1
     - 299
     - -6.87
     - 2.77
     - 16 of 20
   * - ff_cold
     - one in five doubled
     - -46.0
     - 31.3
     - +52.6
     - -205.1
     - 254
     - -8.39
     - 3.92
     - 16 of 20
