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
     - 42.93
     - 52.47
     - 63.39
     - at most 80
     - ns
     - 5 corners
   * - Peaking time, 50 ns setting
     - 78.03
     - 96
     - 116.6
     - 60 to 140
     - ns
     - 5 corners
   * - Peaking time, 75 ns setting
     - 109.2
     - 136.3
     - 168
     - 90 to 210
     - ns
     - 5 corners
   * - Peaking time, 100 ns setting
     - 140.1
     - 177.5
     - 221.6
     - 120 to 280
     - ns
     - 5 corners
   * - Peaking time, 125 ns setting
     - 171.2
     - 219
     - 275.9
     - 150 to 350
     - ns
     - 5 corners
   * - Peaking time, 150 ns setting
     - 200.3
     - 258.6
     - 328.3
     - 180 to 420
     - ns
     - 5 corners
   * - Peaking time, 175 ns setting
     - 228.2
     - 296.8
     - 379.1
     - 210 to 490
     - ns
     - 5 corners
   * - Peaking times 50 to 175 ns from their line
     - 0.6214
     - 0.6807
     - 1.584
     - at most 6
     - %
     - 5 corners
   * - Peaking-time walk, 1 to 50 pe
     - 0.1692
     - 0.1924
     - 0.2022
     - at most 3
     - %
     - 5 corners
   * - Held-peak INL, 1 to 50 pe
     - 0.02636
     - 0.05216
     - 0.09742
     - at most 1
     - % FS
     - 5 corners
   * - Held-peak INL, 6 mismatch samples
     - 0.0337
     - 
     - 0.05779
     - at most 1
     - % FS
     - ss_cold, tt, 6 samples each
   * - Input-referred noise, 50 ns setting (.noise estimate)
     - 0.05539
     - 0.05539
     - 0.06148
     - at most 0.1
     - pe rms
     - 2 corners
   * - Input-referred noise, stretch row
     - 0.05539
     - 0.05539
     - 0.06148
     - at most 0.07 (stretch)
     - pe rms
     - 2 corners
   * - Droop of a 50-pe value after 2 us
     - 0.1082
     - 
     - 0.1082
     - at most 1
     - %
     - ff_hot
   * - Idle power
     - 3.515
     - 3.515
     - 3.515
     - at most 5.4
     - mW
     - tt
   * - Idle power, stretch row
     - 3.515
     - 3.515
     - 3.515
     - at most 3.6 (stretch)
     - mW
     - tt
   * - Held gain, 10 pe, 50 ns setting, tt
     - 8.437
     - 8.437
     - 8.437
     - 6 to 15
     - mV/pe
     - tt
   * - Held gain, 10 pe, 50 ns setting
     - 7.899
     - 8.437
     - 8.941
     - 5 to 18
     - mV/pe
     - 5 corners
   * - Phase margin, preamplifier with the SiPM
     - 107.6
     - 111.6
     - 115.9
     - at least 45
     - deg
     - 5 corners
   * - Phase margin, follower
     - 58.59
     - 61.95
     - 64.96
     - at least 45
     - deg
     - 5 corners
   * - Phase margin, band-pass stage, 25 ns setting
     - 74.41
     - 75.97
     - 79.64
     - at least 45
     - deg
     - 5 corners
   * - Phase margin, band-pass stage, 175 ns setting
     - 57.35
     - 60.46
     - 63.38
     - at least 45
     - deg
     - 5 corners
   * - Phase margin, peak detector
     - 57.28
     - 61.23
     - 64
     - at least 45
     - deg
     - 5 corners
   * - Held amplitude, model against transistors, 25 pe
     - 0.004803
     - 0.09919
     - 0.1666
     - at most 2
     - %
     - 5 corners, model
   * - 1-pe event after 100 us of tracking
     - 0.1351
     - 
     - 0.1351
     - at most 4
     - mV
     - ff_hot
   * - Held-peak INL with 2 uA of DC input current
     - 0.02655
     - 0.05199
     - 0.09697
     - at most 1
     - % FS
     - 5 corners
   * - Held gain with 2 uA of DC input current
     - 7.899
     - 8.437
     - 8.941
     - 5 to 18
     - mV/pe
     - 5 corners
   * - Phase margin, baseline servo, 0 and 2 uA, GAIN 0 and 1
     - 86.84
     - 87.99
     - 88.6
     - at least 45
     - deg
     - 5 corners
   * - Held-peak INL with GAIN = 1, 2 to 100 pe
     - 0.02504
     - 0.04992
     - 0.09679
     - at most 1
     - % FS
     - 5 corners
   * - Peaking-time shift with GAIN = 1, 2 to 100 pe
     - 0.06368
     - 0.1245
     - 0.739
     - at most 3
     - %
     - 5 corners
   * - Phase margin, preamplifier's recycling diode loop
     - 74.13
     - 74.75
     - 76.73
     - at least 45
     - deg
     - 5 corners
   * - Peaking-time line, 6 mismatch samples
     - 1.249
     - 
     - 1.494
     - at most 6
     - %
     - ff_cold, 6 samples each
   * - Held gain, 6 mismatch samples
     - 8.344
     - 
     - 8.582
     - 6 to 15
     - mV/pe
     - tt, 6 samples each
   * - Pedestal at OUT against vcm_sh, mean of 6 samples
     - 5.703
     - 
     - 5.703
     - -20 to 20
     - mV
     - tt, mean of 6 samples
   * - Pedestal at OUT against vcm_sh, sigma of 6 samples
     - 5.429
     - 
     - 5.429
     - at most 10
     - mV
     - tt, sigma of 6 samples
