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
     - 42.44
     - 52.07
     - 63.07
     - at most 80
     - ns
     - 5 corners
   * - Peaking time, 50 ns setting
     - 76.82
     - 94.79
     - 115.4
     - 60 to 140
     - ns
     - 5 corners
   * - Peaking time, 75 ns setting
     - 107.4
     - 134.4
     - 166
     - 90 to 210
     - ns
     - 5 corners
   * - Peaking time, 100 ns setting
     - 137.5
     - 174.2
     - 217.6
     - 120 to 280
     - ns
     - 5 corners
   * - Peaking time, 125 ns setting
     - 167.9
     - 214.9
     - 270.8
     - 150 to 350
     - ns
     - 5 corners
   * - Peaking time, 150 ns setting
     - 196
     - 253
     - 320.9
     - 180 to 420
     - ns
     - 5 corners
   * - Peaking time, 175 ns setting
     - 223.3
     - 290.3
     - 370.6
     - 210 to 490
     - ns
     - 5 corners
   * - Peaking times 50 to 175 ns from their line
     - 0.5657
     - 0.7916
     - 1.718
     - at most 6
     - %
     - 5 corners
   * - Peaking-time walk, 1 to 50 pe
     - 0.1492
     - 0.1765
     - 0.1967
     - at most 3
     - %
     - 5 corners
   * - Held-peak INL, 1 to 50 pe
     - 0.02947
     - 0.05664
     - 0.1085
     - at most 1
     - % FS
     - 5 corners
   * - Held-peak INL, 6 mismatch samples
     - 0.03964
     - 
     - 0.0628
     - at most 1
     - % FS
     - ss_cold, tt, 6 samples each
   * - Input-referred noise, 50 ns setting (.noise estimate)
     - 0.05631
     - 0.05631
     - 0.06233
     - at most 0.1
     - pe rms
     - 2 corners
   * - Input-referred noise, stretch row
     - 0.05631
     - 0.05631
     - 0.06233
     - at most 0.07 (stretch)
     - pe rms
     - 2 corners
   * - Droop of a 50-pe value after 2 us
     - 0.1072
     - 
     - 0.1072
     - at most 1
     - %
     - ff_hot
   * - Idle power
     - 3.503
     - 3.503
     - 3.503
     - at most 5.4
     - mW
     - tt
   * - Idle power, stretch row
     - 3.503
     - 3.503
     - 3.503
     - at most 3.6 (stretch)
     - mW
     - tt
   * - Held gain, 10 pe, 50 ns setting, tt
     - 8.425
     - 8.425
     - 8.425
     - 6 to 15
     - mV/pe
     - tt
   * - Held gain, 10 pe, 50 ns setting
     - 7.906
     - 8.425
     - 8.867
     - 5 to 18
     - mV/pe
     - 5 corners
   * - Phase margin, preamplifier with the SiPM
     - 107.7
     - 111.7
     - 116
     - at least 45
     - deg
     - 5 corners
   * - Phase margin, follower
     - 59.63
     - 62.82
     - 65.7
     - at least 45
     - deg
     - 5 corners
   * - Phase margin, band-pass stage, 25 ns setting
     - 74.56
     - 76.21
     - 80.74
     - at least 45
     - deg
     - 5 corners
   * - Phase margin, band-pass stage, 175 ns setting
     - 57.84
     - 61.2
     - 63.7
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
     - 0.04795
     - 0.4914
     - 0.5415
     - at most 2
     - %
     - 5 corners, model
   * - 1-pe event after 100 us of tracking
     - 0.1324
     - 
     - 0.1324
     - at most 4
     - mV
     - ff_hot
   * - Held-peak INL with 2 uA of DC input current
     - 0.0294
     - 0.05639
     - 0.1082
     - at most 1
     - % FS
     - 5 corners
   * - Held gain with 2 uA of DC input current
     - 7.906
     - 8.425
     - 8.867
     - 5 to 18
     - mV/pe
     - 5 corners
   * - Phase margin, baseline servo, 0 and 2 uA, GAIN 0 and 1
     - 73.95
     - 79.41
     - 82.44
     - at least 45
     - deg
     - 5 corners
   * - Held-peak INL with GAIN = 1, 2 to 100 pe
     - 0.02805
     - 0.05348
     - 0.1064
     - at most 1
     - % FS
     - 5 corners
   * - Peaking-time shift with GAIN = 1, 2 to 100 pe
     - 0.08777
     - 0.1337
     - 0.762
     - at most 3
     - %
     - 5 corners
   * - Phase margin, preamplifier's recycling diode loop
     - 74.12
     - 74.74
     - 76.73
     - at least 45
     - deg
     - 5 corners
   * - Peaking-time line, 6 mismatch samples
     - 1.424
     - 
     - 1.631
     - at most 6
     - %
     - ff_cold, 6 samples each
   * - Held gain, 6 mismatch samples
     - 8.366
     - 
     - 8.576
     - 6 to 15
     - mV/pe
     - tt, 6 samples each
   * - Pedestal at OUT against vcm_sh, mean of 6 samples
     - 4.513
     - 
     - 4.513
     - -20 to 20
     - mV
     - tt, mean of 6 samples
   * - Pedestal at OUT against vcm_sh, sigma of 6 samples
     - 4.706
     - 
     - 4.706
     - at most 10
     - mV
     - tt, sigma of 6 samples
