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
     - -0.0539
     - -0.0625
     - -0.0086
     - both searches ended in their bracket
   * - 2
     - -0.4296
     - -0.3914
     - 0.0382
     - both searches ended in their bracket
   * - 3
     - 0.4029
     - 0.3724
     - -0.0305
     - both searches ended in their bracket
   * - 4
     - 0.7951
     - 0.7987
     - 0.0036
     - both searches ended in their bracket
   * - 5
     - -0.6054
     - -0.5820
     - 0.0234
     - both searches ended in their bracket
   * - 6
     - 1.0524
     - 1.0962
     - 0.0438
     - both searches ended in their bracket
   * - 7
     - -0.2635
     - -0.2694
     - -0.0059
     - both searches ended in their bracket
   * - 8
     - -1.2301
     - -1.2790
     - -0.0489
     - both searches ended in their bracket
   * - 9
     - -2.5690
     - -2.5516
     - 0.0174
     - both searches ended in their bracket
   * - 10
     - 1.5494
     - 1.5561
     - 0.0067
     - both searches ended in their bracket
   * - 11
     - -0.5111
     - -0.4559
     - 0.0552
     - both searches ended in their bracket
   * - 12
     - 0.9485
     - 0.9364
     - -0.0121
     - both searches ended in their bracket
   * - 13
     - 0.0528
     - 0.0521
     - -0.0007
     - both searches ended in their bracket
   * - 14
     - -0.3021
     - -0.2953
     - 0.0068
     - both searches ended in their bracket
   * - 15
     - 1.3956
     - 1.3997
     - 0.0041
     - both searches ended in their bracket
   * - 16
     - -0.2438
     - -0.3200
     - -0.0762
     - both searches ended in their bracket
   * - 17
     - -1.7837
     - -1.7687
     - 0.0150
     - both searches ended in their bracket
   * - 18
     - 0.6807
     - 0.7497
     - 0.0690
     - both searches ended in their bracket
   * - 19
     - -1.1721
     - -1.1113
     - 0.0608
     - both searches ended in their bracket
   * - 20
     - -1.9521
     - -1.9321
     - 0.0200
     - both searches ended in their bracket
   * - 21
     - 0.0451
     - 0.0586
     - 0.0135
     - both searches ended in their bracket
   * - 22
     - 1.7300
     - 1.6732
     - -0.0568
     - both searches ended in their bracket
   * - 23
     - 2.2549
     - 2.2588
     - 0.0039
     - both searches ended in their bracket
   * - 24
     - 0.4905
     - 0.4889
     - -0.0016
     - both searches ended in their bracket
   * - 25
     - 1.0805
     - 1.1270
     - 0.0465
     - both searches ended in their bracket
   * - 26
     - -0.2052
     - -0.2056
     - -0.0004
     - both searches ended in their bracket
   * - 27
     - 0.1351
     - 0.1001
     - -0.0350
     - both searches ended in their bracket
   * - 28
     - -0.2726
     - -0.2865
     - -0.0139
     - both searches ended in their bracket
   * - 29
     - 1.6621
     - 1.6410
     - -0.0211
     - both searches ended in their bracket
   * - 30
     - -1.2596
     - -1.2714
     - -0.0118
     - both searches ended in their bracket

Over the 30 samples with both offsets, the walk has a mean of 0.0035 mV and a sigma of 0.0338 mV,
and its worst is -0.0762 mV (sample 16). The offset's sigma is 1.1602 mV in the first search and
1.1565 mV in the second (sigma with n - 1).
