.subckt jw_phase p gck l vdd vss

* CLOCK
xp0 gckb gck vdd vdd sg13_lv_pmos w=2u l=0.13u
xn0 gckb gck vss vss sg13_lv_nmos w=1u l=0.13u

* LATCH
* Transparent while gck is low. p moves while gck is high at tt, but up to 90 ps after gck falls
* at ss_cold, so the input stage must pass it well within the rest of the low half: with 1u and
* 0.5u it took 250 ps at ss, 1.14 V, -40 C, and l missed the next rising edge.
xp1a l1 p vdd vdd sg13_lv_pmos w=2u l=0.13u
xp1b lb gck l1 vdd sg13_lv_pmos w=2u l=0.13u
xn1b lb gckb l2 vss sg13_lv_nmos w=1u l=0.13u
xn1a l2 p vss vss sg13_lv_nmos w=1u l=0.13u
* drives the auto-zero and equalise gates of two channels, about 12 um
xp2 l lb vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 l lb vss vss sg13_lv_nmos w=1u l=0.13u
xp3a k1 l vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp3b lb gckb k1 vdd sg13_lv_pmos w=0.5u l=0.13u
xn3b lb gck k2 vss sg13_lv_nmos w=0.3u l=0.13u
xn3a k2 l vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends jw_phase
