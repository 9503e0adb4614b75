.subckt jw_azeq q l lprev gck run az azb eq vdd vss

* START DELAY
* az begins about 100 ps after gck rises and about 300 ps after the latch clock falls, so the
* latch reset (160 ps at ss_cold) is over and the storage takes nothing of the decision.
xp9 gd1 gck vdd vdd sg13_lv_pmos w=0.5u l=0.3u
xn9 gd1 gck vss vss sg13_lv_nmos w=0.3u l=0.3u
xp10 gckd gd1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xn10 gckd gd1 vss vss sg13_lv_nmos w=1u l=0.13u

* AUTO-ZERO
* az = (gck and gckd and l) or not run: high in the later part of the clock's high
* half of the slot after the equalise slot, and held high while the ring is halted.
* It ends two gates after gck falls, well before the track pulse, which waits for the
* ckn delay chain.
xp4a n4 gck vdd vdd sg13_lv_pmos w=1u l=0.13u
xp4b n4 l vdd vdd sg13_lv_pmos w=1u l=0.13u
xp4c n4 gckd vdd vdd sg13_lv_pmos w=1u l=0.13u
* gckd arrives last and starts az, so it sits at the top of the stack
xn4c n4 gckd n4s vss sg13_lv_nmos w=3u l=0.13u ng=2
xn4a n4s gck n4t vss sg13_lv_nmos w=3u l=0.13u ng=2
xn4b n4t l vss vss sg13_lv_nmos w=3u l=0.13u ng=2
* about 12 fF of comparator pins, wire and the gates below
xp5a az n4 vdd vdd sg13_lv_pmos w=2u l=0.13u
xp5b az run vdd vdd sg13_lv_pmos w=2u l=0.13u
xn5a az n4 n5s vss sg13_lv_nmos w=3u l=0.13u ng=2
xn5b n5s run vss vss sg13_lv_nmos w=3u l=0.13u ng=2
xp6 azb az vdd vdd sg13_lv_pmos w=2u l=0.13u
xn6 azb az vss vss sg13_lv_nmos w=1u l=0.13u

* EQUALISE
* eq = q or (gck and (l or lprev)) or not run, with q the static output of the equalise slot's
* ring stage and lprev the decision slot's phase, latched. The hold pair is shorted from the clock
* edge that ends the decision slot, once the latch has taken its input, and stays shorted over the
* auto-zero, so the preamplifier has about 600 ps to forget the sample before az. q rises and falls
* within the high half of the clock and bridges the two gck terms. The ring's phase output comes
* too late for that at ss_cold, 40 to 90 ps after gck falls, and left a gap. eq is released three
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
