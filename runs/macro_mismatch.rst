Macro and wake with mismatch
============================

Each row is one fixed-seed mismatch sample of the schematic, written by benches/mc/record.py from
the runs of ``signoff sim benches/mc/macro_mc.toml wake --corner tt,ss_cold --samples 8 --out build/mc``. A figure shown as none was not printed, and the result
column gives the checker's reason.

The tt samples come from a second run of the same command with --corner tt, because six of the first run's tt samples passed the bench's 30-minute time-out at low priority while a CI run used the machine. The macro's mismatch runs are not in this record yet.

Macro at 2 GS/s
---------------

Not recorded: no mismatch run of macro under the run folder.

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
     - 35.252
     - 47.752
     - 47.752
     - every figure printed
   * - ss_cold
     - 2
     - 34.722
     - 47.722
     - 47.722
     - every figure printed
   * - ss_cold
     - 3
     - 34.734
     - 47.734
     - 47.734
     - every figure printed
   * - ss_cold
     - 4
     - 35.239
     - 47.739
     - 47.739
     - every figure printed
   * - ss_cold
     - 5
     - 35.234
     - 47.735
     - 47.735
     - every figure printed
   * - ss_cold
     - 6
     - 34.739
     - 47.739
     - 47.739
     - every figure printed
   * - ss_cold
     - 7
     - 35.241
     - 47.741
     - 47.741
     - every figure printed
   * - ss_cold
     - 8
     - 34.736
     - 47.736
     - 47.736
     - every figure printed
   * - tt
     - 1
     - 34.049
     - 47.049
     - 47.049
     - every figure printed
   * - tt
     - 2
     - 34.029
     - 47.029
     - 47.029
     - every figure printed
   * - tt
     - 3
     - 34.038
     - 47.038
     - 47.038
     - every figure printed
   * - tt
     - 4
     - 34.040
     - 47.040
     - 47.040
     - every figure printed
   * - tt
     - 5
     - 34.038
     - 47.038
     - 47.038
     - every figure printed
   * - tt
     - 6
     - 34.039
     - 47.039
     - 47.039
     - every figure printed
   * - tt
     - 7
     - 34.039
     - 47.039
     - 47.039
     - every figure printed
   * - tt
     - 8
     - 34.039
     - 47.039
     - 47.039
     - every figure printed
