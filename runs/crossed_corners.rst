Crossed corners
===============

Each block's short bench was run once, outside CI, at the crossings of the specification's ranges
(1.14 to 1.26 V, -40 to 85 C, the kit's process, resistor and capacitor corners): slow and cold at the
high supply, fast and hot at the low supply, the two skewed processes at both ends, and passives
against transistors. The locked corners stay as they are. All figures are from the schematic of commit
4ddc7bd's cells (followers at 200 uA, trkb stage 22u/28u, connect switch 8u), run on 2026-12-20; th_hd3,
cmp_memory and clkgen were run again on 2026-12-21 on commit 4fa8cd0, whose clock generator takes its
release from the sequencer and whose stand-in clock follows it (the other blocks did not change), with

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
     - hd3_dbc -46.35, vterm_v 1.337, held_peak_mv 163.6
     - NOT HELD
   * - th_hd3
     - ff_lv_hot
     - hd3_dbc -59.41, vterm_v 1.195, held_peak_mv 158.3
     - held
   * - th_hd3
     - sf_lv_cold
     - hd3_dbc -47.3, vterm_v 1.208, held_peak_mv 158.2
     - held
   * - th_hd3
     - sf_hv_hot
     - hd3_dbc -53.82, vterm_v 1.316, held_peak_mv 161.8
     - held
   * - th_hd3
     - fs_lv_cold
     - hd3_dbc -54.61, vterm_v 1.205, held_peak_mv 159.3
     - held
   * - th_hd3
     - fs_hv_hot
     - hd3_dbc -58.27, vterm_v 1.328, held_peak_mv 160.6
     - NOT HELD
   * - th_hd3
     - ss_cold_bcs
     - hd3_dbc -48.36, vterm_v 1.224, held_peak_mv 160.9
     - held
   * - th_hd3
     - ff_hot_wcs
     - hd3_dbc -57.85, vterm_v 1.327, held_peak_mv 157.2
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
     - av 3.742, pair_headroom 0.2355, tail_headroom 0.223, decision_1mv_ps 355.1, tau_ns 0.8258
     - held
   * - cmp_block
     - ff_lv_hot
     - av 2.818, pair_headroom 0.003352, tail_headroom 0.144, decision_1mv_ps 262.7, tau_ns 0.6544
     - held
   * - cmp_block
     - sf_lv_cold
     - av 3.615, pair_headroom 0.1789, tail_headroom 0.1582, decision_1mv_ps 359.2, tau_ns 0.6871
     - held
   * - cmp_block
     - sf_hv_hot
     - av 2.862, pair_headroom 0.1902, tail_headroom 0.1291, decision_1mv_ps 301.2, tau_ns 0.7064
     - held
   * - cmp_block
     - fs_lv_cold
     - av 3.607, pair_headroom 0.04117, tail_headroom 0.2392, decision_1mv_ps 324.7, tau_ns 0.7257
     - held
   * - cmp_block
     - fs_hv_hot
     - av 2.865, pair_headroom 0.05196, tail_headroom 0.2134, decision_1mv_ps 269.4, tau_ns 0.7433
     - held
   * - cmp_block
     - ss_cold_bcs
     - av 3.316, pair_headroom 0.1798, tail_headroom 0.2077, decision_1mv_ps 448.9, tau_ns 0.6879
     - held
   * - cmp_block
     - ff_hot_wcs
     - av 3.12, pair_headroom 0.05514, tail_headroom 0.16, decision_1mv_ps 234, tau_ns 0.7682
     - held
   * - cmp_memory
     - ss_hv_cold
     - memory_mv 0.035, av 3.748
     - held
   * - cmp_memory
     - ff_lv_hot
     - memory_mv 0.0374, av 2.816
     - held
   * - cmp_memory
     - sf_lv_cold
     - memory_mv 0.0365, av 3.65
     - held
   * - cmp_memory
     - sf_hv_hot
     - memory_mv 0.0343, av 2.865
     - held
   * - cmp_memory
     - fs_lv_cold
     - memory_mv 0.0375, av 3.625
     - held
   * - cmp_memory
     - fs_hv_hot
     - memory_mv 0.0373, av 2.864
     - held
   * - cmp_memory
     - ss_cold_bcs
     - memory_mv 0.0293, av 3.374
     - held
   * - cmp_memory
     - ff_hot_wcs
     - memory_mv 0.047, av 3.102
     - held
   * - bias_block
     - ss_hv_cold
     - vbn_settle_ns 13.81, vbp_settle_ns 10.49, vrl_settle_ns 4.64, vrl_v 0.8549
     - held
   * - bias_block
     - ff_lv_hot
     - vbn_settle_ns 16.11, vbp_settle_ns 12.81, vrl_settle_ns 4.647, vrl_v 0.7763
     - held
   * - bias_block
     - sf_lv_cold
     - vbn_settle_ns 13.78, vbp_settle_ns 10.73, vrl_settle_ns 4.633, vrl_v 0.7748
     - held
   * - bias_block
     - sf_hv_hot
     - vbn_settle_ns 15.92, vbp_settle_ns 13.04, vrl_settle_ns 4.654, vrl_v 0.857
     - held
   * - bias_block
     - fs_lv_cold
     - vbn_settle_ns 13.84, vbp_settle_ns 10.14, vrl_settle_ns 4.634, vrl_v 0.7743
     - held
   * - bias_block
     - fs_hv_hot
     - vbn_settle_ns 16.06, vbp_settle_ns 12.38, vrl_settle_ns 4.654, vrl_v 0.8569
     - held
   * - bias_block
     - ss_cold_bcs
     - vbn_settle_ns 12.95, vbp_settle_ns 10.09, vrl_settle_ns 4.276, vrl_v 0.7778
     - held
   * - bias_block
     - ff_hot_wcs
     - vbn_settle_ns 16.92, vbp_settle_ns 13.29, vrl_settle_ns 4.978, vrl_v 0.8535
     - held
   * - clkgen
     - ss_hv_cold
     - phase_pulses 1, gate_fall_ps 16.66, clock_mw 5.275
     - held
   * - clkgen
     - ff_lv_hot
     - phase_pulses 1, gate_fall_ps 19.26, clock_mw 4.646
     - held
   * - clkgen
     - sf_lv_cold
     - phase_pulses 1, gate_fall_ps 18.32, clock_mw 4.423
     - held
   * - clkgen
     - sf_hv_hot
     - phase_pulses 1, gate_fall_ps 18.34, clock_mw 5.49
     - held
   * - clkgen
     - fs_lv_cold
     - phase_pulses 1, gate_fall_ps 18.96, clock_mw 4.426
     - held
   * - clkgen
     - fs_hv_hot
     - phase_pulses 1, gate_fall_ps 19.02, clock_mw 5.489
     - held
   * - clkgen
     - ss_cold_bcs
     - phase_pulses 1, gate_fall_ps 18.18, clock_mw 4.261
     - held
   * - clkgen
     - ff_hot_wcs
     - phase_pulses 1, gate_fall_ps 16.05, clock_mw 5.781
     - held

What each bench asks of its block:

- th_hd3: HD3 <= -45 dBc and no device pair above 1.32 V
- sf_block: follower current source out of triode at the tone's peak
- cmp_block: preamplifier pair and tail out of triode, decision at 1 mV within its 500 ps slot
- cmp_memory: memory_mv <= 0.1 mV
- bias_block: every bias within 20 ns of bias_en (the sequencer waits 10 clk500 cycles)
- clkgen: exactly one pulse a channel cycle on every phase line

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
at three crossings with the 1.26 V supply: 1.337 V gate-source on xrbp at ss_hv_cold, 1.328 V
gate-drain on xcdp at fs_hv_hot and 1.327 V gate-drain on xcdn at ff_hot_wcs. At 1.26 V the rule
leaves 60 mV above vdd. trkb's driver kicks trkb about 75 mV above vdd through its own NMOS as trk
rises, and the kick capacitor carries trkb's rise onto conp after trk has fallen. The rule holds at
the locked ff_hot corner by 2 mV (1.318 V). ss_hv_cold and fs_hv_hot are kept as the row
th_stress_crossed in ``signoff/jewsa_cross.toml``, which CI runs; ff_hot_wcs is listed in
``signoff/pending``. Attempts at ss_hv_cold: 1.354 V in the first crossed run (10u/10u trkb stage),
1.351 V with 16u/20u and 1.339 V with 22u/28u.

Everything else held. The thinnest margins: HD3 -46.4 dBc at ss_hv_cold; the preamplifier pair's
headroom dips to 3 mV at ff_lv_hot at the start of each evaluation, when the latch draws its input
pair's channel charge through the storage capacitors (41 mV at fs_lv_cold, where review R16 found it
in triode); the decision at 1 mV takes 449 ps at ss_cold_bcs, inside its 500 ps slot.

Earlier crossed runs, on the cells before this issue's last changes, found the preamplifier pair in
triode at fs_lv_cold, mended in the comparator's rework (R16), and the stress above at ss_hv_cold and
fs_hv_hot. Those cells are gone, so only their stress figure at ss_hv_cold is repeated here.
