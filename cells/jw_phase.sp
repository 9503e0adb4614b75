.subckt jw_phase q gck l vdd vss

* CLOCK
xp0 gckb gck vdd vdd sg13_lv_pmos w=1u l=0.13u
xn0 gckb gck vss vss sg13_lv_nmos w=0.5u l=0.13u

* LATCH
* Transparent while gck is low. q, the ring stage's static output, moves within the high half at
* every corner, so l holds a settled level through the whole high half and changes only after gck
* falls. The stage's phase output came too late for that at ss_cold, 40 to 90 ps after gck fell,
* and l then missed the next rising edge.
xp1a l1 q vdd vdd sg13_lv_pmos w=1u l=0.13u
xp1b lb gck l1 vdd sg13_lv_pmos w=1u l=0.13u
xn1b lb gckb l2 vss sg13_lv_nmos w=0.5u l=0.13u
xn1a l2 q vss vss sg13_lv_nmos w=0.5u l=0.13u
* drives the auto-zero and equalise gates of two channels, about 12 um
xp2 l lb vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 l lb vss vss sg13_lv_nmos w=1u l=0.13u
xp3a k1 l vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp3b lb gckb k1 vdd sg13_lv_pmos w=0.5u l=0.13u
xn3b lb gck k2 vss sg13_lv_nmos w=0.3u l=0.13u
xn3a k2 l vss vss sg13_lv_nmos w=0.3u l=0.13u

.ends jw_phase
