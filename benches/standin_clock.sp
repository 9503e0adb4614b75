* Stand-in clock generator for the benches that need no whole macro
* The clock gate and each channel's pulse, latch-clock and auto-zero drivers are the product's
* cells, so every edge a channel sees is theirs. Only the ring, its counter and its control are
* XSPICE flip-flops on gck, timed as jw_clkgen at tt with the sequencer's cm_trk and ring_go
* from rc_run's clk500 edge: common-mode track to the fourth gck edge (one clk500 cycle), sync on
* the 22nd (ring_go 8 ns after the track's end, then two synchroniser edges), run 130 ps later,
* each phase 200 to 230 ps after its gck edge.

.subckt bench_ring clk2g rc_run gck ckn cm run p0 p1 p2 p3 dclk vdd vss

* CLOCK GATE (product cell)
xgate clk2g rc_run sync cmb gck ckn stop open vdd vss jw_clkgate

* RELEASE SEQUENCE AND RING (XSPICE)
* A thermometer of gck edges, cleared while the gate is closed: t4 ends the common-mode track,
* t22 is sync. The ring is one-hot once sync is high: stage 0 is set while halted, and its input
* refills the ring when stages 0 to 2 are all low, as in jw_ringctl.
aadc [gck open] [dgck dopen] ring_adc
aopenb dopen dclr ring_inv
a1 one dgck dnull dclr t1 t1b ring_dff
a2 t1 dgck dnull dclr t2 t2b ring_dff
a3 t2 dgck dnull dclr t3 t3b ring_dff
a4 t3 dgck dnull dclr t4 t4b ring_cmdff
a5 t4 dgck dnull dclr t5 t5b ring_dff
a6 t5 dgck dnull dclr t6 t6b ring_dff
a7 t6 dgck dnull dclr t7 t7b ring_dff
a8 t7 dgck dnull dclr t8 t8b ring_dff
a9 t8 dgck dnull dclr t9 t9b ring_dff
a10 t9 dgck dnull dclr t10 t10b ring_dff
a11 t10 dgck dnull dclr t11 t11b ring_dff
a12 t11 dgck dnull dclr t12 t12b ring_dff
a13 t12 dgck dnull dclr t13 t13b ring_dff
a14 t13 dgck dnull dclr t14 t14b ring_dff
a15 t14 dgck dnull dclr t15 t15b ring_dff
a16 t15 dgck dnull dclr t16 t16b ring_dff
a17 t16 dgck dnull dclr t17 t17b ring_dff
a18 t17 dgck dnull dclr t18 t18b ring_dff
a19 t18 dgck dnull dclr t19 t19b ring_dff
a20 t19 dgck dnull dclr t20 t20b ring_dff
a21 t20 dgck dnull dclr t21 t21b ring_dff
a22 t21 dgck dnull dclr dsync dsyncb ring_syncdff
aone dopen one ring_buf
anull dnull ring_zero
acm [dopen t4b] dcm ring_and
acmb dcm dcmb ring_inv
arun dsync drun ring_rundelay
ahalt drun dhalt ring_inv
ad0a [q0 q1 q2] dany ring_or
ad0 [dany dsync] d0 ring_nand
ad1 [q0 dsync] d1 ring_and
ar0 d0 dgck dhalt dnull q0 q0b ring_ringdff
ar1 d1 dgck dnull dhalt q1 q1b ring_ringdff
ar2 q1 dgck dnull dhalt q2 q2b ring_ringdff
ar3 q2 dgck dnull dhalt q3 q3b ring_ringdff
* word clock: high in slots 2 and 3 once the ring runs, about 90 ps after the ring's edge (jw_dclk)
aword0 [q1 q2] dd ring_or
aword dd dgck dnull dhalt dw dwb ring_ringdff
adclk [dw drun] ddclk ring_wordand
adac [dsync dcm dcmb drun q0 q1 q2 q3 ddclk] [sync cm cmb run p0 p1 p2 p3 dclk] ring_dac

.model ring_adc adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 1p fall_delay = 1p)
.model ring_dac dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} input_load = 1f t_rise = 40p t_fall = 40p)
.model ring_dff d_dff(clk_delay = 1p set_delay = 1p reset_delay = 1p rise_delay = 1p fall_delay = 1p)
.model ring_cmdff d_dff(clk_delay = 1p set_delay = 1p reset_delay = 1p rise_delay = 250p fall_delay = 250p)
.model ring_syncdff d_dff(clk_delay = 1p set_delay = 1p reset_delay = 1p rise_delay = 100p fall_delay = 100p)
.model ring_ringdff d_dff(clk_delay = 1p set_delay = 1p reset_delay = 1p rise_delay = 200p fall_delay = 170p)
.model ring_rundelay d_buffer(rise_delay = 130p fall_delay = 130p)
.model ring_buf d_buffer(rise_delay = 1p fall_delay = 1p)
.model ring_zero d_pulldown(load = 1f)
.model ring_inv d_inverter(rise_delay = 1p fall_delay = 1p)
.model ring_and d_and(rise_delay = 1p fall_delay = 1p)
.model ring_or d_or(rise_delay = 1p fall_delay = 1p)
.model ring_nand d_nand(rise_delay = 1p fall_delay = 1p)
.model ring_wordand d_and(rise_delay = 90p fall_delay = 90p)

.ends bench_ring

* ch0_clock: channel 0's drivers alone, with the other channels' loads on the shared lines
* ports: clk2g rc_run, channel 0's trk trkb eq az azb lclk, dclk, vdd vss
.subckt ch0_clock clk2g rc_run trk trkb eq az azb lclk dclk vdd vss
xring clk2g rc_run gck ckn cm run p0 p1 p2 p3 dclk vdd vss bench_ring
xpulse0 p0 ckn cm trk trkb vdd vss jw_pulse
xlclk0 p2 run lclk vdd vss jw_and
xph2 p2 gck l2 vdd vss jw_phase
xph3 p3 gck l3 vdd vss jw_phase
xazeq0 p3 l3 l2 gck run az azb eq vdd vss jw_azeq
* the seven flip-flop clocks on gck (ring, word clock, synchroniser), the other two phase
* latches and the three other channels' pulse, latch-clock and auto-zero gates on the shared
* lines, and the neighbours' gates on l2 and l3
cgck gck vss 100f
cl2 l2 vss 8f
cl3 l3 vss 6f
cckn ckn vss 80f
ccm cm vss 15f
crun run vss 40f
.ends ch0_clock

* quad_clock: the four channels' drivers, wired as in jw_clkgen
* ports as jw_clkgen's
.subckt quad_clock clk2g rc_run trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 eq0 eq1 eq2 eq3
+ az0 az1 az2 az3 azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dclk vdd vss
xring clk2g rc_run gck ckn cm run p0 p1 p2 p3 dclk vdd vss bench_ring
xpulse0 p0 ckn cm trk0 trkb0 vdd vss jw_pulse
xpulse1 p1 ckn cm trk1 trkb1 vdd vss jw_pulse
xpulse2 p2 ckn cm trk2 trkb2 vdd vss jw_pulse
xpulse3 p3 ckn cm trk3 trkb3 vdd vss jw_pulse
xlclk0 p2 run lclk0 vdd vss jw_and
xlclk1 p3 run lclk1 vdd vss jw_and
xlclk2 p0 run lclk2 vdd vss jw_and
xlclk3 p1 run lclk3 vdd vss jw_and
xph0 p0 gck l0 vdd vss jw_phase
xph1 p1 gck l1 vdd vss jw_phase
xph2 p2 gck l2 vdd vss jw_phase
xph3 p3 gck l3 vdd vss jw_phase
xazeq0 p3 l3 l2 gck run az0 azb0 eq0 vdd vss jw_azeq
xazeq1 p0 l0 l3 gck run az1 azb1 eq1 vdd vss jw_azeq
xazeq2 p1 l1 l0 gck run az2 azb2 eq2 vdd vss jw_azeq
xazeq3 p2 l2 l1 gck run az3 azb3 eq3 vdd vss jw_azeq
* the seven flip-flop clocks on gck (ring, word clock, synchroniser)
cgck gck vss 75f
.ends quad_clock
