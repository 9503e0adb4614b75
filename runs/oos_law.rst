Offset law attempts
===================

The project row oos_law holds the measured offset of each cmp_offset sample against the law
V_OS = v_ped + [dQ/(C_C + C_in) + V_OL]/A_V, at 3 sigma over 30 fixed-seed samples at tt, within 1 mV.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Design and bench
     - Figure (schematic)
     - Run
   * - 1
     - First cut of jw_cmp (433 fF storage, 1u/2u reset gates, 250 ps az), bench started with the hold
       nodes at their working level
     - 1.50 mV at 3 sigma (1.58 mV with a 29.5 ns run of the same bench)
     - ``signoff run signoff/jewsa.toml`` in ``.ci/run`` on a clean clone of 4625ddd, 2026-12-19, all 30
       tt samples of cmp_offset
   * - 2
     - Second cut of jw_cmp: 250 fF storage with its top plate on the latch input, 2 % pulse switches,
       6u halt switches, auto-zero moved 340 to 420 ps after the latch clock falls (jw_azeq), followers
       at 200 uA; bench from power-down (no .ic), the search windowed on the track pulse, the channel's
       clocks from the stand-in clock of product cells (benches/standin_clock.sp)
     - 0.46 mV at 3 sigma (mean 0.044 mV, sigma 0.152 mV); met
     - ``signoff run signoff/jewsa.toml`` in ``.ci/run`` on a clean clone of 665f8d5, 2026-12-20, all 30
       tt samples of cmp_offset
