.subckt jw_cmp op on az azb lclk vbn vrl dout vdda vss

* PREAMPLIFIER
* 320 uA tail, 10 uA per um of the bias diode
xpt tail vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=8
* L = 0.3u keeps clear of the halo Vth rise at short L, so the tail keeps its VDsat at ff_hot.
* The wide pair runs near weak inversion, which keeps the gain at a 350 mV load drop.
xpp an op tail vss sg13_lv_nmos w=48u l=0.3u ng=12
xpn ap on tail vss sg13_lv_nmos w=48u l=0.3u ng=12
* about 2.4 kohm, input to latch gain 2.7 to 3.7 from ff_hot to ss_cold
xrp vdda an vss rppd w=1u l=9u
xrn vdda ap vss rppd w=1u l=9u

* OFFSET STORAGE
* about 250 fF, top plate on the floating latch input; (R_L + R_sw) C_C stays near 0.9 ns at ss_cold
xcp xp ap cap_cmim w=13u l=13u
xcn xn an cap_cmim w=13u l=13u
* The pulse switches close about 2 % of the stored error in each az pulse. The preamplifier
* is still settling from the previous sample and the latch from its decision when az rises,
* so a larger share stores more of both.
xswp xp azb vrl vdda sg13_lv_pmos w=0.3u l=0.5u
xswn xn azb vrl vdda sg13_lv_pmos w=0.3u l=0.5u
* The halt switches close only while az stays high, so the halted ring clears the stored
* error within a few time constants.
xshp xp azlb vrl vdda sg13_lv_pmos w=6u l=0.13u ng=2
xshn xn azlb vrl vdda sg13_lv_pmos w=6u l=0.13u ng=2

* HALT DETECTOR
* azlb falls once az has stayed high for about 1 ns (0.9 to 1.6 ns over the corners).
* A 250 ps pulse lifts azd to about 0.3 V, well short of the NAND threshold.
xdi1p azi az vdda vdda sg13_lv_pmos w=1u l=0.13u
xdi1n azi az vss vss sg13_lv_nmos w=0.5u l=0.13u
xdi2p azr azi vdda vdda sg13_lv_pmos w=2u l=0.13u
xdi2n azr azi vss vss sg13_lv_nmos w=1u l=0.13u
xrd azr azd vss rppd w=0.5u l=19u
xcd azd vss cap_cmim w=8u l=8u
xnd1 azlb az nd vss sg13_lv_nmos w=1u l=0.13u
xnd2 nd azd vss vss sg13_lv_nmos w=1u l=0.13u
xpd1 azlb az vdda vdda sg13_lv_pmos w=1u l=0.13u
xpd2 azlb azd vdda vdda sg13_lv_pmos w=1u l=0.13u

* STRONGARM LATCH
xlt ls lclk vss vss sg13_lv_nmos w=16u l=0.13u ng=8
* 7.2 um2 each, the main share of a latch offset near 0.8 mV sigma at the preamplifier input
xlp dp xp ls vss sg13_lv_nmos w=24u l=0.3u ng=8
xln dn xn ls vss sg13_lv_nmos w=24u l=0.3u ng=8
* L = 0.25u has a lower Vth than 0.13u and regenerates faster near mid-rail at ss_cold
xnp sn rn dp vss sg13_lv_nmos w=12u l=0.25u ng=4
xnn rn sn dn vss sg13_lv_nmos w=12u l=0.25u ng=4
xcpp sn rn vdda vdda sg13_lv_pmos w=6u l=0.13u ng=3
xcpn rn sn vdda vdda sg13_lv_pmos w=6u l=0.13u ng=3

* RESET
xrsp sn lclk vdda vdda sg13_lv_pmos w=1u l=0.13u
xrsn rn lclk vdda vdda sg13_lv_pmos w=1u l=0.13u
xrdp dp lclk vdda vdda sg13_lv_pmos w=1u l=0.13u
xrdn dn lclk vdda vdda sg13_lv_pmos w=1u l=0.13u
* The equalisers make the reset symmetric, so that its kick on the floating inputs does not
* depend on the decision. dp and dn start near vss, where only the NMOS pair conducts.
* Each equaliser is two devices in opposite orientation: one multi-finger device puts
* unequal junctions on its two ends, which gave 0.8 mV of systematic offset.
xeqs1 sn lclk rn vdda sg13_lv_pmos w=2u l=0.13u
xeqs2 rn lclk sn vdda sg13_lv_pmos w=2u l=0.13u
xeqd1 dp lclk dn vdda sg13_lv_pmos w=1u l=0.13u
xeqd2 dn lclk dp vdda sg13_lv_pmos w=1u l=0.13u
xeqn1 dp lclkb dn vss sg13_lv_nmos w=1u l=0.13u
xeqn2 dn lclkb dp vss sg13_lv_nmos w=1u l=0.13u
xlip lclkb lclk vdda vdda sg13_lv_pmos w=1u l=0.13u
xlin lclkb lclk vss vss sg13_lv_nmos w=1u l=0.13u

* ISOLATION INVERTERS
* A NAND SR latch on sn and rn loads them according to its state, which gave 5 to 8 mV of
* hysteresis at the channel input. These inverters rest low on both sides whatever the state.
* Strong pull-up to switch early once sn or rn leaves the common dip
xisp s sn vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2
xisn s sn vss vss sg13_lv_nmos w=1u l=0.13u
xirp r rn vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2
xirn r rn vss vss sg13_lv_nmos w=1u l=0.13u

* SR LATCH
* NOR pair, s high sets q, r high clears it
xqa1 qa s vdda vdda sg13_lv_pmos w=2u l=0.13u
xqa2 qb q qa vdda sg13_lv_pmos w=4u l=0.13u ng=2
* 5u matches the 2u + 3u that r drives, to keep the inverter loads equal
xqa3 qb s vss vss sg13_lv_nmos w=5u l=0.13u ng=2
xqa4 qb q vss vss sg13_lv_nmos w=1u l=0.13u
xqb1 qc r vdda vdda sg13_lv_pmos w=2u l=0.13u
xqb2 q qb qc vdda sg13_lv_pmos w=4u l=0.13u ng=2
xqb3 q r vss vss sg13_lv_nmos w=2u l=0.13u
xqb4 q qb vss vss sg13_lv_nmos w=1u l=0.13u

* OUTPUT BUFFER
xbn dout qb vss vss sg13_lv_nmos w=2u l=0.13u
xbp dout qb vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2
* r pulls dout low directly, so a falling decision does not wait for the NOR pull-up stack
xbr dout r vss vss sg13_lv_nmos w=3u l=0.13u

* WIRE LOADS
cwap ap vss 5f  $ preamp to storage capacitor
cwan an vss 5f
cwxp xp vss 3f  $ storage capacitor to latch input
cwxn xn vss 3f
cwsn sn vss 2f  $ latch to isolation inverters
cwrn rn vss 2f
cwdo dout vss 3f  $ buffer to cell edge

.ends jw_cmp
