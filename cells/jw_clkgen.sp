.subckt jw_clkgen clk2g rc_run trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 eq0 eq1 eq2 eq3
+ az0 az1 az2 az3 azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dclk vddc vss

* CLOCK GATE
xgate clk2g rc_run sync cmb gck ckn stop open vddc vss jw_clkgate

* RELEASE DIVIDER
* Johnson counter on the gated clock, cleared by rc_run low. div_k rises at gck
* edges k, k+8, k+16, and a shift of one edge keeps it in its valid sequence, so a
* short first clock pulse only delays the release by one edge. It keeps running
* with the ring: a clock stopped from gb came too late for div2's first setup at
* ss_cold.
xdiv1 div4b div4 gck stop vddc div1 div1b div1d vddc vss jw_tspc
xdiv2 div1 div1b gck stop vddc div2 div2b div2d vddc vss jw_tspc
xdiv3 div2 div2b gck stop vddc div3 div3b div3d vddc vss jw_tspc
xdiv4 div3 div3b gck stop vddc div4 div4b div4d vddc vss jw_tspc

* RELEASE STEPS
* step1 rises once div3 has ended the common-mode track and keeps it ended. step2
* and step3 rise with div2 at gck edges 10 and 18, and the two synchroniser stages
* start the ring at edge 20, so trk is low with eq and az high for more than 16
* cycles.
xstep1 vddc vss div3d stop vddc step1 step1b step1d vddc vss jw_tspc
xstep2 step1 step1b div2d stop vddc step2 step2b step2d vddc vss jw_tspc
xstep3 step2 step2b div2d stop vddc step3 step3b step3d vddc vss jw_tspc

* RELEASE
* step3 moves two clock-to-Q delays and a buffer after a gck edge, so the first
* stage may take it one edge late at a slow corner; the second stage hands a
* settled level on
xsync1 step3 step3b gck stop vddc s1 s1b s1d vddc vss jw_tspc
xsync2 s1 s1b gck stop vddc sync syncb syncd vddc vss jw_tspc
xctl q0 q1 q2 sync open div3b step1b d0 d0b d1 d1b dd ddb run halt cm cmb vddc vss jw_ringctl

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

* AUTO-ZERO AND EQUALISE
* Channel i equalises in slot i+3 and auto-zeroes in the clock's high half of the slot
* after it, while the hold pair is still shorted. By then the latch has been reset for
* about 300 ps and the preamplifier has recovered from the decision's kick, so neither
* is stored. Every hold pair is shorted and every comparator auto-zeroes while the ring
* is halted, at the common mode that the track left.
xazeq0 p3 gck run az0 azb0 eq0 vddc vss jw_azeq
xazeq1 p0 gck run az1 azb1 eq1 vddc vss jw_azeq
xazeq2 p1 gck run az2 azb2 eq2 vddc vss jw_azeq
xazeq3 p2 gck run az3 azb3 eq3 vddc vss jw_azeq

* WIRE LOADS
* estimates before layout at about 0.2 fF/um; the four channels' lines are
* routed alike, so they carry equal loads
cwgck gck vss 10f
cwckn ckn vss 15f
cwrun run vss 6f
cwhalt halt vss 4f
cwcm cm vss 8f
cwcmb cmb vss 4f
cwdiv2 div2d vss 4f
cwopen open vss 3f
cwp0 p0 vss 3f
cwp1 p1 vss 3f
cwp2 p2 vss 3f
cwp3 p3 vss 3f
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
