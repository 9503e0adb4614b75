.subckt jw_clkgate clk2g rc_run sync cmb gck ckn ckd stop en vdd vss

* INPUT BUFFER
* small first stage, so the 50 ohm source keeps its 30 ps edge; the second drives
* the clock AND and the latch
xp1 ck1 clk2g vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2
xn1 ck1 clk2g vss vss sg13_lv_nmos w=1.5u l=0.13u
xp2 ck2 ck1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xn2 ck2 ck1 vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* ENABLE LATCH
* transparent while clk2g is low and held while it is high, so a rising rc_run
* never cuts a clock pulse; minimum devices, with a weaker feedback path
xp3a m1 rc_run vdd vdd sg13_lv_pmos w=1u l=0.13u
xp3b m ck2 m1 vdd sg13_lv_pmos w=1u l=0.13u
xn3b m ck1 m2 vss sg13_lv_nmos w=0.5u l=0.13u
xn3a m2 rc_run vss vss sg13_lv_nmos w=0.5u l=0.13u
xp4a m3 en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp4b m ck1 m3 vdd sg13_lv_pmos w=0.5u l=0.13u
xn4b m ck2 m4 vss sg13_lv_nmos w=0.3u l=0.13u
xn4a m4 en vss vss sg13_lv_nmos w=0.3u l=0.13u
* en = not(m or stop): rc_run low clears en at once, so gck is never left high;
* the series PMOS are wide to drive the 8u clock AND and the common-mode gate
xp5a en5 stop vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xp5b en m en5 vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn5a en m vss vss sg13_lv_nmos w=1u l=0.13u
xn5b en stop vss vss sg13_lv_nmos w=1u l=0.13u

* ASYNCHRONOUS CLEAR
* drives two clear inputs, the first release stage and the en gate
xp6 stop rc_run vdd vdd sg13_lv_pmos w=2u l=0.13u
xn6 stop rc_run vss vss sg13_lv_nmos w=1u l=0.13u

* CLOCK AND
* gb parks high with en low; its falling edge leads the sampling edge, so the
* NMOS stack is as wide as the PMOS that lifts it
xp7a gb ck2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xp7b gb en vdd vdd sg13_lv_pmos w=2u l=0.13u
xn7a gb ck2 n7 vss sg13_lv_nmos w=8u l=0.13u ng=4
xn7b n7 en vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* RING CLOCK
* about 55 um of clock gates in seven flip-flops plus wire; parked low, so their
* precharge nodes are driven
xp8 gck gb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
xn8 gck gb vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* PULSE CLOCK
* ckn = not gck and sync, parked low, so every pulse rests low while the ring is
* halted. sync rises early in the high half of gck, so the first ckn pulse is
* whole. Small, since it only starts the delay chain.
xp9a ckx gb vdd vdd sg13_lv_pmos w=2u l=0.13u
xp9b ckx sync vdd vdd sg13_lv_pmos w=1u l=0.13u
xn9a ckx gb n9 vss sg13_lv_nmos w=3u l=0.13u ng=2
xn9b n9 sync vss vss sg13_lv_nmos w=3u l=0.13u ng=2

* PULSE CLOCK DELAY
* ckn falls three gates after gck rises, so the ring outputs change near the
* middle of the low half of ckn at every corner. Fan-out about four per stage
* into four pulse gates (88 um) and wire.
* The first stage is a NAND with cmb, and cmb low holds ckn high through the
* common-mode track. The static cmb NMOS sits at the foot and is twice as wide as
* the ckx one, so the stack keeps about the strength of a 2.5u inverter.
xp10 ck3 ckx vdd vdd sg13_lv_pmos w=5u l=0.13u ng=2
xp10b ck3 cmb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn10 ck3 ckx n10 vss sg13_lv_nmos w=4u l=0.13u ng=2
xn10b n10 cmb vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp11 ck4 ck3 vdd vdd sg13_lv_pmos w=11u l=0.13u ng=5
xn11 ck4 ck3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp12 ckn ck4 vdd vdd sg13_lv_pmos w=28u l=0.13u ng=14
xn12 ckn ck4 vss vss sg13_lv_nmos w=20u l=0.13u ng=10

* AUTO-ZERO CLOCK
* ckd = ck4, from its own inverter so that the four auto-zero gates (about 36 um) leave the track
* edges alone. It falls two gates after gck, and az three gates after it, just before trk rises
* through the track drivers' heavier gates.
xp13 ckd ck3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xn13 ckd ck3 vss vss sg13_lv_nmos w=6u l=0.13u ng=2

.ends jw_clkgate
