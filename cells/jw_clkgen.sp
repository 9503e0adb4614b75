.subckt jw_clkgen clk2g rc_run cm_trk ring_go trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 eq0 eq1 eq2 eq3
+ az0 az1 az2 az3 azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dclk vddc vss

* CLOCK GATE
xgate clk2g rc_run sync cmb gck ckn ckd stop open vddc vss jw_clkgate

* RELEASE
* The sequencer times the wake on clk500: cm_trk holds every channel in track for one
* cycle, so the hold pairs take the input's common mode, and ring_go follows four cycles
* (8 ns) of halted auto-zero later. ring_go is asynchronous to gck, so two stages on gck
* take it: the first may meet it at an edge and need the rest of the cycle to settle, the
* second hands a settled level on. The first ring edge comes two to three gck edges after
* ring_go, and the auto-zero has run its 8 ns by then even when clk2g starts late, since
* it needs no clock.
* gob is ring_go's complement for the first stage's two-rail input; minimum size, since it
* drives two input gates, 1u and 0.5u
xgop gob ring_go vddc vddc sg13_lv_pmos w=1u l=0.13u
xgon gob ring_go vss vss sg13_lv_nmos w=0.5u l=0.13u
xsync1 ring_go gob gck stop vddc s1 s1b s1d vddc vss jw_tspc
xsync2 s1 s1b gck stop vddc sync syncb syncd vddc vss jw_tspc
xctl q0 q1 q2 sync cm_trk d0 d0b d1 d1b dd ddb run halt cm cmb vddc vss jw_ringctl

* RING COUNTER
* stage 0 is set and the others cleared while halted
xring0 d0 d0b gck vss run q0 q0b p0 vddc vss jw_tspc
xring1 d1 d1b gck halt vddc q1 q1b p1 vddc vss jw_tspc
xring2 q1 q1b gck halt vddc q2 q2b p2 vddc vss jw_tspc
xring3 q2 q2b gck halt vddc q3 q3b p3 vddc vss jw_tspc

* WORD CLOCK
xword dd ddb gck halt vddc wq wqb wd vddc vss jw_tspc
xdclk wd run dclk vddc vss jw_dclk

* TRACK PULSES
xpulse0 p0 ckn cm trk0 trkb0 vddc vss jw_pulse
xpulse1 p1 ckn cm trk1 trkb1 vddc vss jw_pulse
xpulse2 p2 ckn cm trk2 trkb2 vddc vss jw_pulse
xpulse3 p3 ckn cm trk3 trkb3 vddc vss jw_pulse

* LATCH CLOCKS
xlclk0 p2 run lclk0 vddc vss jw_and
xlclk1 p3 run lclk1 vddc vss jw_and
xlclk2 p0 run lclk2 vddc vss jw_and
xlclk3 p1 run lclk3 vddc vss jw_and

* PHASE LATCHES
* Each ring stage retimed to the falling clock edge. l3 serves channel 0's auto-zero and
* equalise and channel 1's early equalise, and so on round the ring.
xph0 q0 gck l0 vddc vss jw_phase
xph1 q1 gck l1 vddc vss jw_phase
xph2 q2 gck l2 vddc vss jw_phase
xph3 q3 gck l3 vddc vss jw_phase

* AUTO-ZERO AND EQUALISE
* Channel i equalises from the clock edge that ends its decision slot (i+2) to the middle of
* slot i+4, and auto-zeroes in the later part of that last high half, while the hold pair is
* still shorted. By then the latch has been reset for about 300 ps and the preamplifier has
* forgotten the sample, so neither is stored. Every hold pair is shorted and every comparator
* auto-zeroes while the ring is halted, at the common mode that the track left.
xazeq0 q3 l3 l2 gck ckd run az0 azb0 eq0 vddc vss jw_azeq
xazeq1 q0 l0 l3 gck ckd run az1 azb1 eq1 vddc vss jw_azeq
xazeq2 q1 l1 l0 gck ckd run az2 azb2 eq2 vddc vss jw_azeq
xazeq3 q2 l2 l1 gck ckd run az3 azb3 eq3 vddc vss jw_azeq

* WIRE LOADS
* estimates before layout at about 0.2 fF/um; the four channels' lines are
* routed alike, so they carry equal loads
cwgck gck vss 10f
cwckn ckn vss 15f
cwckd ckd vss 8f
cwrun run vss 6f
cwhalt halt vss 4f
cwcm cm vss 8f
cwcmb cmb vss 4f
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
cwdclk dclk vss 10f

.ends jw_clkgen
