Design review
=============

The plan was reviewed before any circuit was drawn, by hand calculation and small numeric models. A second
reading of the plan and the specification added the cases R1 to R4. Each finding below changed the plan
or the design, and each is covered by a bench, a test or a pending item. Status is that of the
clean-clone CI run named in the README (CI 706b375: schematics, no layout drawn yet), unless a
record is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 14 10

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - DR1
     - A plain NMOS switch at ss_cold swings its overdrive from 0.19 to 0.42 V over a 100 mV per-side
       tone at CM 0.20 V, which puts held-sample HD3 near -40 dBc.
     - blocks th_hd3
     - One NMOS switch per side with a bootstrapped gate, sized for Ron*C_H near 20 ps.
     - th_hd3 at every corner
     - met: -71.2 / -59.8 / -70.3 dBc (tt / ss_cold / ff_hot); -52.7 dBc at ss_cold on the whole
       clock generator (runs/standin_clock.rst)
   * - DR2
     - The sampling pedestal is part of the channel offset and auto-zero can't remove it.
     - blocks cmp_offset
     - The pedestal gets its own budget line of 1.0 mV sigma, held by Ron*C_H near 20 ps.
     - cmp_offset prints v_ped_mv per sample
     - v_ped 0.53 mV sigma at tt and 0.46 mV at ss_cold on 30 samples each (budget 1.0 mV)
   * - DR3
     - The offset law referred to the preamp input misses the follower gain, the pedestal and the
       latch input capacitance, so the law error exceeds 1 mV at 3 sigma.
     - blocks oos_law
     - The law is written at the channel input, V_OS = v_ped + [dQ/(C_C + C_in) + V_OL]/A_V, with A_V
       from inp-inn to the latch inputs.
     - project row oos_law
     - met: 0.80 mV at 3 sigma on 30 samples at tt
   * - DR4
     - A common TSPC stage dips its held output at clock edges, so raw Q lines would fire a latch or
       bleed a sample through the equaliser.
     - blocks macro rows
     - Every phase line is glitch-free: trk and az gated with the inverted clock, lclk, eq and dclk
       from static stages.
     - project row phase_pulses
     - met: 1 at every corner
   * - DR5
     - ready can rise while dout still holds decisions taken before the channels auto-zeroed.
     - blocks wake_time
     - N_AZ is 4 clk500 cycles, two ring rotations.
     - wake (its latch-input preset was dropped with R13)
     - met: ready 38.1 / 38.2 / 37.9 ns after en, no wrong decision after it
   * - DR6
     - Gating the clock with rc_run stops the synchroniser that should reset the ring, and a runt at
       gating leaves it zero-hot or two-hot.
     - blocks pd_current, wake_time
     - rc_run low resets the ring asynchronously; the clock gate latches its enable while clk2g is low.
     - sleep and wake
     - met
   * - DR7
     - A sequencer run as d_cosim draws no supply current, and a running clk500 alone breaks 10 uA.
     - blocks pd_current
     - The row is judged with clocks stopped; the running-clock current is reported as idd_run_ua.
     - sleep with the sequencer's gate netlist
     - pending (sequencer gate netlist)
   * - DR8
     - The input CM range of 0.15 to 0.25 V fails at both ends (follower source and preamp tail
       headroom).
     - loses margin
     - CM is 0.20 V +- 20 mV and the follower n-wells are on vdda.
     - project rows th_hd3_cm at 0.18 and 0.22 V, block benches sf_block (source VSD) and cmp_block (tail headroom)
     - met: -61.0 dBc worst (ss_cold, 0.22 V); at the crossings (runs/crossed_corners.rst) the
       follower source keeps 152 mV or more and the preamplifier tail 19 mV (sf_hv_hot)
   * - DR9
     - The benches as first planned need about 315 CPU-minutes.
     - blocks CI
     - A budget of 150 CPU-minutes, one-channel cmp_offset runs of at most 100 ns; the review of
       the first cut set 100 CPU-minutes (R18).
     - .ci/run prints its wall time and CPU time
     - not met: 133 CPU-minutes and 1339 s (CI 706b375) against 100; pending as ci_budget
   * - R1
     - The radio lowers en and stops both clocks a nanosecond later. A synchroniser that needs clk500
       edges to see en fall would leave bias_en, rc_run and ready high through the sleep, and ready
       would be high at the next burst before the comparators have auto-zeroed.
     - blocks wake_time
     - en low clears the synchroniser and all three outputs asynchronously; release stays synchronous.
     - sleep stops the clocks within 1 ns of en falling (project row sleep_ready), wake does the same
       before its second wake
     - fixed
   * - R2
     - dclk has four stable gaps in a channel cycle, and three of them mix samples of two words. A
       checker that judges each channel without dclk can't see a wrong one.
     - blocks macro rows
     - dclk rises in the gap after dout3 settles and before dout0 changes, delayed to the middle of that
       gap. The macro checker captures dout only on dclk, refuses a word whose bits move within 50 ps
       of the edge, and phase_pulses counts dclk.
     - macro, tests of the macro checker
     - fixed
   * - R3
     - For a single tone an inverted input equals a delay of half a period (294 ps), which an unbounded
       delay fit absorbs, so every row would pass with every decision inverted.
     - blocks macro rows
     - The fit's delay, taken against each channel's own sampling edge (the fall of its trk line),
       must lie within 100 ps, and its gain must be positive; otherwise no figure is printed.
     - tests of the macro checker
     - fixed
   * - R4
     - In power-down one lclk could rest high with the latch inputs floating, and a latch output left
       undriven could make the SR latch draw current after a long sleep.
     - loses pd_current
     - Every lclk is an AND with run, so every latch rests in reset with its outputs driven. With the
       ring halted, az is also held high, which ties every latch input to vrl.
     - sleep, clkgen power-down bench
     - fixed

Review of the first cut
-----------------------

A review of the landed first cut added R5 to R18. R19 is the change of the clock generator's release
that R18's CPU budget led to; its cases were worked through here, in the same way, and no separate
reviewer read it. Status is that of the clean-clone CI run named in the README (schematic, no layout
drawn yet), unless a record is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 26 20 14

   * - Case
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R5
     - The offset storage forgot too slowly: decisions leaked into it and the wake level was half
       stored at ready.
     - Auto-zero moved to the clock's high half after the equalise slot, 340 to 420 ps after the
       latch clock falls (jw_azeq), with 250 fF C_C on the latch inputs and 2 % pulse switches, so
       each pulse stores little of the reset's kick and nothing of the decision; 6u halt switches
       store the working level while the ring is halted. R20 moved the pulse again and put one
       pair of 6u switches in place of the pulse and halt switches.
     - project row memory_mv (cmp_memory), oos_law, cmp_offset
     - met: memory_mv 0.019 / 0.073 / 0.010 mV (tt / ss_cold / ff_hot), its decision term 0.001 /
       0.002 / 0.002 mV and its start term 0.003 / 0.018 / 0.001 mV; oos_law 0.80 mV at 3 sigma
   * - R6
     - cmp_offset started its hold nodes at their working level.
     - No .ic: the bench starts from power-down, with the common-mode track and the halted auto-zero
       of the real release sequence.
     - cmp_offset, cmp_offset_mean
     - met: cmp_offset sigma 1.16 / 0.92 mV, mean 0.047 / 0.068 mV (tt / ss_cold, 30 samples each)
   * - R7
     - After a long sleep the halted auto-zero stored the offsets at a drifted common mode.
     - The sequencer first holds every channel in track of the input's common mode for one clk500
       cycle (cm_trk), then keeps the ring halted with az high for four more (8 ns) before ring_go,
       which the clock generator synchronises to gck (R19).
     - cmp_memory (hold nodes at 0.40 V), wake (second wake at 0.40 V), clkgen_release block bench
     - met: wake 38.1 / 38.2 / 37.9 ns with the second wake from 0.40 V, cmp_memory's start term
       0.003 / 0.018 / 0.001 mV from 0.40 V; 38.06 to 38.07 ns at tt and 38.24 to 38.26 ns at
       ss_cold on 8 mismatch samples each (runs/macro_mismatch.rst)
   * - R8
     - ready counted clk500 alone and could rise before the ring ran.
     - A ring flag set by a dclk edge, synchronised into clk500 and cleared with en; ready is held
       once set.
     - wake with clk2g 30 ns late in one wake
     - met: wake_ns 38.1 / 38.2 / 37.9 ns with clk2g 30 ns late in one wake
   * - R9
     - The wake's two clk500 phases were the same phase against clk2g.
     - Phases that differ by a non-multiple of 0.5 ns; the release (now ring_go with rc_run and
       cm_trk) swept over one clk2g period.
     - wake, clkgen_release block bench (24 releases a corner)
     - met (clkgen_release on the cells of 706b375, 2026-12-21): 24 releases one-hot with no runt at
       each of tt, ss_cold and ff_hot, the last within 0.12 ps of the synchroniser's edge
   * - R10
     - A partial clear could freeze the sequencer with ready high.
     - ready <= rc_run & (ready | (count_done & flag)).
     - rtl/jw_seq.sv; the sequencer's self-checking bench is the next issue's
     - fixed in RTL; bench pending (seq_tb)
   * - R11
     - The macro checker judged each channel at its own trk edge.
     - Judged on the nominal grid, clk2g edges plus one common delay; per-channel skew printed.
     - tests of the macro checker (a channel 60 ps late misses; both skew orders), project row macro_skew
     - met: skew 0.39 / 0.03 / 0.45 ps (macro, tt / ss_cold / ff_hot); 3.29 ps worst on 16 mismatch
       samples (runs/macro_mismatch.rst); the checker gives each fall its edge by the common lag, so that a lag of one slot at 3 GS/s keeps every channel on its own edge (test)
   * - R12
     - The offset checker printed an end point that never bracketed the trip point.
     - No value unless both decisions were seen and the end lies within the bracket (0.1 mV slack).
     - tests of the offset checker (stuck decision, out of range, end outside the bracket)
     - fixed
   * - R13
     - The wake bench's latch preset was gone before ready.
     - Dropped; R7 and R8 carry the wake stress.
     - wake
     - fixed
   * - R14
     - sleep_ready could pass with a dead ready; th_ac lacked whole channels and wires; deck-side
       measurements had no test.
     - Project row ready_woke; th_ac on four whole channels with the input wires; bandwidth and
       sleep measurements moved into tested scripts.
     - sleep, th_ac, tests of bandwidth_check and sleep_check
     - met: ready_woke 1.20 / 1.14 / 1.26 V (sleep); th_ac 5.97 / 5.13 / 6.36 GHz with four whole
       channels
   * - R15
     - Bootstrap stress up to 1.40 V on jw_th devices.
     - Pre-charge diodes behind the pull-down's protection device, 8u bottom-plate reset, the vdda
       NMOS on conp removed, connect switch kept at 8u.
     - project rows th_stress and th_stress_cm (th_hd3, stress_check)
     - met at the locked corners: 1.258 / 1.219 / 1.316 V worst over CM (th_hd3, tt / ss_cold /
       ff_hot); not met at the three crossings with the 1.26 V supply: 1.334 and 1.326 V at
       ss_hv_cold and fs_hv_hot (jewsa_cross in CI), 1.323 V at ff_hot_wcs
       (runs/crossed_corners.rst); pending
   * - R16
     - Preamplifier pair near triode at fs, 1.14 V, -40 C, CM 0.22 V.
     - Load and follower VSG cut; followers 24u at 200 uA.
     - cmp_block at the crossings (runs/crossed_corners.rst)
     - met: pair headroom 168 mV or more (ff_lv_hot), tail headroom 19 mV or more (sf_hv_hot)
       with the R20 preamplifier (cmp_block, runs/crossed_corners.rst, cells of 8b61f4e)
   * - R17
     - C_C bottom plate on the floating latch input.
     - Top plate on the latch input (jw_cmp).
     - layout and extracted cmp_offset (next issue)
     - fixed in the schematic; layout pending
   * - R18
     - CI took 310 CPU-minutes.
     - th_hd3, cmp_offset and cmp_memory on a stand-in clock of product cells with the ring in XSPICE;
       records only as long as their rows need; .tran 20p where it holds the figures; a 100 fC
       charge tolerance in the whole-macro benches and clkgen; the release counter out of the clock
       generator (R19); bench clocks without solver breakpoints, trtol 7 and a 20 ps step in the
       whole-macro benches, each setting measured against reltol=1e-4.
     - .ci/run prints its CPU time; README per-bench table
     - not met: 133 CPU-minutes (CI 706b375); 172 and 149 for the second cut, was 220 and 303
       before three recorded cuts (runs/ci_cost.rst); pending as ci_budget
   * - R19
     - The release counter, seven 24-device flip-flops on the 2 GHz clock, was a fifth of the
       macro's devices and ran all the time, and it counted gck: a clk2g that starts 30 ns after en
       restarted its 10 ns count, so that wake took 47 of the 50 ns.
     - The sequencer, which counts clk500 anyway, times cm_trk (one cycle from rc_run) and ring_go
       (four cycles after the track), and two stages on gck synchronise ring_go. The track and the
       halted auto-zero need no clock, so a late clk2g waits only for the synchroniser. Cases worked
       through: ring_go at a gck edge (the second stage has a whole cycle; clkgen_release sweeps it);
       en falling in the track (the sequencer clears both at once and rc_run clears the stages); a
       track that ends with clk2g stopped (the macro checker took it for a sample 38 ns late; it is
       no sample now, with a test).
     - wake, clkgen, macro, clkgen_release block bench, tests of the wake checker
     - met: wake 38.1 / 38.2 / 37.9 ns at tt / ss_cold / ff_hot (was 47.0 / 47.7 / 46.9), 38.06 to
       38.26 ns on 16 mismatch samples (runs/macro_mismatch.rst); 24 releases one-hot with no runt
       at each of tt, ss_cold and ff_hot (clkgen_release, cells of 706b375)

Review of the second cut
------------------------

A review of the landed second cut added R20 to R22. Status is that of the clean-clone CI run named
in the README (schematic, no layout drawn yet), unless a record is named.

.. list-table::
   :header-rows: 1
   :widths: 6 34 26 20 14

   * - Case
     - Failing case
     - Fix
     - Covered by
     - Status
   * - R20
     - The running auto-zero stored a share of the channel's own input: the preamplifier output
       still carried 8 to 26 mV of a 66 mV sample at az, so 18 mV held at the input walked the
       threshold 2.8 to 4.5 mV against it, and the memory bench's alternating pattern could not
       see it.
     - The hold pair is shorted from the clock edge that ends the decision slot (phase latches on
       the ring stages, jw_phase), the preamplifier is about twice as fast (24u, 0.13u pair at
       640 uA, 1.2 kohm loads), the latch reset is over about 160 ps after lclk falls at ss_cold,
       and one pair of 6u switches with half-size dummies serves the pulse and the halted ring,
       closing 18 to 64 % of the stored error a pulse. The pulse ends on the clock gate's ck4,
       just before the track pulse.
     - cmp_memory with a held phase (memory_mv, its held term), tests of memory_check on a
       synthetic storage that moves 2 % a pulse toward 18 % of the input (must fail), the planted
       fault in the equalise gate, clkgen's storage_lclk_az and storage_eq_az rows
     - met: 18 mV held for 3/alpha cycles and more moves the threshold 0.019 / 0.073 / 0.010 mV
       (memory_mv's held term, tt / ss_cold / ff_hot), a share of 0.10 / 0.41 / 0.06 % of the
       input against the 0.5 % allowed; storage_lclk_az 429 / 390 / 457 ps and storage_eq_az 698 /
       741 / 660 ps; the synthetic integrating storage fails memory_check (test); the planted fault
       gives memory_mv 0.31 mV at ss_cold
   * - R21
     - The stand-in ring of the single-channel benches was timed at tt, so at ss_cold and ff_hot
       the channel saw phases that the product does not have.
     - The stand-in takes its timing from a chain of minimum inverters on gck and drives its phase
       lines through inverters sized like the ring's outputs; the channel's own drivers stay the
       product's.
     - make standin-check (runs/standin_clock.rst), clkgen's timing rows
     - met on timing (runs/standin_clock.rst, 2026-12-21): every phase edge of channel 0 within 10 ps
       of the whole generator's at tt, ss_cold and ff_hot but az's fall at ss_cold (20 ps early);
       nominal offset within 0.07 mV and memory_mv within 0.006 mV. Open for HD3: at ss_cold the
       whole generator gives -52.7 dBc against -59.8 on the stand-in (-52.9 against -62.3 at
       reltol=1e-4), within the row on both, cause not found (pending as standin_hd3)
   * - R22
     - The running storage could drift from what the halted auto-zero stored, after cmp_offset had
       judged it.
     - With no input at az and a share of 18 to 64 % a pulse, the running store settles within a
       few cycles of release. cmp_offset's search starts about a channel cycle after the release
       and so judges the halted store; the walk record shows that the running store is the same.
     - make offset-walk (runs/offset_walk.rst): the 30 tt samples searched again after 150 ns
     - met (runs/offset_walk.rst, 2026-12-21, tt): the running store less the halted one is
       0.0035 mV on average, 0.034 mV sigma and -0.076 mV at worst over the 30 samples; each
       search's last step is about 0.016 mV
