.subckt jw_pulse q ckn cm trk trkb vdd vss

* CLOCK GATE
* q settles while ckn is low. The falling ckn edge is the sampling edge: one wide
* PMOS lifts a into the drivers below (about 60 um). ckn sits at the top of the
* stack, so that only it switches.
xp1a a ckn vdd vdd sg13_lv_pmos w=14u l=0.13u ng=7
xn1a a ckn a1 vss sg13_lv_nmos w=8u l=0.13u ng=4
xn1b a1 q vss vss sg13_lv_nmos w=7u l=0.13u ng=4

* COMMON-MODE TRACK
* a = not(ckn and (q or cm)). The clock generator holds ckn high while cm is high,
* so every channel tracks. cm only joins the q side, which never switches a while
* ckn is high, so the sampling edge keeps its single PMOS.
xp1b a q a2 vdd sg13_lv_pmos w=1.5u l=0.13u
xp1c a2 cm vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn1c a1 cm vss vss sg13_lv_nmos w=4u l=0.13u ng=2

* TRACK DRIVERS
* The track-and-hold takes about 110 fF on trk and 100 fF on trkb, with the bootstrap
* charge; these keep both edges near 25 ps at ss_cold. trkb rises one stage after trk
* falls, and b is strong to keep that lag near 30 ps. The hold switch's gate only lifts
* once trkb has fallen, so the 28u NMOS and the 22u PMOS before it keep that fall close
* behind trk's rise; with 10u and 10u it lagged 70 ps at ss_cold, leaving 80 ps of track.
xp2 trk a vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
xn2 trk a vss vss sg13_lv_nmos w=16u l=0.13u ng=8
xp3 b a vdd vdd sg13_lv_pmos w=22u l=0.13u ng=11
xn3 b a vss vss sg13_lv_nmos w=13u l=0.13u ng=6
xp4 trkb b vdd vdd sg13_lv_pmos w=34u l=0.13u ng=17
xn4 trkb b vss vss sg13_lv_nmos w=28u l=0.13u ng=14

.ends jw_pulse
