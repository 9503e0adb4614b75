.subckt jw_bias ibias bias_en vbn vbp vrl vdda vss

* ENABLE
xenp bias_enb bias_en vdda vdda sg13_lv_pmos w=1u l=0.13u
xenn bias_enb bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u

* NMOS DIODE
* 5 uA per um of W at L = 0.5u, the density that the comparator tails copy; at 10 uA per um
* the tail's saturation voltage left it 16 mV into triode at sf, 1.26 V, 85 C
xdiode ibias ibias vss vss sg13_lv_nmos w=10u l=0.5u ng=2
xnoff ibias bias_enb vss vss sg13_lv_nmos w=1u l=0.13u
* 2 kohm and 200 fF keep tail kickback off the diode, and settle in about 0.4 ns
xrbn ibias vbn vss rppd w=1u l=7.7u
xcbn vbn vss cap_cmim w=11.5u l=11.5u

* TURNAROUND
* 4x ibias, so that vbp settles on its followers' gate load within the bias budget
xturn vbp ibias vss vss sg13_lv_nmos w=40u l=0.5u ng=8
* the size of a follower source, so each follower carries 200 uA
xpdiode vbp vbp vdda vdda sg13_lv_pmos w=160u l=0.3u ng=32
xpoff vbp bias_en vdda vdda sg13_lv_pmos w=2u l=0.13u

* LATCH RESET LEVEL
* 0.68 vdda puts vrl at 0.78 to 0.86 V, inside the latch's 0.72 to 0.88 V.
* In power-down the footer opens the divider and vrl is pulled to vdda, where the preamplifier
* outputs rest too. At wake the preamplifiers pull their outputs down by about 0.4 V, which
* carries the latch inputs and vrl through the storage capacitors to near 0.8 V at once;
* a divider alone would take about 10 ns to swing them from a rail.
xrtop vdda vrl vss rppd w=1u l=8u
xrbot vrl vbot vss rppd w=1u l=17u
xvrloff vbot bias_en vss vss sg13_lv_nmos w=4u l=0.13u
xvrlup vrl bias_en vdda vdda sg13_lv_pmos w=2u l=0.13u
xcvrl vrl vss cap_cmim w=18u l=18u

.ends jw_bias
