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
     - 46.88
     - 58.12
     - 70.75
     - at most 80
     - ns
     - 5 corners
   * - Peaking time, 50 ns setting
     - 82.61
     - 104.1
     - 128.5
     - 60 to 140
     - ns
     - 5 corners
   * - Peaking time, 75 ns setting
     - 113
     - 144.5
     - 181
     - 90 to 210
     - ns
     - 5 corners
   * - Peaking time, 100 ns setting
     - 142.7
     - 184.3
     - 232.9
     - 120 to 280
     - ns
     - 5 corners
   * - Peaking time, 125 ns setting
     - 172.7
     - 224.7
     - 285.9
     - 150 to 350
     - ns
     - 5 corners
   * - Peaking time, 150 ns setting
     - 200.4
     - 262.3
     - 335.5
     - 180 to 420
     - ns
     - 5 corners
   * - Peaking time, 175 ns setting
     - 227.3
     - 299.3
     - 384.6
     - 210 to 490
     - ns
     - 5 corners
   * - Peaking times 50 to 175 ns from their line
     - 0.757
     - 1.215
     - 1.759
     - at most 6
     - %
     - 5 corners
   * - Peaking-time walk, 1 to 50 pe
     - 1.624
     - 1.772
     - 1.989
     - at most 3
     - %
     - 5 corners
   * - Held-peak INL, 1 to 50 pe
     - 0.1088
     - 0.1323
     - 0.2111
     - at most 1
     - % FS
     - 5 corners
   * - Held-peak INL, 6 mismatch samples
     - 0.1094
     - 
     - 0.1517
     - at most 1
     - % FS
     - ss_cold, tt, 6 samples each
   * - Input-referred noise, 50 ns setting (.noise estimate)
     - 0.05573
     - 0.05573
     - 0.06315
     - at most 0.1
     - pe rms
     - 2 corners
   * - Input-referred noise, stretch row
     - 0.05573
     - 0.05573
     - 0.06315
     - at most 0.07 (stretch)
     - pe rms
     - 2 corners
   * - Droop of a 50-pe value after 2 us
     - 0.1114
     - 
     - 0.1114
     - at most 1
     - %
     - ff_hot
   * - Idle power
     - 2.712
     - 2.712
     - 2.712
     - at most 5.4
     - mW
     - tt
   * - Idle power, stretch row
     - 2.712
     - 2.712
     - 2.712
     - at most 3.6 (stretch)
     - mW
     - tt
   * - Held gain, 10 pe, 50 ns setting, tt
     - 7.94
     - 7.94
     - 7.94
     - 6 to 15
     - mV/pe
     - tt
   * - Held gain, 10 pe, 50 ns setting
     - 7.341
     - 7.94
     - 8.557
     - 5 to 18
     - mV/pe
     - 5 corners
   * - Phase margin, preamplifier with the SiPM
     - 116.9
     - 123.2
     - 131.1
     - at least 45
     - deg
     - 5 corners
   * - Phase margin, follower
     - 59.63
     - 62.83
     - 65.71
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
     - 0.1339
     - 0.6274
     - 0.7106
     - at most 2
     - %
     - 5 corners, model
   * - 1-pe event after 100 us of tracking
     - 0.1734
     - 
     - 0.1734
     - at most 4
     - mV
     - ff_hot
   * - Held-peak INL with 2 uA of DC input current
     - 0.1086
     - 0.132
     - 0.211
     - at most 1
     - % FS
     - 5 corners
   * - Held gain with 2 uA of DC input current
     - 7.341
     - 7.941
     - 8.557
     - 5 to 18
     - mV/pe
     - 5 corners
   * - Phase margin, baseline servo, 0 and 2 uA, GAIN 0 and 1
     - 71.2
     - 77.49
     - 81.15
     - at least 45
     - deg
     - 5 corners
   * - Peaking-time line, 6 mismatch samples
     - 1.561
     - 
     - 1.679
     - at most 6
     - %
     - ff_cold, 6 samples each
   * - Held gain, 6 mismatch samples
     - 7.773
     - 
     - 7.984
     - 6 to 15
     - mV/pe
     - tt, 6 samples each
   * - Pedestal at OUT against vcm_sh, mean of 6 samples
     - 4.314
     - 
     - 4.314
     - -20 to 20
     - mV
     - tt, mean of 6 samples
   * - Pedestal at OUT against vcm_sh, sigma of 6 samples
     - 3.598
     - 
     - 3.598
     - at most 10
     - mV
     - tt, sigma of 6 samples
