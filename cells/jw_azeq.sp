.subckt jw_azeq p l lprev gck run az azb eq vdd vss

* START DELAY
* The latch clock falls about 250 ps before gck rises. The reset's kick on the latch
* inputs and the preamplifier's recovery from it decay for about 100 ps more before
* az begins, so that the little of them that a pulse stores does not depend on the
* decision.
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
* eq = p or (gck and (l or lprev)) or not run. lprev is the decision slot's phase, latched, so
* the hold pair is shorted from the clock edge that ends the decision slot, once the latch has
* taken its input, and stays shorted over the auto-zero. The preamplifier then has about 600 ps
* to forget the sample before az, where it had 360 ps from the equalise slot's own phase. eq is
* released three gates after the clock's gb rises, while trk rises six after it; an OR after az
* put eq level with trk and cut the track by 80 ps at ss_cold. n5 is separate so that az's narrow
* n4 pulse carries no extra load.
xp11a n5 gck vdd vdd sg13_lv_pmos w=1u l=0.13u
xp11b n5 l n5a vdd sg13_lv_pmos w=2u l=0.13u
xp11c n5a lprev vdd vdd sg13_lv_pmos w=2u l=0.13u
xn11a n5 gck n11 vss sg13_lv_nmos w=2u l=0.13u
xn11b n11 l vss vss sg13_lv_nmos w=2u l=0.13u
xn11c n11 lprev vss vss sg13_lv_nmos w=2u l=0.13u
xp7 pb p vdd vdd sg13_lv_pmos w=1u l=0.13u
xn7 pb p vss vss sg13_lv_nmos w=0.5u l=0.13u
* each NMOS three times a 1u inverter's, for the 1u eq switch and about 10 fF of wire
xp8a eq pb vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xp8b eq n5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xp8c eq run vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn8a eq n5 n8s vss sg13_lv_nmos w=3u l=0.13u ng=2
xn8b n8s pb n8t vss sg13_lv_nmos w=3u l=0.13u ng=2
xn8c n8t run vss vss sg13_lv_nmos w=3u l=0.13u ng=2
.ends jw_azeq
