* Stand-in clock generator for the benches that need no whole macro
*
* The clock gate and each channel's pulse, latch-clock and auto-zero drivers are the product's
* cells, so every edge a channel sees is theirs. The ring, its counter and its control are XSPICE
* flip-flops, and their timing comes from transistors in the same deck (review R21): a chain of
* four minimum inverters on gck stands for the TSPC stages' clock-to-output, so that every phase
* moves with process, supply and temperature as jw_clkgen's do, and each phase line that a channel
* reads is driven by one inverter sized for the slew of a TSPC output into the same load.
*
* How a phase is made: a master ring on gck holds the one-hot state, as jw_clkgen's ring does, and
* changes 1 ps after each gck edge. Each phase line has two retiming flip-flops that copy its master
* stage, one clocked where the chain node n2, n3 or n4 crosses the line's rise threshold and one
* where it crosses its fall threshold, and the line follows the first after a rise of the master
* and the second after a fall. The thresholds, fractions of vdd, were set so that each edge lands
* where jw_clkgen's does at tt: ch0_clock's in cmp_offset against benches/blocks/cmp_offset_full.sp,
* quad_clock's in clkgen's deck with quad_clock in place of jw_clkgen (2026-12-21); the chain then
* carries each edge with the corner (runs/standin_clock.rst, make standin-check). sync and run are
* retimed the same way, the release count and the common-mode track stay gck counts, and the word
* clock rises where channel 0's latch clock does, which jw_clkgen's also does within 20 ps at tt.
*
* Each wrapper bridges only the lines that it drives, since every bridged edge is a solver
* breakpoint.
*
* What it leaves: the XSPICE bridges fire at the first solver time point past a threshold, so each
* edge moves by up to one time step (10 ps in these benches) from cycle to cycle, as the earlier
* fixed-delay ring's did; and a line driver fed by a sharp bridge edge scales less than a TSPC
* output fed by its own slow edge (1.29 against 1.36 from tt to ss_cold), so at ss_cold the driven
* phases come 5 to 15 ps early; the record gives each edge at tt, ss_cold and ff_hot.

* bench_ring: clock gate, delay chain, release sequence and master ring
* ports: clk2g rc_run, lclk (channel 0's latch clock, for the word clock), gck ckn cm run dclk,
* the chain's nodes n2 n3 n4 and, as XSPICE digital nodes, the master ring m0 to m3 and its halt
* parameters: the thresholds of sync (ts) and run (tu), fractions of vdd
.subckt bench_ring clk2g rc_run lclk gck ckn ckd cm run dclk n2 n3 n4 m0 m1 m2 m3 dhalt vdd vss ts=0.5 tu=0.5

* CLOCK GATE (product cell)
xgate clk2g rc_run sync cmb gck ckn ckd stop open vdd vss jw_clkgate

* DELAY CHAIN
* Minimum inverters with 2 fF of wire each (3 fF on the last): a chain of narrow gates into
* light loads scaled between corners as the TSPC ring's clock-to-output does (1.42 at ss_cold and
* 0.74 at ff_hot against tt, where wider or longer gates gave 1.24 to 1.39). n2 and n4 rise and n1
* and n3 fall after a rising gck, about 100, 150 and 190 ps after it at tt.
xd1p n1 gck vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd1n n1 gck vss vss sg13_lv_nmos w=0.3u l=0.13u
cd1 n1 vss 2f
xd2p n2 n1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd2n n2 n1 vss vss sg13_lv_nmos w=0.3u l=0.13u
cd2 n2 vss 2f
xd3p n3 n2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd3n n3 n2 vss vss sg13_lv_nmos w=0.3u l=0.13u
cd3 n3 vss 2f
xd4p n4 n3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xd4n n4 n3 vss vss sg13_lv_nmos w=0.3u l=0.13u
cd4 n4 vss 3f

* RELEASE SEQUENCE
* A thermometer of gck edges, cleared while the gate is closed: t4 ends the common-mode track
* (the sequencer's cm_trk, one clk500 cycle), t22 is the synchroniser's output. The master ring
* reads t22 at the next gck edge, as jw_clkgen's ring reads sync; the sync and run lines copy it
* where n2 and n4 cross their thresholds, about 110 and 240 ps after the gck edge at tt as in
* jw_clkgen.
aadc [gck open] [dgck dopen] ring_adc
atlc [lclk] [dlclk] ring_tap10
ats [n2] [ks] tap_s
atu [n4] [ku] tap_u
aopenb dopen dclr ring_inv
aone dopen one ring_buf
anull dnull ring_zero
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
a22 t21 dgck dnull dclr t22 t22b ring_dff
acm [dopen t4b] dcm ring_and
acmb dcm dcmb ring_inv
async t22 ks dnull dclr dsync dsyncb ring_dff
arun t22 ku dnull dclr drun drunb ring_dff

* MASTER RING
* one-hot once t22 is high: stage 0 is set and the others cleared while halted, and stage 0's
* input refills the ring when stages 0 to 2 are all low, as in jw_ringctl; each stage changes 1 ps
* after gck rises, and the wrappers retime the stages that they drive
ahalt t22 dhalt ring_inv
ad0a [m0 m1 m2] dany ring_or
ad0 [dany t22] d0 ring_nand
ad1 [m0 t22] d1 ring_and
am0 d0 dgck dhalt dnull m0 m0b ring_dff
am1 d1 dgck dnull dhalt m1 m1b ring_dff
am2 m1 dgck dnull dhalt m2 m2b ring_dff
am3 m2 dgck dnull dhalt m3 m3b ring_dff

* WORD CLOCK
* jw_clkgen's word clock is high in slots 2 and 3 and rises about 20 ps before channel 0's latch
* clock at tt (whose rise starts slot 2); here it rises at lclk's first tenth, so it scales with
* that latch clock, and falls 325 ps into slot 0, which no bench reads
aword0 [m1 m2] dd ring_or
awm dd dgck dnull dhalt wm wmb ring_dff
anwm wm nwm ring_inv
awd wm dlclk dnull nwm dw dwb ring_dff
adclk dw ddclk ring_word

* OUTPUTS
adac [dsync dcm dcmb drun ddclk] [sync cm cmb run dclk] ring_dac

.model tap_s adc_bridge(in_low = {ts*vdd} in_high = {ts*vdd} rise_delay = 1p fall_delay = 1p)
.model tap_u adc_bridge(in_low = {tu*vdd} in_high = {tu*vdd} rise_delay = 1p fall_delay = 1p)

.ends bench_ring


* ch0_clock: channel 0's drivers alone, with the other channels' loads on the shared lines
* ports: clk2g rc_run, channel 0's trk trkb eq az azb lclk, dclk, vdd vss
* parameters: each line's rise and fall thresholds on the chain, fractions of vdd
.subckt ch0_clock clk2g rc_run trk trkb eq az azb lclk dclk vdd vss
+ r0=0.51 f0=0.27 r2=0.72 f2=0.88 r3=0.64 f3=0.645
xring clk2g rc_run lclk gck ckn ckd cm run dclk n2 n3 n4 m0 m1 m2 m3 dhalt vdd vss bench_ring ts=0.24 tu=0.8

* RETIMED PHASES
* p0 (n4 rising, n3 falling) only gates the track pulse and moves while ckn is low, so the bridge
* drives it; p2 and p3 (n3 falling, n2 rising) are driven through the inverters below
anull dnull ring_zero
atr0 [n4] [kr0] tap_r0
atf0 [n3] [xf0] tap_f0
aif0 xf0 kf0 ring_inv
atr2 [n3] [xr2] tap_r2
atf2 [n3] [xf2] tap_f2
air2 xr2 kr2 ring_inv
aif2 xf2 kf2 ring_inv
atr3 [n2] [kr3] tap_r3
atf3 [n2] [kf3] tap_f3
aer0 m0 kr0 dhalt dnull er0 er0b ring_dff
aef0 m0 kf0 dhalt dnull ef0 ef0b ring_dff
am0b m0 m0n ring_inv
as0a [m0 er0] q0a ring_and
as0b [m0n ef0] q0b ring_and
as0c [er0 ef0] q0c ring_and
as0 [q0a q0b q0c] q0 ring_or
aer2 m2 kr2 dnull dhalt er2 er2b ring_dff
aef2 m2 kf2 dnull dhalt ef2 ef2b ring_dff
am2b m2 m2n ring_inv
as2a [m2 er2] q2a ring_and
as2b [m2n ef2] q2b ring_and
as2c [er2 ef2] q2c ring_and
as2 [q2a q2b q2c] q2 ring_or
aer3 m3 kr3 dnull dhalt er3 er3b ring_dff
aef3 m3 kf3 dnull dhalt ef3 ef3b ring_dff
am3b m3 m3n ring_inv
as3a [m3 er3] q3a ring_and
as3b [m3n ef3] q3b ring_and
as3c [er3 ef3] q3c ring_and
as3 [q3a q3b q3c] q3 ring_or
aqb2 q2 qb2 ring_inv
aqb3 q3 qb3 ring_inv
adac [q0 qb2 qb3] [p0 pb2 pb3] ring_dac
.model tap_r0 adc_bridge(in_low = {r0*vdd} in_high = {r0*vdd} rise_delay = 1p fall_delay = 1p)
.model tap_f0 adc_bridge(in_low = {f0*vdd} in_high = {f0*vdd} rise_delay = 1p fall_delay = 1p)
.model tap_r2 adc_bridge(in_low = {r2*vdd} in_high = {r2*vdd} rise_delay = 1p fall_delay = 1p)
.model tap_f2 adc_bridge(in_low = {f2*vdd} in_high = {f2*vdd} rise_delay = 1p fall_delay = 1p)
.model tap_r3 adc_bridge(in_low = {r3*vdd} in_high = {r3*vdd} rise_delay = 1p fall_delay = 1p)
.model tap_f3 adc_bridge(in_low = {f3*vdd} in_high = {f3*vdd} rise_delay = 1p fall_delay = 1p)

* STAGE OUTPUTS
* The phase latches and jw_azeq read the ring stages' static outputs, which move within the
* clock's high half; here the master stages taken where n2 crosses vdd/2
atq [n2] [kq] ring_adc
aes2 m2 kq dnull dhalt es2 es2b ring_dff
aes3 m3 kq dnull dhalt es3 es3b ring_dff
adacs [es2 es3] [s2 s3] ring_dac

* LINE DRIVERS
* p2 and p3 each stand for a TSPC stage's output inverter: its slew (about 73 ps rising and 32 ps
* falling, 20 to 80 %, at tt) sets when the latch clock, the phase latches and the equalise gate
* switch.
xd2p p2 pb2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xd2n p2 pb2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xd3p p3 pb3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xd3n p3 pb3 vss vss sg13_lv_nmos w=1.5u l=0.13u
* CHANNEL 0'S DRIVERS (product cells)
xpulse0 p0 ckn cm trk trkb vdd vss jw_pulse
xlclk0 p2 run lclk vdd vss jw_and
xph2 s2 gck l2 vdd vss jw_phase
xph3 s3 gck l3 vdd vss jw_phase
xazeq0 s3 l3 l2 gck ckd run az azb eq vdd vss jw_azeq
* LOADS
* On gck, the seven flip-flop clocks, the other two phase latches and the other three channels'
* auto-zero gates; on ckd, the other three channels' auto-zero gates and wire; on l2 and l3, the
* neighbours' auto-zero gates; on ckn, cm and run, the other channels' pulse, latch-clock and
* auto-zero gates; on p2 and p3, the pulse and auto-zero or latch-clock gates of the channels left
* out (15, 3 and 3.5 fF) and 3 fF of wire; and jw_clkgen's wire on channel 0's lines. cgck, cl2 and
* cl3 were set so that gck, the phase latches and az and eq move as in jw_clkgen at tt: gck's load
* in jw_clkgen is mostly gate, whose capacitance grows through the edge, so a linear one that
* matches its midpoint leaves gck about 3 ps early at the midpoint and az and eq, which switch near
* its top, on time.
cgck gck vss 130f
cl2 l2 vss 15f
cl3 l3 vss 12f
cckn ckn vss 80f
cckd ckd vss 20f
ccm cm vss 15f
crun run vss 40f
cp2 p2 vss 21f
cp3 p3 vss 21f
cwtrk trk vss 8f
cwtrkb trkb vss 8f
cweq eq vss 4f
cwaz az vss 4f
cwazb azb vss 4f
cwlclk lclk vss 6f
.ends ch0_clock

* quad_clock: the four channels' drivers, wired as in jw_clkgen
* ports as jw_clkgen's
* parameters: each line's rise and fall thresholds on the chain, fractions of vdd
.subckt quad_clock clk2g rc_run trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 eq0 eq1 eq2 eq3
+ az0 az1 az2 az3 azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dclk vdd vss
+ r0=0.93 f0=0.85 r1=0.35 f1=0.68 r2=0.45 f2=0.7 r3=0.84 f3=0.7
xring clk2g rc_run lclk0 gck ckn ckd cm run dclk n2 n3 n4 m0 m1 m2 m3 dhalt vdd vss bench_ring ts=0.28 tu=0.8

* RETIMED PHASES
* p0 and p3 on n2 rising, p1 and p2 on n3 falling, all four driven through the inverters below
anull dnull ring_zero
atr0 [n2] [kr0] tap_r0
atf0 [n2] [kf0] tap_f0
atr1 [n3] [xr1] tap_r1
atf1 [n3] [xf1] tap_f1
air1 xr1 kr1 ring_inv
aif1 xf1 kf1 ring_inv
atr2 [n3] [xr2] tap_r2
atf2 [n3] [xf2] tap_f2
air2 xr2 kr2 ring_inv
aif2 xf2 kf2 ring_inv
atr3 [n2] [kr3] tap_r3
atf3 [n2] [kf3] tap_f3
aer0 m0 kr0 dhalt dnull er0 er0b ring_dff
aef0 m0 kf0 dhalt dnull ef0 ef0b ring_dff
am0b m0 m0n ring_inv
as0a [m0 er0] q0a ring_and
as0b [m0n ef0] q0b ring_and
as0c [er0 ef0] q0c ring_and
as0 [q0a q0b q0c] q0 ring_or
aer1 m1 kr1 dnull dhalt er1 er1b ring_dff
aef1 m1 kf1 dnull dhalt ef1 ef1b ring_dff
am1b m1 m1n ring_inv
as1a [m1 er1] q1a ring_and
as1b [m1n ef1] q1b ring_and
as1c [er1 ef1] q1c ring_and
as1 [q1a q1b q1c] q1 ring_or
aer2 m2 kr2 dnull dhalt er2 er2b ring_dff
aef2 m2 kf2 dnull dhalt ef2 ef2b ring_dff
am2b m2 m2n ring_inv
as2a [m2 er2] q2a ring_and
as2b [m2n ef2] q2b ring_and
as2c [er2 ef2] q2c ring_and
as2 [q2a q2b q2c] q2 ring_or
aer3 m3 kr3 dnull dhalt er3 er3b ring_dff
aef3 m3 kf3 dnull dhalt ef3 ef3b ring_dff
am3b m3 m3n ring_inv
as3a [m3 er3] q3a ring_and
as3b [m3n ef3] q3b ring_and
as3c [er3 ef3] q3c ring_and
as3 [q3a q3b q3c] q3 ring_or
aqb0 q0 qb0 ring_inv
aqb1 q1 qb1 ring_inv
aqb2 q2 qb2 ring_inv
aqb3 q3 qb3 ring_inv
adac [qb0 qb1 qb2 qb3] [pb0 pb1 pb2 pb3] ring_dac
.model tap_r0 adc_bridge(in_low = {r0*vdd} in_high = {r0*vdd} rise_delay = 1p fall_delay = 1p)
.model tap_f0 adc_bridge(in_low = {f0*vdd} in_high = {f0*vdd} rise_delay = 1p fall_delay = 1p)
.model tap_r1 adc_bridge(in_low = {r1*vdd} in_high = {r1*vdd} rise_delay = 1p fall_delay = 1p)
.model tap_f1 adc_bridge(in_low = {f1*vdd} in_high = {f1*vdd} rise_delay = 1p fall_delay = 1p)
.model tap_r2 adc_bridge(in_low = {r2*vdd} in_high = {r2*vdd} rise_delay = 1p fall_delay = 1p)
.model tap_f2 adc_bridge(in_low = {f2*vdd} in_high = {f2*vdd} rise_delay = 1p fall_delay = 1p)
.model tap_r3 adc_bridge(in_low = {r3*vdd} in_high = {r3*vdd} rise_delay = 1p fall_delay = 1p)
.model tap_f3 adc_bridge(in_low = {f3*vdd} in_high = {f3*vdd} rise_delay = 1p fall_delay = 1p)

* STAGE OUTPUTS, as in ch0_clock
atq [n2] [kq] ring_adc
aes0 m0 kq dhalt dnull es0 es0b ring_dff
aes1 m1 kq dnull dhalt es1 es1b ring_dff
aes2 m2 kq dnull dhalt es2 es2b ring_dff
aes3 m3 kq dnull dhalt es3 es3b ring_dff
adacs [es0 es1 es2 es3] [s0 s1 s2 s3] ring_dac

* LINE DRIVERS, as in ch0_clock
xd0p p0 pb0 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xd0n p0 pb0 vss vss sg13_lv_nmos w=1.5u l=0.13u
xd1p p1 pb1 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xd1n p1 pb1 vss vss sg13_lv_nmos w=1.5u l=0.13u
xd2p p2 pb2 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xd2n p2 pb2 vss vss sg13_lv_nmos w=1.5u l=0.13u
xd3p p3 pb3 vdd vdd sg13_lv_pmos w=1.6u l=0.13u
xd3n p3 pb3 vss vss sg13_lv_nmos w=1.5u l=0.13u
* DRIVERS (product cells)
xpulse0 p0 ckn cm trk0 trkb0 vdd vss jw_pulse
xpulse1 p1 ckn cm trk1 trkb1 vdd vss jw_pulse
xpulse2 p2 ckn cm trk2 trkb2 vdd vss jw_pulse
xpulse3 p3 ckn cm trk3 trkb3 vdd vss jw_pulse
xlclk0 p2 run lclk0 vdd vss jw_and
xlclk1 p3 run lclk1 vdd vss jw_and
xlclk2 p0 run lclk2 vdd vss jw_and
xlclk3 p1 run lclk3 vdd vss jw_and
xph0 s0 gck l0 vdd vss jw_phase
xph1 s1 gck l1 vdd vss jw_phase
xph2 s2 gck l2 vdd vss jw_phase
xph3 s3 gck l3 vdd vss jw_phase
xazeq0 s3 l3 l2 gck ckd run az0 azb0 eq0 vdd vss jw_azeq
xazeq1 s0 l0 l3 gck ckd run az1 azb1 eq1 vdd vss jw_azeq
xazeq2 s1 l1 l0 gck ckd run az2 azb2 eq2 vdd vss jw_azeq
xazeq3 s2 l2 l1 gck ckd run az3 azb3 eq3 vdd vss jw_azeq
* LOADS
* on gck, the seven flip-flop clocks; and jw_clkgen's wire on every line
cgck gck vss 78f
cwckn ckn vss 15f
cwckd ckd vss 8f
cwp0 p0 vss 3f
cwp1 p1 vss 3f
cwp2 p2 vss 3f
cwp3 p3 vss 3f
cwl0 l0 vss 4f
cwl1 l1 vss 4f
cwl2 l2 vss 4f
cwl3 l3 vss 4f
cwtrk0 trk0 vss 8f
cwtrk1 trk1 vss 8f
cwtrk2 trk2 vss 8f
cwtrk3 trk3 vss 8f
cwtrkb0 trkb0 vss 8f
cwtrkb1 trkb1 vss 8f
cwtrkb2 trkb2 vss 8f
cwtrkb3 trkb3 vss 8f
cwaz0 az0 vss 4f
cwaz1 az1 vss 4f
cwaz2 az2 vss 4f
cwaz3 az3 vss 4f
cwazb0 azb0 vss 4f
cwazb1 azb1 vss 4f
cwazb2 azb2 vss 4f
cwazb3 azb3 vss 4f
cweq0 eq0 vss 4f
cweq1 eq1 vss 4f
cweq2 eq2 vss 4f
cweq3 eq3 vss 4f
cwlclk0 lclk0 vss 6f
cwlclk1 lclk1 vss 6f
cwlclk2 lclk2 vss 6f
cwlclk3 lclk3 vss 6f
.ends quad_clock

* MODELS of the ring and its retiming
.model ring_adc adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 1p fall_delay = 1p)
.model ring_tap10 adc_bridge(in_low = {0.1*vdd} in_high = {0.1*vdd} rise_delay = 1p fall_delay = 1p)
.model ring_dac dac_bridge(out_low = 0 out_high = {vdd} out_undef = {vdd/2} input_load = 1f t_rise = 10p t_fall = 10p)
.model ring_dff d_dff(clk_delay = 1p set_delay = 1p reset_delay = 1p rise_delay = 1p fall_delay = 1p)
.model ring_cmdff d_dff(clk_delay = 1p set_delay = 1p reset_delay = 1p rise_delay = 250p fall_delay = 250p)
.model ring_buf d_buffer(rise_delay = 1p fall_delay = 1p)
.model ring_zero d_pulldown(load = 1f)
.model ring_inv d_inverter(rise_delay = 1p fall_delay = 1p)
.model ring_and d_and(rise_delay = 1p fall_delay = 1p)
.model ring_or d_or(rise_delay = 1p fall_delay = 1p)
.model ring_nand d_nand(rise_delay = 1p fall_delay = 1p)
.model ring_word d_buffer(rise_delay = 1p fall_delay = 325p)
