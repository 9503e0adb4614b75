.subckt jw_azeq q l lprev gck ckd run az azb eq vdd vss

* START DELAY
* The storage switches close seven gates after gck rises, about 330 ps after the latch clock falls
* at ss_cold, once the latch reset (160 ps there) and its kick on the preamplifier output have died
* away, so the storage takes nothing of the decision. Closing them two gates earlier stored 0.12 mV
* of a held input at ss_cold.
xpd1 gd1 gck vdd vdd sg13_lv_pmos w=0.5u l=0.3u
xnd1 gd1 gck vss vss sg13_lv_nmos w=0.3u l=0.3u
xpd2 gd2 gd1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnd2 gd2 gd1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpd3 gd3 gd2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnd3 gd3 gd2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpd4 gckd gd3 vdd vdd sg13_lv_pmos w=2u l=0.13u
xnd4 gckd gd3 vss vss sg13_lv_nmos w=1u l=0.13u

* AUTO-ZERO
* az = (gckd and ckd and l) or not run, through azi and azb: from gckd's rise in the clock's high half of the slot after
* the equalise slot until ckd falls, three gates before the track pulse rises, and held high while
* the ring is halted. The switches conduct only while azb is within about 0.25 V of vss at
* ss_cold, so the pulse must be wide and its edges sharp: ended by gck itself it was 100 to 180 ps
* wide there, a runt through weak drivers, and each pulse closed 7 % of the stored error.
xp4a n4 ckd vdd vdd sg13_lv_pmos w=3u l=0.13u
xp4b n4 l vdd vdd sg13_lv_pmos w=1u l=0.13u
xp4c n4 gckd vdd vdd sg13_lv_pmos w=1u l=0.13u
* gckd arrives last and starts az, so it sits at the top of the stack
xn4c n4 gckd n4s vss sg13_lv_nmos w=6u l=0.13u ng=2
xn4a n4s ckd n4t vss sg13_lv_nmos w=6u l=0.13u ng=2
xn4b n4t l vss vss sg13_lv_nmos w=6u l=0.13u ng=2
* azi drives azb's inverter
xp5a azi n4 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xp5b azi run vdd vdd sg13_lv_pmos w=2u l=0.13u
xn5a azi n4 n5s vss sg13_lv_nmos w=6u l=0.13u ng=2
xn5b n5s run vss vss sg13_lv_nmos w=6u l=0.13u ng=2
* azb drives the 12u of storage switch gates, about 20 fF with wire
xp6 azb azi vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xn6 azb azi vss vss sg13_lv_nmos w=6u l=0.13u ng=2
* az drives the switches' dummies (6u of gate) from azb, so that each dummy takes its charge
* back as its switch opens; driven from azi, the dummies had already closed
xp7a az azb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn7a az azb vss vss sg13_lv_nmos w=2u l=0.13u

* EQUALISE
* eq = q or (gck and (l or lprev)) or not run, with q the static output of the equalise slot's
* ring stage and lprev the decision slot's stage, latched. The hold pair is shorted from the clock
* edge that ends the decision slot, once the latch has taken its input, and stays shorted over the
* auto-zero, so the preamplifier has about 600 ps to forget the sample before az. q rises and falls
* within the high half of the clock and bridges the two gck terms. The ring's phase output comes
* too late for that at ss_cold, 40 to 90 ps after gck falls, and left a gap in which eq fell. eq is released three
* gates after the clock's gb rises, while trk rises six after it; an OR after az put eq level with
* trk and cut the track by 80 ps at ss_cold. n5 is separate so that az's narrow n4 pulse carries
* no extra load.
xp11a n5 gck vdd vdd sg13_lv_pmos w=1u l=0.13u
xp11b n5 l n5a vdd sg13_lv_pmos w=2u l=0.13u
xp11c n5a lprev vdd vdd sg13_lv_pmos w=2u l=0.13u
xn11a n5 gck n11 vss sg13_lv_nmos w=2u l=0.13u
xn11b n11 l vss vss sg13_lv_nmos w=2u l=0.13u
xn11c n11 lprev vss vss sg13_lv_nmos w=2u l=0.13u
xp7 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xn7 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
* each NMOS three times a 1u inverter's, for the 1u eq switch and about 10 fF of wire
xp8a eq qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xp8b eq n5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xp8c eq run vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn8a eq n5 n8s vss sg13_lv_nmos w=3u l=0.13u ng=2
xn8b n8s qb n8t vss sg13_lv_nmos w=3u l=0.13u ng=2
xn8c n8t run vss vss sg13_lv_nmos w=3u l=0.13u ng=2
.ends jw_azeq
