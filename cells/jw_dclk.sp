.subckt jw_dclk a b y vdd vss

* NAND
xp1a yb a vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xp1b yb b vdd vdd sg13_lv_pmos w=0.7u l=0.13u
xn1a yb a n1 vss sg13_lv_nmos w=1u l=0.13u
xn1b n1 b vss vss sg13_lv_nmos w=1u l=0.13u

* DELAY
* Each decision moves its dout 0.8 to 1.0 slot after its latch clock rises, later for small
* inputs and at ss_cold, and the earliest dout0 change comes 190 to 350 ps after dclk over the
* corners, so this chain puts dclk about 130 ps after the ring's own edge at tt and 155 ps at
* ss_cold. With 90 ps at tt, judged channel-3 decisions at 3 GS/s came within 31 ps of dclk once
* the preamplifier's gain fell to 2.4.
xp2 d1 yb vdd vdd sg13_lv_pmos w=0.6u l=0.3u
xn2 d1 yb vss vss sg13_lv_nmos w=0.3u l=0.3u
xp3 d3 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xn3 d3 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* DRIVER
* the 20 fF top load plus wire
xp5 y d3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3
xn5 y d3 vss vss sg13_lv_nmos w=3u l=0.13u ng=2

.ends jw_dclk
