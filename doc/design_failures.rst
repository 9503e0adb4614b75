Design failures
===============

Each entry is a failure met while designing the first cut, its cause and the fix. Figures come from
the block benches named, on the schematic.

Track-and-hold
--------------

- **Bottom plate floating at track start.** The bottom-plate switch was driven from the boosted gate and
  the plate reset from trkb, so the plate floated when tracking began and fell to -0.47 V, leaving the
  gate near 0.5 V. The bottom plate is now tied to the input by an NMOS on trk.
- **Charge dumped into the bottom plate.** The gate of the top-plate PMOS was pulled down into the
  floating bottom plate. It is now pulled to the input.
- **Bootstrap capacitor draining into vdda.** One recharge PMOS gated by the boosted gate let the top
  plate drain before the gate rose, and VGS fell to about 0.85 vdda. A trk-gated PMOS in series blocks it.
- **Slow gate fall (30 to 40 ps).** The top-plate PMOS stayed on while the pull-down fought the bootstrap
  capacitor. A trkb coupling capacitor with an NMOS pull-up now turns it off first, with a 16u pull-down.
- **HD3 of -50 dBc at ss_cold.** A 2u bottom-plate switch lagged the 1.7 GHz input and rippled VGS.
  It is 6u now (about -68 dBc in the block bench).
- **Gate pre-charge fighting the pull-down.** A pre-charge NMOS from vdda on trk fought the pull-down at
  the sampling edge. It is a diode from trk now, which only conducts into the gate.
- **Bootstrap capacitor short after the hold.** With 2u and 1u recharge devices it was 14 mV short of
  vdda after 1.75 ns. 8u and 3u bring it within 2 mV.
- **6 GHz target at ss_cold not reached.** 5.27 GHz with a 4u switch (the 3 GHz limit holds). A 5u
  switch reaches 6.3 GHz but raises the pedestal sigma to 0.67 mV and takes Ron*C_H to 15 ps, so the 4u
  switch stays.

Comparator
----------

- **Hysteresis from the SR latch.** A NAND SR latch on the StrongARM outputs loaded them according to its
  state and gave 5 to 8 mV of hysteresis at the channel input. Isolation inverters with equal loads now
  feed a NOR SR latch, and the hysteresis is below 0.1 mV.
- **Systematic offset from unequal inverter loads.** 0.27 mV at ff_hot, removed by matching the load on
  the two isolation inverters.
- **Slow decision at ss_cold.** 530 ps in the first cut, from slow regeneration near mid-rail and a
  three-stage NAND path. vrl at 0.8 V, L = 0.18u cross-coupled NMOS and a direct pull-down of dout from
  the reset side bring it to 350 ps, against a 300 ps target. The decision still ends inside its
  500 ps slot.
- **Memory of the previous sample.** 0.65 to 0.71 mV with 294 fF of storage and fast reset switches,
  because the preamplifier output had not settled from the previous sample when az stored it. 433 fF
  with smaller switches averages over several cycles and cuts it to 0.24 to 0.43 mV.
- **Slow auto-zero after wake.** The storage capacitors settle through the 2.1 kohm preamplifier load
  with a time constant near 1.4 ns, so a 250 ps az pulse closes only about 16 % of an error per cycle,
  and four cycles after rc_run would leave half of a stored error. The clock generator now holds az
  and eq high in every channel while the ring is halted, so the comparators auto-zero continuously on
  equalised hold nodes while the bias settles.

Clock generator
---------------

- **Slow flip-flop output.** An AOI latch with series set and clear devices took 280 ps from clock to
  output at tt, cut trk pulses to 114 ps and gave trk1 a runt every cycle. The output stage is now a
  latch set and cleared through single devices with a keeper, and ckn is delayed by three gates to
  centre its window.
- **Two-hot ring at ss_cold.** The same latch missed its edge at ss_cold. Fixed by the single-device
  latch, which brought clock-to-Q on the fall to about 160 ps.
- **Short trk pulses.** ckn was high for 210 of 500 ps because of a weak NAND pull-up. The clock NAND
  and buffers were rebalanced; trk is now 235 to 244 ps wide.
- **Slow recovery from zero-hot at ss_cold.** Five edges, because the stage-0 input path missed the
  next edge. It is one complex gate now and recovers in one edge.
- **Release inside the high clock phase.** Found by reasoning: a release inside the high phase could
  flip stages 0 and 1 against a pending evaluation. Their inputs are now gated by run.
- **Clock stopping high after rc_run falls.** Found by reasoning: the latched enable could leave the
  ring clock high with dynamic nodes floating. The enable is now cleared directly by rc_run.
- **Track drivers sized for the wrong load.** The drivers were sized for 30 fF, but the track-and-hold
  takes about 110 fF on trk and 100 fF on trkb with its bootstrap charge. In the clkgen bench at ss_cold
  trk fell in 38 ps and the switch gate in 20.8 ps. Larger drivers give 27 ps and 17.7 ps.

Macro
-----

- **dclk on the edge of its word.** At ss_cold the macro bench showed 26 decisions of channel 3 moving
  within 50 ps of dclk. Each channel's decision time spreads by 300 to 400 ps with the input's size and
  grows at ss_cold, so a word is stable for only about 280 ps there, and the ring's own edge sat at the
  start of that gap. jw_dclk now delays dclk by about 90 ps at tt and 115 ps at ss_cold. A first try
  at such a delay was judged at tt while the cold-wake fault below still disturbed the decisions, and
  was wrongly taken out.
- **Wrong decisions for the first 16 ns after a cold wake.** Up to 18 mV of apparent offset after
  ready. vrl rested at vss in power-down, so the latch inputs woke about 0.8 V below their level and
  the divider needed about 10 ns to pull them and the storage capacitors back, while the bias also
  settled for about 15 ns against a 12 ns wait. vrl now rests at vdda with the preamplifier outputs, so
  the wake carries it close to its level, and the sequencer waits 10 clk500 cycles for the bias.

- **Offset search chasing a moving target.** The first cmp_offset runs gave 2.6 mV sigma at tt, with
  the input gain spread from 2.2 to 5.9 and many results stuck near +-2 mV. The ring started from a
  halted auto-zero with the hold nodes at their power-up level (about 0.5 V), so the stored offset
  belonged to another common mode and was still walking back at about 16 % a cycle while the search
  ran. The bench now starts the hold nodes at their working level, which gives 1.7 mV sigma on ten
  samples. The same slow walk remains in the macro after a cold power-up, and it is listed as open.
- **Decisions leaking into the stored offset.** With a constant input the stored offset still drifts by
  about 0.3 mV a cycle at the preamplifier output while the decisions stay on one side. The latch
  kicks its floating inputs on each decision, and the reset switches take back only about 16 % of that
  each cycle, so the storage integrates the decisions. It inflates the offset law error (0.6 mV sigma
  on ten samples at tt, against 1 mV at 3 sigma), and it is listed as open.

Sequencer and benches
---------------------

- **Double clock edges in d_cosim.** With separate low and high thresholds the adc_bridge passes an
  unknown state between them, and Icarus counts both 0 to x and x to 1 as rising edges, so every
  count ran twice as fast. The bridge now has one threshold at vdd/2.
- **Port order of the cosimulated vectors.** The d_cosim vectors map their first node to the most
  significant bit. The bridges list en, rst_n, clk and ready, rc_run, bias_en in that order.

Second cut: storage that forgets, wake, stress and CI cost
----------------------------------------------------------

Failures met while mending the first cut after its review (R5 to R18). Figures are from the
schematic, at the corner and bench named.

- **Auto-zero too close to the latch reset.** With az in the slot after the decision, the reset's kick
  on the floating latch inputs and the preamplifier's recovery were still moving when az closed, so
  the stored value kept part of each decision (drift of 0.006 mV a cycle at constant input, cmp_wake).
  jw_azeq now starts az about 100 ps into the clock's high half of the slot after the equalise slot,
  340 to 420 ps after the latch clock falls (drift below 0.0011 mV a cycle at all three corners).
- **Auto-zero pulse that vanished.** A start delay of one long inverter driving a 2u one left no
  overlap with the clock's high half at ss_cold. The delay is two small inverters now, and the pulse
  is 110 to 166 ps wide over the corners.
- **Equalise level with the track edge.** eq was p or az through a NOR and an inverter after az, so it
  fell in the same gate count as trk rose, and at ss_cold it shorted the hold pair for the first 80 ps
  of the 250 ps track: th_hd3 gave -41 dBc there in CI. eq is now one NAND of pb, n5 = nand(gck, l)
  and run, three gates after the clock's gb against six for trk (105 ps before trk at ss_cold).
- **Auto-zero runt from a shared gate.** Driving that eq NAND from az's own n4 node narrowed n4's
  110 ps pulse at ss_cold, and az peaked at 0.8 V (clkgen phase_pulses 0 at ss_cold). eq has its own
  NAND (n5) now, and az is 140 ps wide at ss_cold with azb reaching 0.03 V.
- **Track start late behind trkb.** The hold switch's gate only lifts once trkb has released the
  pull-down and the bootstrap's bottom plate. trkb fell 70 ps behind trk at ss_cold through a 10u NMOS,
  leaving about 80 ps of real track. The trkb stage is 22u/28u with a 13u stage before it now.
- **Follower slewing into a larger preamplifier.** The preamplifier pair grew from 30u to 48u for gain.
  With 100 uA the follower output still carried 6 % of the previous sample at the decision, and that
  settling, which depends on the step, gave held-sample HD3 of -43 dBc at ss_cold while the hold nodes
  themselves gave -55 dBc. The followers carry 150 uA now (-47 dBc, CM 0.18 V: -46 dBc).
- **Offset search whose steps no longer halved.** cmp_offset integrated its step over the eq pulse,
  which became about 1.5 slots wide when eq started to cover az, so the steps shrank by 2^-1.5 a window
  and the search could not come back: every decision was 1 in CI (42 of 60 runs gave no value). The
  window is the track pulse now, which is half a clock period at every corner.
- **Bracket judged in two measures.** The offset checker compared the search's final vd with inputs
  read at the pins, which also carry the other channels' kick (0.25 mV at tt), and refused good
  searches. It judges the bracket in vd now, with a slack of 0.1 mV, what the memory_mv row lets the
  storage keep of the last decision; one ss_cold sample disagreed with the input order by 27 uV.
- **Memory stimulus miscounted.** The cmp_memory counter was first clocked by eq, which was 1.5 slots
  wide and crossed its threshold twice at some corners. It counts lclk rises now.
- **Halted operating point failed at ss_cold.** With the ring halted the hold pairs and latch inputs
  float, and the operating point stopped with 'timestep too small'. A 1 Tohm shunt on every node
  (rshunt) sets it and draws about 1 pA a node.
- **Delay fit on the wrong branch.** With the track now ending about 325 ps after clk2g, the macro
  checker's delay fit wrapped to the branch a slot away. It unwraps to the branch nearest the median
  trk lag now.
- **Track-and-hold stress.** 1.40 V gate-drain and gate-source on the recharge and connect devices at
  ff_hot, CM 0.22 V (R15). The gate pre-charge diodes feed the pull-down's middle node now, the
  bottom-plate reset is 8u and the NMOS from vdda on conp is gone; th_stress is 1.22 to 1.27 V at
  tt and ss_cold.
- **Connect switch made wider.** A 12u connect switch was tried for a faster gate lift. It gave no
  HD3 gain at ss_cold and raised the track switch's gate-drain voltage to 1.33 V at ff_hot, so it is
  back at 8u (1.318 V).
- **trkb above the supply at the 1.26 V crossings.** trkb's driver kicks trkb about 75 mV above vdd as
  trk rises, and the kick capacitor carries trkb's rise onto conp after trk has fallen. At 1.26 V that
  is 1.326 to 1.339 V on xrbp, xcdp and xcdn against the 1.32 V rule (runs/crossed_corners.rst). Three
  sizings of the trkb stage did not mend it; it stands open in signoff/pending.
- **Macro runs past their time-out.** With fourteen runs on eight cores, every macro run (10 and
  20 ps steps alike) passed the bench's 45-minute time-out and gave no figure. The macro and macro_3g
  benches have 90 minutes now, for a CI machine twice as slow; the runs that judge a change are made
  with at most one run a core.
- **CI cost.** cmp_offset took 125 s a run with the whole clock generator, 60 runs a CI. The
  single-channel benches (cmp_offset, cmp_memory) and th_hd3 now take the channels' clocks from the
  product's clock gate and drivers with the ring in XSPICE (benches/standin_clock.sp), about 36 s a
  run; benches/blocks/cmp_offset_full.sp and th_hd3 against the whole generator check that stand-in.
- **A track that ends with clk2g stopped taken for a sample.** Once the sequencer timed the release
  (R19), the wake whose clk2g starts 30 ns after en ended its common-mode track with the clock
  stopped, and the macro checker refused that trk fall as a sample 38 ns after its clk2g edge, so
  wake gave no figure at tt. While clk2g runs every fall lies within a slot of the edge before it; a
  fall further on samples nothing, and the checker leaves it out now (test in the wake checker's
  tests).
- **Power-down bench probing nodes that were gone.** The clock generator's power-down block bench still
  listed nodes of an earlier cut (runaz, the ring control's ra to rc, the old equalise gates), and each
  failed measure kept the value before it, so those nodes went unjudged. The list names the present
  nodes now; the stack node between two off NMOS in the ring control floats near 1 V by design and is
  not on it.
- **CI cost, second cut.** After the stand-in clock, .ci/run still took 303 CPU-minutes. ngspice's own
  account of the macro showed 91 % of the time in evaluating the PSP devices and a fifth of the time
  points rejected by the truncation test on small gate charges, whose floor (chgtol, 10 fC) sat above
  most of them. The whole-macro benches and clkgen use 100 fC now, and the release counter left the
  clock generator (R19); CI took 220 CPU-minutes, still more than twice the budget (ci_budget).
- **Skew from the bench clock's breakpoints.** The pulse sources of the bench clocks put four
  breakpoints a clk2g period into the solver, and ngspice restarts its step at a tenth after each one.
  On 100 ns of the macro at tt this showed a skew of 0.40 ps alternating between channels, against
  0.06 ps in a run at reltol=1e-4, and a fifth of the time points. The benches' clocks come from
  benches/bench_clock.sp now, a tanh-edged source with no breakpoints and the same crossings and
  10-90 % time (0.04 ps at the same step, 0.05 ps at reltol=1e-4).
- **A bench clock 30 ps early.** The first bench_clock.sp wrote its edge's mid-point inline in the
  behavioural source's expression, as {delay + 15e-12}, and ngspice 45 gave a wave whose edges came
  30 ps early. The macro's rows still held, but at 3 GS/s the trk lines then fell about one slot after
  their clk2g edge and macro_3g gave no figure. The mid-point and the edge constant are .param lines
  now, with a known-answer test of the crossings (tests/cases/bench_clock.sp).
- **Channels split between two clk2g edges at 3 GS/s.** The macro checker gave each trk fall the clk2g
  edge just before it. At 3 GS/s the lag (about 330 ps) is one slot, so with 20 ps steps some falls came
  just after the next edge and were given it, and the word check refused the run. The checker takes the
  common lag within a slot first (circular mean over all falls) and gives each fall the edge nearest to
  it less that lag; a test puts channels 6 ps apart around a one-slot lag.
- **XSPICE's trtol.** Any XSPICE device (the sequencer's bridge, the stand-in ring) makes ngspice cut
  trtol from 7 to 1 for the whole circuit, which made the whole-macro benches' steps depend on the
  step cap alone. They set it back with 'set xtrtol=7' (benches/macro_solver.sp, with the accuracy of
  those settings); th_hd3, whose HD3 moved by 4.9 dB with it, keeps trtol 1.
- **The sleep bench stepping over its clocks.** With the breakpoint-free clock source and trtol 7, the
  sleep bench, whose step may grow to 1 ns through its 1 us sleeps, took steps longer than a clock
  period while the clocks ran: at ss_cold the macro never woke (ready_woke 0 V in the CI run of
  3cefb48), and at tt the current with the clocks running came out at 11 uA against 136 uA. A step
  cap of 20 ps through 2 us would cost more than it saves, so sleep keeps its finite pulse trains,
  whose breakpoints put a time point on every clock edge (ready_woke 1.14 V and 0.034 uA asleep at
  ss_cold with trtol 7).

Third cut: storage that holds no input
--------------------------------------

Failures met while mending the second cut after its review (R20 to R22). Figures are from the
schematic, in one-channel decks with the stand-in clock and 18 mV held at the input, unless a bench
is named.

- **Early equalise alone.** Shorting the hold pair from the clock edge that ends the decision slot,
  about 240 ps after lclk rises, still left 6.5 % of the sample on the preamplifier output at the
  middle of az at tt and 11 % at ss_cold, against 0.5 %. The hold pair itself settles in about 25 ps,
  but the follower output (100 ps into the 48u pair's gate) and the preamplifier output (170 ps)
  settle one after the other. A 24u, 0.13u pair at 640 uA with 1.2 kohm loads brought it to 0.5 % at
  ss_cold and below 0.1 % at tt and ff_hot. The pair's offset is stored, so its small area costs
  nothing, and the follower's current could stay at 200 uA (300 uA gave no more).
- **Latch reset still running in az at ss_cold.** With the 1u reset devices the latch took 260 ps
  after lclk fell to lift both sides at ss_cold, and its decision-dependent reset still moved the
  latch inputs by 1 to 2 mV (at the preamplifier output) during az. 3u and 2u reset devices and
  equalisers finish it in about 160 ps.
- **The first planted fault became the design.** The planted fault of the second cut wired the halt
  switches to the auto-zero pulse. With no input left at az, one pair of 6u switches serves the pulse
  and the halted ring, so the fault was replaced by a slip in the new equalise gate.
- **Channel 3 on the word clock's edge at 3 GS/s.** The preamplifier's gain fell from 3.2 to 2.4 at tt,
  and decisions on small inputs came about 10 ps later. At 3 GS/s six judged channel-3 decisions
  (4.5 to 7.3 mV) then moved within 31 ps of dclk, inside the checker's 50 ps window, where the
  earlier cells had 53 ps. At 2 GS/s the earliest dout0 change came 190 to 350 ps after dclk, so dclk
  is now about 40 ps later at every corner (a 0.3u first delay stage in jw_dclk).
- **Phase latches fed too late at ss_cold.** The first phase latches took the ring's phase outputs,
  which move 40 to 90 ps after gck falls at ss_cold. The latch then passed them only after the next
  rising edge, eq's two clock terms left a gap that the phase output no longer bridged, eq1 to eq3
  pulsed twice a cycle and az2 and az3 never pulsed (phase_pulses 2 at ss_cold, clkgen). The phase
  latches and jw_azeq now take each stage's static output q, which moves within the high half at
  every corner.
- **Auto-zero runt at ss_cold.** The 6u storage switches and their dummies put about 20 fF on each of
  az and azb. Through a NAND, a NAND and an inverter, and in the 100 ps between the delayed clock's
  rise and gck's fall at ss_cold, azb only fell to 0.56 V (0.29 V with larger drivers), and each
  pulse closed so little of the stored error that memory_check could not fit a share per pulse.
  azb now comes from one gate, and the pulse ends on ckd, the clock gate's ck4 two gates later,
  one to two gates before trk rises.
- **Auto-zero too early for the reset's kick.** With azb one gate after the delayed clock, the
  switches closed two gates earlier than before, while the reset's kick still showed on the
  preamplifier output (0.6 mV, decaying with its 100 ps time constant), and a held input of one
  sign shifted the threshold by 0.25 mV at ss_cold (cmp_memory). The delay is four gates again.
- **Preamplifier tail in triode at a crossing.** At 10 uA per um the 640 uA tail needed 128 um/0.5
  um of saturation voltage that the faster pair, with its higher gate-source voltage, no longer
  left: -16 mV of headroom at sf, 1.26 V, 85 C (cmp_block). The bias diode and the tails run at
  5 uA per um now (+18 mV there). The block bench's own bias diode had to follow, or it doubled
  the tail current.
- **Stand-in clock timed at tt.** The stand-in ring of the single-channel benches had fixed XSPICE
  delays, so its phases did not move with the corner (lclk falling to az rising 318 ps against the
  product's 246 ps at ss_cold). It now takes its timing from a chain of minimum inverters on gck,
  drives its phase lines through inverters sized like the ring's outputs (without them lclk0 rose
  44 ps early at tt) and carries the clock generator's wire loads, which it had left out
  (runs/standin_clock.rst).
- **Dummies closed before their switches opened.** With azb driven by an inverter from the NAND
  that also drove the dummies, each dummy closed about 30 ps before its switch opened and took no
  charge back. On 30 mismatch samples at tt the mean offset came to -0.71 mV against the +-0.5 mV
  row (-0.47 mV on another 30), with -0.07 mV nominal. The dummies are driven from azb now (mean
  +0.05 and -0.40 mV on the same two seed sets, sigma 1.16 and 1.36 mV).
- **Stale comparator pin loads in th_hd3.** Channels 1 to 3 of th_hd3 carry no comparator, and the
  capacitors on their az and azb lines (5 and 2 fF) were those of the earlier storage switches.
  jw_cmp's pins now take 6.4 to 9.0 fF on az and 11 to 17 fF on azb (AC at 1 GHz, tt). They load
  only those channels' drivers, and are now 8 and 14 fF. Channel 0's HD3 still moved with them,
  from -66.0 / -58.8 / -80.6 to -71.2 / -59.8 / -70.3 dBc at tt / ss_cold / ff_hot (CI runs of
  6bef273 and 706b375). Below -58 dBc the third harmonic of the held samples is under 0.25 mV,
  which a tenth of a picosecond of sampling instant moves by as much (runs/solver_accuracy.rst), so
  these figures say only that HD3 lies well below the limit.
