Macro and wake with mismatch
============================

Each row is one fixed-seed mismatch sample of the schematic, written by benches/mc/record.py from
the runs of ``signoff sim benches/mc/macro_mc.toml macro wake --corner tt,ss_cold --samples 8 --out build/mc``. A figure shown as none was not printed, and the result
column gives the checker's reason.

Macro at 2 GS/s
---------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - misses
     - judged
     - skew_ps
     - fit_delay_ps
     - power_mw
     - Result
   * - ss_cold
     - 1
     - 0
     - 439
     - 1.212
     - 496.78
     - 1.0338954120e+01
     - every figure printed
   * - ss_cold
     - 2
     - 0
     - 439
     - 2.466
     - 496.68
     - 1.0312909680e+01
     - every figure printed
   * - ss_cold
     - 3
     - 0
     - 440
     - 1.902
     - 496.94
     - 1.0468070520e+01
     - every figure printed
   * - ss_cold
     - 4
     - 0
     - 440
     - 2.592
     - 498.06
     - 1.0235565240e+01
     - every figure printed
   * - ss_cold
     - 5
     - 0
     - 440
     - 3.083
     - 495.26
     - 1.0159681140e+01
     - every figure printed
   * - ss_cold
     - 6
     - 0
     - 439
     - 0.341
     - 496.25
     - 1.0172173260e+01
     - every figure printed
   * - ss_cold
     - 7
     - 0
     - 438
     - 3.183
     - 486.20
     - 1.0245817260e+01
     - every figure printed
   * - ss_cold
     - 8
     - 0
     - 440
     - 1.027
     - 495.51
     - 1.0461575940e+01
     - every figure printed
   * - tt
     - 1
     - 0
     - 440
     - 1.440
     - 378.50
     - 1.2180513600e+01
     - every figure printed
   * - tt
     - 2
     - 0
     - 439
     - 2.547
     - 378.23
     - 1.2164421600e+01
     - every figure printed
   * - tt
     - 3
     - 0
     - 440
     - 2.403
     - 377.98
     - 1.2327891600e+01
     - every figure printed
   * - tt
     - 4
     - 0
     - 439
     - 2.953
     - 378.58
     - 1.2085004400e+01
     - every figure printed
   * - tt
     - 5
     - 0
     - 439
     - 3.291
     - 376.27
     - 1.2007069200e+01
     - every figure printed
   * - tt
     - 6
     - 0
     - 440
     - 0.612
     - 379.06
     - 1.2031640400e+01
     - every figure printed
   * - tt
     - 7
     - 0
     - 439
     - 2.787
     - 372.07
     - 1.2107058000e+01
     - every figure printed
   * - tt
     - 8
     - 0
     - 440
     - 1.152
     - 378.13
     - 1.2305782800e+01
     - every figure printed

Wake
----

.. list-table::
   :header-rows: 1

   * - Corner
     - Sample
     - wake0_ns
     - wake1_ns
     - wake_ns
     - Result
   * - ss_cold
     - 1
     - 35.239
     - 38.239
     - 38.239
     - every figure printed
   * - ss_cold
     - 2
     - 35.257
     - 38.257
     - 38.257
     - every figure printed
   * - ss_cold
     - 3
     - 35.242
     - 38.242
     - 38.242
     - every figure printed
   * - ss_cold
     - 4
     - 35.246
     - 38.247
     - 38.247
     - every figure printed
   * - ss_cold
     - 5
     - 35.239
     - 38.239
     - 38.239
     - every figure printed
   * - ss_cold
     - 6
     - 35.256
     - 38.257
     - 38.257
     - every figure printed
   * - ss_cold
     - 7
     - 35.255
     - 38.256
     - 38.256
     - every figure printed
   * - ss_cold
     - 8
     - 35.258
     - 38.259
     - 38.259
     - every figure printed
   * - tt
     - 1
     - 35.059
     - 38.058
     - 38.058
     - every figure printed
   * - tt
     - 2
     - 35.069
     - 38.068
     - 38.068
     - every figure printed
   * - tt
     - 3
     - 35.060
     - 38.059
     - 38.059
     - every figure printed
   * - tt
     - 4
     - 35.064
     - 38.063
     - 38.063
     - every figure printed
   * - tt
     - 5
     - 35.059
     - 38.057
     - 38.057
     - every figure printed
   * - tt
     - 6
     - 35.067
     - 38.066
     - 38.066
     - every figure printed
   * - tt
     - 7
     - 35.069
     - 38.067
     - 38.067
     - every figure printed
   * - tt
     - 8
     - 35.072
     - 38.071
     - 38.071
     - every figure printed
