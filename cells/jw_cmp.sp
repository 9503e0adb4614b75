.subckt jw_cmp op on az azb lclk vbn vrl dout vdda vss

* PREAMPLIFIER
* The auto-zero stores what the output holds at az, so the output must forget the last sample
* within the 600 ps from eq to az: to 0.5 % at ss_cold. The load and a short, narrow pair set
* its time constant near 100 ps, with the follower's own pole ahead of it. The pair's offset is
* stored with the rest, so its area does not matter; its gate is the followers' load.
* 640 uA tail, 5 uA per um of the bias diode
xpt tail vbn vss vss sg13_lv_nmos w=128u l=0.5u ng=32
xpp an op tail vss sg13_lv_nmos w=24u l=0.13u ng=6
xpn ap on tail vss sg13_lv_nmos w=24u l=0.13u ng=6
* about 1.2 kohm, the same 380 mV drop as before at twice the current; input to latch gain
* 2.1 to 2.9 from ff_hot to ss_cold
xrp vdda an vss rppd w=1u l=4.5u
xrn vdda ap vss rppd w=1u l=4.5u

* OFFSET STORAGE
* about 250 fF, top plate on the floating latch input
xcp xp ap cap_cmim w=13u l=13u
xcn xn an cap_cmim w=13u l=13u
* The same switches serve the auto-zero pulse and the halted ring. Each pulse closes about a
* third of the stored error through the switch and the load, so the store follows a new offset
* or common mode within a few cycles, and the halted auto-zero settles long before release.
xshp xp azb vrl vdda sg13_lv_pmos w=6u l=0.13u ng=2
xshn xn azb vrl vdda sg13_lv_pmos w=6u l=0.13u ng=2
* half-size dummies on the complementary pulse take back the channel charge that each switch
* leaves on its latch input as it opens
xsdp xp az xp vdda sg13_lv_pmos w=3u l=0.13u
xsdn xn az xn vdda sg13_lv_pmos w=3u l=0.13u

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
* The reset must be over before az, so that no part of the decision is stored: 3u and 2u lift
* sn, rn, dp and dn within about 160 ps of lclk falling at ss_cold, against 260 ps with 1u.
xrsp sn lclk vdda vdda sg13_lv_pmos w=3u l=0.13u
xrsn rn lclk vdda vdda sg13_lv_pmos w=3u l=0.13u
xrdp dp lclk vdda vdda sg13_lv_pmos w=2u l=0.13u
xrdn dn lclk vdda vdda sg13_lv_pmos w=2u l=0.13u
* The equalisers make the reset symmetric, so that its kick on the floating inputs does not
* depend on the decision. dp and dn start near vss, where only the NMOS pair conducts.
* Each equaliser is two devices in opposite orientation: one multi-finger device puts
* unequal junctions on its two ends, which gave 0.8 mV of systematic offset.
xeqs1 sn lclk rn vdda sg13_lv_pmos w=3u l=0.13u
xeqs2 rn lclk sn vdda sg13_lv_pmos w=3u l=0.13u
xeqd1 dp lclk dn vdda sg13_lv_pmos w=2u l=0.13u
xeqd2 dn lclk dp vdda sg13_lv_pmos w=2u l=0.13u
xeqn1 dp lclkb dn vss sg13_lv_nmos w=2u l=0.13u
xeqn2 dn lclkb dp vss sg13_lv_nmos w=2u l=0.13u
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
