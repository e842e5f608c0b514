.. Written by scripts/datasheet_table.tcl from the values of the last signoff run; do not edit.

.. list-table:: Electrical characteristics (signoff run signoff/noonshaper.toml; transistors, band-pass stage extracted)
   :header-rows: 1

   * - Characteristic
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Taken
   * - Peaking time, 25 ns setting
     - 48.49
     - 59.68
     - 72.14
     - at most 80
     - ns
     - 5 corners
   * - Peaking time, 50 ns setting
     - 85.23
     - 106.6
     - 130.8
     - 60 to 140
     - ns
     - 5 corners
   * - Peaking time, 75 ns setting
     - 116.2
     - 147.5
     - 183.7
     - 90 to 210
     - ns
     - 5 corners
   * - Peaking time, 100 ns setting
     - 146.2
     - 187.5
     - 235.7
     - 120 to 280
     - ns
     - 5 corners
   * - Peaking time, 125 ns setting
     - 176.3
     - 228
     - 288.7
     - 150 to 350
     - ns
     - 5 corners
   * - Peaking time, 150 ns setting
     - 204.1
     - 265.6
     - 338.4
     - 180 to 420
     - ns
     - 5 corners
   * - Peaking time, 175 ns setting
     - 231
     - 302.6
     - 387.5
     - 210 to 490
     - ns
     - 5 corners
   * - Peaking times 50 to 175 ns from their line
     - 0.8696
     - 1.383
     - 1.974
     - at most 6
     - %
     - 5 corners
   * - Peaking-time walk, 1 to 50 pe
     - 0.1644
     - 0.2453
     - 0.3199
     - at most 3
     - %
     - 5 corners
   * - Held-peak INL, 1 to 50 pe
     - 0.03157
     - 0.06173
     - 0.1181
     - at most 1
     - % FS
     - 5 corners
   * - Held-peak INL, 6 mismatch samples
     - 0.03894
     - 
     - 0.06393
     - at most 1
     - % FS
     - ss_cold, tt, 6 samples each
   * - Input-referred noise, 50 ns setting (.noise estimate)
     - 0.0584
     - 0.0584
     - 0.0655
     - at most 0.1
     - pe rms
     - 2 corners
   * - Input-referred noise, stretch row
     - 0.0584
     - 0.0584
     - 0.0655
     - at most 0.07 (stretch)
     - pe rms
     - 2 corners
   * - Droop of a 50-pe value after 2 us
     - 0.1156
     - 
     - 0.1156
     - at most 1
     - %
     - ff_hot
   * - Idle power
     - 4.865
     - 4.865
     - 4.865
     - at most 5.4
     - mW
     - tt
   * - Idle power, stretch row
     - 4.865
     - 4.865
     - 4.865
     - at most 3.6 (stretch)
     - mW
     - tt
   * - Held gain, 10 pe, 50 ns setting, tt
     - 7.869
     - 7.869
     - 7.869
     - 6 to 15
     - mV/pe
     - tt
   * - Held gain, 10 pe, 50 ns setting
     - 7.296
     - 7.869
     - 8.426
     - 5 to 18
     - mV/pe
     - 5 corners
   * - Phase margin, preamplifier with the SiPM
     - 113.2
     - 118
     - 124
     - at least 45
     - deg
     - 5 corners
   * - Phase margin, follower
     - 60.06
     - 63.2
     - 66.02
     - at least 45
     - deg
     - 5 corners
   * - Phase margin, band-pass stage, 25 ns setting
     - 74.52
     - 76.17
     - 80.7
     - at least 45
     - deg
     - 5 corners
   * - Phase margin, band-pass stage, 175 ns setting
     - 57.84
     - 61.2
     - 63.69
     - at least 45
     - deg
     - 5 corners
   * - Phase margin, peak detector
     - 57.28
     - 61.22
     - 64
     - at least 45
     - deg
     - 5 corners
   * - Held amplitude, model against transistors, 25 pe
     - 0.3855
     - 0.4291
     - 1.118
     - at most 2
     - %
     - 5 corners, model
   * - 1-pe event after 100 us of tracking
     - 0.1864
     - 
     - 0.1864
     - at most 4
     - mV
     - ff_hot
   * - Peaking-time line, 6 mismatch samples
     - 1.753
     - 
     - 1.881
     - at most 6
     - %
     - ff_cold, 6 samples each
   * - Held gain, 6 mismatch samples
     - 7.786
     - 
     - 7.97
     - 6 to 15
     - mV/pe
     - tt, 6 samples each
   * - Pedestal at OUT against vcm_sh, mean of 6 samples
     - 1.974
     - 
     - 1.974
     - -20 to 20
     - mV
     - tt, mean of 6 samples
   * - Pedestal at OUT against vcm_sh, sigma of 6 samples
     - 1.988
     - 
     - 1.988
     - at most 10
     - mV
     - tt, sigma of 6 samples
