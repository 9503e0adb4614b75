Offset walk of the running storage
==================================

Each row is one fixed-seed mismatch sample of the schematic at tt, the seeds of the cmp_offset row,
written by benches/blocks/offset_walk_record.py from the runs of
``signoff sim benches/blocks/offset_walk.toml cmp_offset_walk --corner tt --samples 30 -j 3 --out build/offset_walk``.
The first search is cmp_offset's, from 13.5 to 34 ns. The input then stays at its trip point
while the ring runs, and the same search starts again at 163.5 ns, about 150 ns after the ring
started. The walk is the second offset less the first. Each search's last step is about
0.016 mV, so a walk below about 0.03 mV is within the two searches' resolution. A value shown
as none was not printed, and the result column gives the checker's reason.

.. list-table::
   :header-rows: 1

   * - Sample
     - First offset (mV)
     - Second offset (mV)
     - Walk (mV)
     - Result
   * - 1
     - 1.8547
     - 1.8785
     - 0.0238
     - both searches ended in their bracket
   * - 2
     - -2.0711
     - -2.0688
     - 0.0023
     - both searches ended in their bracket
   * - 3
     - -1.7180
     - -1.6891
     - 0.0289
     - both searches ended in their bracket
   * - 4
     - 1.6683
     - 1.6537
     - -0.0146
     - both searches ended in their bracket
   * - 5
     - -2.5196
     - -2.4920
     - 0.0276
     - both searches ended in their bracket
   * - 6
     - -0.5078
     - -0.5586
     - -0.0508
     - both searches ended in their bracket
   * - 7
     - 0.0794
     - 0.0820
     - 0.0026
     - both searches ended in their bracket
   * - 8
     - -2.2735
     - -2.3254
     - -0.0519
     - both searches ended in their bracket
   * - 9
     - -0.8317
     - -0.8086
     - 0.0231
     - both searches ended in their bracket
   * - 10
     - 2.0526
     - 2.0505
     - -0.0021
     - both searches ended in their bracket
   * - 11
     - 0.1721
     - 0.1454
     - -0.0267
     - both searches ended in their bracket
   * - 12
     - 0.5665
     - 0.5478
     - -0.0187
     - both searches ended in their bracket
   * - 13
     - -1.4363
     - -1.4682
     - -0.0319
     - both searches ended in their bracket
   * - 14
     - -0.8266
     - -0.8127
     - 0.0139
     - both searches ended in their bracket
   * - 15
     - -2.4574
     - -2.4673
     - -0.0099
     - both searches ended in their bracket
   * - 16
     - -1.4053
     - -1.4837
     - -0.0784
     - both searches ended in their bracket
   * - 17
     - -0.3328
     - -0.3589
     - -0.0261
     - both searches ended in their bracket
   * - 18
     - -2.3045
     - -2.2532
     - 0.0513
     - both searches ended in their bracket
   * - 19
     - -1.2848
     - -1.2243
     - 0.0605
     - both searches ended in their bracket
   * - 20
     - -1.6839
     - -1.7026
     - -0.0187
     - both searches ended in their bracket
   * - 21
     - 1.4576
     - 1.4663
     - 0.0087
     - both searches ended in their bracket
   * - 22
     - 0.1522
     - 0.0979
     - -0.0543
     - both searches ended in their bracket
   * - 23
     - -0.9928
     - -1.0285
     - -0.0357
     - both searches ended in their bracket
   * - 24
     - -1.8495
     - -1.8335
     - 0.0160
     - both searches ended in their bracket
   * - 25
     - 0.0008
     - -0.0290
     - -0.0298
     - both searches ended in their bracket
   * - 26
     - -2.5610
     - -2.5599
     - 0.0011
     - both searches ended in their bracket
   * - 27
     - -0.0179
     - -0.0056
     - 0.0123
     - both searches ended in their bracket
   * - 28
     - 0.3697
     - 0.3535
     - -0.0162
     - both searches ended in their bracket
   * - 29
     - -1.9469
     - -1.8906
     - 0.0563
     - both searches ended in their bracket
   * - 30
     - -0.5890
     - -0.6180
     - -0.0290
     - both searches ended in their bracket

Over the 30 samples with both offsets, the walk has a mean of -0.0055 mV and a sigma of 0.0337 mV,
and its worst is -0.0784 mV (sample 16). The offset's sigma is 1.3585 mV in the first search and
1.3540 mV in the second (sigma with n - 1).
