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
     - 1.3188
     - 1.3474
     - 0.0286
     - both searches ended in their bracket
   * - 2
     - -0.4338
     - -0.4836
     - -0.0498
     - both searches ended in their bracket
   * - 3
     - 1.1865
     - 1.1987
     - 0.0122
     - both searches ended in their bracket
   * - 4
     - 0.5251
     - 0.6786
     - 0.1535
     - both searches ended in their bracket
   * - 5
     - 1.3169
     - 1.3384
     - 0.0215
     - both searches ended in their bracket
   * - 6
     - -0.1186
     - -0.1094
     - 0.0092
     - both searches ended in their bracket
   * - 7
     - -1.3211
     - -1.2753
     - 0.0458
     - both searches ended in their bracket
   * - 8
     - -1.5559
     - -1.5559
     - 0.0000
     - both searches ended in their bracket
   * - 9
     - -0.9380
     - -0.8908
     - 0.0472
     - both searches ended in their bracket
   * - 10
     - -1.7866
     - -1.7753
     - 0.0113
     - both searches ended in their bracket
   * - 11
     - 2.0424
     - 2.0298
     - -0.0126
     - both searches ended in their bracket
   * - 12
     - 0.5609
     - 0.5211
     - -0.0398
     - both searches ended in their bracket
   * - 13
     - -1.8857
     - -1.9152
     - -0.0295
     - both searches ended in their bracket
   * - 14
     - 2.3989
     - 2.4365
     - 0.0376
     - both searches ended in their bracket
   * - 15
     - -1.2313
     - -1.2866
     - -0.0553
     - both searches ended in their bracket
   * - 16
     - -2.1626
     - -2.1241
     - 0.0385
     - both searches ended in their bracket
   * - 17
     - -0.3776
     - -0.3367
     - 0.0409
     - both searches ended in their bracket
   * - 18
     - 0.0249
     - 0.0839
     - 0.0590
     - both searches ended in their bracket
   * - 19
     - -0.6470
     - -0.5697
     - 0.0773
     - both searches ended in their bracket
   * - 20
     - -1.7058
     - -1.7047
     - 0.0011
     - both searches ended in their bracket
   * - 21
     - -0.8209
     - -0.8078
     - 0.0131
     - both searches ended in their bracket
   * - 22
     - -2.0070
     - -2.0106
     - -0.0036
     - both searches ended in their bracket
   * - 23
     - 0.5487
     - 0.5234
     - -0.0253
     - both searches ended in their bracket
   * - 24
     - 1.5927
     - 1.6150
     - 0.0223
     - both searches ended in their bracket
   * - 25
     - 0.2268
     - 0.2456
     - 0.0188
     - both searches ended in their bracket
   * - 26
     - -0.9711
     - -1.0195
     - -0.0484
     - both searches ended in their bracket
   * - 27
     - -1.7164
     - -1.7860
     - -0.0696
     - both searches ended in their bracket
   * - 28
     - -0.3239
     - -0.2815
     - 0.0424
     - both searches ended in their bracket
   * - 29
     - 2.8619
     - 2.9043
     - 0.0424
     - both searches ended in their bracket
   * - 30
     - -1.4351
     - -1.4994
     - -0.0643
     - both searches ended in their bracket

Over the 30 samples with both offsets, the walk has a mean of 0.0108 mV and a sigma of 0.0473 mV,
and its worst is 0.1535 mV (sample 4). The offset's sigma is 1.4061 mV in the first search and
1.4200 mV in the second (sigma with n - 1).
