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
     - 440
     - 1.418
     - 466.44
     - 8.5749466200e+00
     - every figure printed
   * - ss_cold
     - 2
     - 0
     - 440
     - 0.995
     - 465.89
     - 8.4952697400e+00
     - every figure printed
   * - ss_cold
     - 3
     - 0
     - 441
     - 1.340
     - 467.41
     - 8.4164455800e+00
     - every figure printed
   * - ss_cold
     - 4
     - 0
     - 439
     - 2.453
     - 468.01
     - 8.4445807800e+00
     - every figure printed
   * - ss_cold
     - 5
     - 0
     - 440
     - 2.346
     - 466.55
     - 8.5926223200e+00
     - every figure printed
   * - ss_cold
     - 6
     - 0
     - 440
     - 0.527
     - 466.70
     - 8.7730478400e+00
     - every figure printed
   * - ss_cold
     - 7
     - 0
     - 440
     - 2.395
     - 460.49
     - 8.6196369000e+00
     - every figure printed
   * - ss_cold
     - 8
     - 0
     - 440
     - 3.017
     - 465.85
     - 8.6383716600e+00
     - every figure printed
   * - tt
     - 1
     - 0
     - 441
     - 1.496
     - 351.72
     - 1.0063627200e+01
     - every figure printed
   * - tt
     - 2
     - 0
     - 441
     - 0.778
     - 351.79
     - 9.9766416000e+00
     - every figure printed
   * - tt
     - 3
     - 0
     - 441
     - 1.239
     - 352.23
     - 9.9062400000e+00
     - every figure printed
   * - tt
     - 4
     - 0
     - 441
     - 1.541
     - 352.22
     - 9.9365340000e+00
     - every figure printed
   * - tt
     - 5
     - 0
     - 441
     - 0.993
     - 351.10
     - 1.0058956800e+01
     - every figure printed
   * - tt
     - 6
     - 0
     - 441
     - 0.613
     - 352.57
     - 1.0251006000e+01
     - every figure printed
   * - tt
     - 7
     - 0
     - 440
     - 2.136
     - 348.07
     - 1.0095879600e+01
     - every figure printed
   * - tt
     - 8
     - 0
     - 441
     - 2.245
     - 352.20
     - 1.0112757600e+01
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
     - 35.206
     - 38.206
     - 38.206
     - every figure printed
   * - ss_cold
     - 2
     - 35.221
     - 38.221
     - 38.221
     - every figure printed
   * - ss_cold
     - 3
     - 35.204
     - 38.203
     - 38.203
     - every figure printed
   * - ss_cold
     - 4
     - 35.213
     - 38.212
     - 38.212
     - every figure printed
   * - ss_cold
     - 5
     - 35.203
     - 38.203
     - 38.203
     - every figure printed
   * - ss_cold
     - 6
     - 35.204
     - 38.203
     - 38.203
     - every figure printed
   * - ss_cold
     - 7
     - 35.214
     - 38.214
     - 38.214
     - every figure printed
   * - ss_cold
     - 8
     - 35.213
     - 38.213
     - 38.213
     - every figure printed
   * - tt
     - 1
     - 35.019
     - 38.018
     - 38.018
     - every figure printed
   * - tt
     - 2
     - 35.027
     - 38.027
     - 38.027
     - every figure printed
   * - tt
     - 3
     - 35.018
     - 38.017
     - 38.017
     - every figure printed
   * - tt
     - 4
     - 35.025
     - 38.024
     - 38.024
     - every figure printed
   * - tt
     - 5
     - 35.019
     - 38.019
     - 38.019
     - every figure printed
   * - tt
     - 6
     - 35.018
     - 38.017
     - 38.017
     - every figure printed
   * - tt
     - 7
     - 35.024
     - 38.024
     - 38.024
     - every figure printed
   * - tt
     - 8
     - 35.025
     - 38.025
     - 38.025
     - every figure printed
