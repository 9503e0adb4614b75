Crossed corners
===============

Each block's short bench was run once, outside CI, at the crossings of the specification's ranges
(1.14 to 1.26 V, -40 to 85 C, the kit's process, resistor and capacitor corners): slow and cold at the
high supply, fast and hot at the low supply, the two skewed processes at both ends, and passives
against transistors. The locked corners stay as they are. All figures are from the schematic of the
cells of commit 8b61f4e (the storage that holds no input), run on 2026-12-21 with

    signoff sim benches/blocks/crossed.toml BENCH --corner CROSSING --out build/x/BENCH_CROSSING

for the benches th_hd3, sf_block, cmp_block, cmp_memory, bias_block and clkgen. The table below is
written by ``python3 benches/blocks/crossed_record.py build/x`` from those run folders.

===========  =======  ======  ===========  =====================
Crossing     Process  Supply  Temperature  Resistors, capacitors
===========  =======  ======  ===========  =====================
ss_hv_cold   ss       1.26 V  -40 C        typical
ff_lv_hot    ff       1.14 V  85 C         typical
sf_lv_cold   sf       1.14 V  -40 C        typical
sf_hv_hot    sf       1.26 V  85 C         typical
fs_lv_cold   fs       1.14 V  -40 C        typical
fs_hv_hot    fs       1.26 V  85 C         typical
ss_cold_bcs  ss       1.14 V  -40 C        bcs
ff_hot_wcs   ff       1.26 V  85 C         wcs
===========  =======  ======  ===========  =====================

.. list-table::
   :header-rows: 1
   :widths: 12 12 56 10

   * - Block bench
     - Crossing
     - Figures
     - Held
   * - th_hd3
     - ss_hv_cold
     - hd3_dbc -74, vterm_v 1.334, held_peak_mv 165.1
     - NOT HELD
   * - th_hd3
     - ff_lv_hot
     - hd3_dbc -78.77, vterm_v 1.193, held_peak_mv 158.3
     - held
   * - th_hd3
     - sf_lv_cold
     - hd3_dbc -67.58, vterm_v 1.202, held_peak_mv 159.3
     - held
   * - th_hd3
     - sf_hv_hot
     - hd3_dbc -70.34, vterm_v 1.313, held_peak_mv 161.4
     - held
   * - th_hd3
     - fs_lv_cold
     - hd3_dbc -60.81, vterm_v 1.203, held_peak_mv 160.1
     - held
   * - th_hd3
     - fs_hv_hot
     - hd3_dbc -68.25, vterm_v 1.326, held_peak_mv 163.5
     - NOT HELD
   * - th_hd3
     - ss_cold_bcs
     - hd3_dbc -58.08, vterm_v 1.219, held_peak_mv 161.3
     - held
   * - th_hd3
     - ff_hot_wcs
     - hd3_dbc -69.26, vterm_v 1.323, held_peak_mv 161.7
     - NOT HELD
   * - sf_block
     - ss_hv_cold
     - source_headroom_mv 179.3, gain_mid 0.8315, follower_vsg_mv 681.1
     - held
   * - sf_block
     - ff_lv_hot
     - source_headroom_mv 185.3, gain_mid 0.8225, follower_vsg_mv 508.6
     - held
   * - sf_block
     - sf_lv_cold
     - source_headroom_mv 152.1, gain_mid 0.8226, follower_vsg_mv 587
     - held
   * - sf_block
     - sf_hv_hot
     - source_headroom_mv 262.5, gain_mid 0.8285, follower_vsg_mv 551
     - held
   * - sf_block
     - fs_lv_cold
     - source_headroom_mv 101.3, gain_mid 0.823, follower_vsg_mv 639.4
     - held
   * - sf_block
     - fs_hv_hot
     - source_headroom_mv 205.9, gain_mid 0.83, follower_vsg_mv 608.4
     - held
   * - sf_block
     - ss_cold_bcs
     - source_headroom_mv 75.47, gain_mid 0.8229, follower_vsg_mv 666.2
     - held
   * - sf_block
     - ff_hot_wcs
     - source_headroom_mv 289.8, gain_mid 0.8278, follower_vsg_mv 523.3
     - held
   * - cmp_block
     - ss_hv_cold
     - av 2.562, pair_headroom 0.4058, tail_headroom 0.1104, decision_1mv_ps 349.9, tau_ns 0.6027
     - held
   * - cmp_block
     - ff_lv_hot
     - av 2.188, pair_headroom 0.1678, tail_headroom 0.03717, decision_1mv_ps 264.8, tau_ns 0.4198
     - held
   * - cmp_block
     - sf_lv_cold
     - av 2.424, pair_headroom 0.351, tail_headroom 0.04681, decision_1mv_ps 361.6, tau_ns 0.4619
     - held
   * - cmp_block
     - sf_hv_hot
     - av 2.2, pair_headroom 0.3671, tail_headroom 0.01853, decision_1mv_ps 296.1, tau_ns 0.4653
     - held
   * - cmp_block
     - fs_lv_cold
     - av 2.478, pair_headroom 0.2009, tail_headroom 0.1265, decision_1mv_ps 330.7, tau_ns 0.5167
     - held
   * - cmp_block
     - fs_hv_hot
     - av 2.237, pair_headroom 0.2204, tail_headroom 0.1032, decision_1mv_ps 272.9, tau_ns 0.5166
     - held
   * - cmp_block
     - ss_cold_bcs
     - av 2.269, pair_headroom 0.3461, tail_headroom 0.09553, decision_1mv_ps 452.1, tau_ns 0.5001
     - held
   * - cmp_block
     - ff_hot_wcs
     - av 2.427, pair_headroom 0.2215, tail_headroom 0.0528, decision_1mv_ps 231.9, tau_ns 0.4928
     - held
   * - cmp_memory
     - ss_hv_cold
     - memory_mv 0.0282, av 2.545
     - held
   * - cmp_memory
     - ff_lv_hot
     - memory_mv 0.0202, av 2.164
     - held
   * - cmp_memory
     - sf_lv_cold
     - memory_mv 0.0386, av 2.431
     - held
   * - cmp_memory
     - sf_hv_hot
     - memory_mv 0.0189, av 2.173
     - held
   * - cmp_memory
     - fs_lv_cold
     - memory_mv 0.0245, av 2.476
     - held
   * - cmp_memory
     - fs_hv_hot
     - memory_mv 0.0182, av 2.213
     - held
   * - cmp_memory
     - ss_cold_bcs
     - memory_mv 0.0209, av 2.315
     - held
   * - cmp_memory
     - ff_hot_wcs
     - memory_mv 0.0315, av 2.384
     - held
   * - bias_block
     - ss_hv_cold
     - vbn_settle_ns 12.01, vbp_settle_ns 9.382, vrl_settle_ns 4.64, vrl_v 0.8549
     - held
   * - bias_block
     - ff_lv_hot
     - vbn_settle_ns 13.71, vbp_settle_ns 10.71, vrl_settle_ns 4.647, vrl_v 0.7763
     - held
   * - bias_block
     - sf_lv_cold
     - vbn_settle_ns 11.94, vbp_settle_ns 9.487, vrl_settle_ns 4.633, vrl_v 0.7748
     - held
   * - bias_block
     - sf_hv_hot
     - vbn_settle_ns 13.56, vbp_settle_ns 11.03, vrl_settle_ns 4.654, vrl_v 0.857
     - held
   * - bias_block
     - fs_lv_cold
     - vbn_settle_ns 11.98, vbp_settle_ns 8.947, vrl_settle_ns 4.634, vrl_v 0.7743
     - held
   * - bias_block
     - fs_hv_hot
     - vbn_settle_ns 13.69, vbp_settle_ns 10.4, vrl_settle_ns 4.654, vrl_v 0.8569
     - held
   * - bias_block
     - ss_cold_bcs
     - vbn_settle_ns 11.22, vbp_settle_ns 9.09, vrl_settle_ns 4.276, vrl_v 0.7778
     - held
   * - bias_block
     - ff_hot_wcs
     - vbn_settle_ns 14.58, vbp_settle_ns 11.14, vrl_settle_ns 4.978, vrl_v 0.8535
     - held
   * - clkgen
     - ss_hv_cold
     - phase_pulses 1, gate_fall_ps 28.04, clock_mw 6.016
     - held
   * - clkgen
     - ff_lv_hot
     - phase_pulses 1, gate_fall_ps 27.4, clock_mw 5.323
     - held
   * - clkgen
     - sf_lv_cold
     - phase_pulses 1, gate_fall_ps 28.11, clock_mw 5.036
     - held
   * - clkgen
     - sf_hv_hot
     - phase_pulses 1, gate_fall_ps 26.74, clock_mw 6.289
     - held
   * - clkgen
     - fs_lv_cold
     - phase_pulses 1, gate_fall_ps 27.3, clock_mw 5.058
     - held
   * - clkgen
     - fs_hv_hot
     - phase_pulses 1, gate_fall_ps 29.81, clock_mw 6.293
     - held
   * - clkgen
     - ss_cold_bcs
     - phase_pulses 1, gate_fall_ps 26.58, clock_mw 4.855
     - held
   * - clkgen
     - ff_hot_wcs
     - phase_pulses 1, gate_fall_ps 28.36, clock_mw 6.624
     - held

What each bench asks of its block:

- th_hd3: HD3 <= -45 dBc and no device pair above 1.32 V
- sf_block: follower current source out of triode at the tone's peak
- cmp_block: preamplifier pair and tail out of triode, decision at 1 mV within its 500 ps slot
- cmp_memory: memory_mv <= 0.1 mV
- bias_block: every bias within 20 ns of bias_en (the sequencer waits 10 clk500 cycles)
- clkgen: exactly one pulse a channel cycle on every phase line

What failed
-----------

The track-and-hold's stress rule (no gate-source, gate-drain or drain-source voltage above 1.32 V) fails
at the three crossings with the 1.26 V supply: 1.334 V at ss_hv_cold, 1.326 V at fs_hv_hot and 1.323 V
at ff_hot_wcs. At 1.26 V the rule leaves 60 mV above vdd. trkb's driver kicks trkb about 75 mV above
vdd through its own NMOS as trk rises, and the kick capacitor carries trkb's rise onto conp after trk
has fallen. ss_hv_cold and fs_hv_hot are kept as the row th_stress_crossed in
``signoff/jewsa_cross.toml``, which CI runs; ff_hot_wcs is listed in ``signoff/pending``. Attempts at
ss_hv_cold, on the cells before this record: 1.354 V in the first crossed run (10u/10u trkb stage),
1.351 V with 16u/20u and 1.339 V with 22u/28u.

Everything else held. The thinnest margins: HD3 -58.1 dBc at ss_cold_bcs; the preamplifier tail's
headroom 19 mV at sf_hv_hot (it was 16 mV into triode there before the bias went to 5 uA per um);
the decision at 1 mV takes 452 ps at ss_cold_bcs, inside its 500 ps slot; the follower's current
source keeps 75 mV at ss_cold_bcs at the 200 mV tone's peak; the storage memory is 0.039 mV at
sf_lv_cold, where a pulse closes 17 % of the stored error.

Earlier crossed runs, on the cells before the storage that holds no input, found the same stress
failures (1.337, 1.328 and 1.327 V), HD3 down to -45.8 dBc at sf_lv_cold, and the preamplifier pair
in triode at fs_lv_cold, mended in the comparator's second cut (R16). The first runs of this cut
found the tail in triode at sf_hv_hot and two pulses a cycle on an equalise line at ss_cold_bcs,
both mended (design failures).
