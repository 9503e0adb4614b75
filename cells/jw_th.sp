.subckt jw_th inp inn trk trkb eq hp hn vdda vss

* TRACK SWITCHES
* 4u puts Ron near 240 ohm at tt with the bootstrapped VGS, so Ron*C_H stays near 20 ps
xswp inp gatep hp vss sg13_lv_nmos w=4u l=0.13u ng=2
xswn inn gaten hn vss sg13_lv_nmos w=4u l=0.13u ng=2

* DUMMY SWITCHES
* half the track switch, to take back the half of its channel charge that lands on the hold node
xdmp hp trkb hp vss sg13_lv_nmos w=2u l=0.13u
xdmn hn trkb hn vss sg13_lv_nmos w=2u l=0.13u

* HOLD CAPACITORS
* 7.2u square, about 80 fF
xchp hp vss cap_cmim w=7.2u l=7.2u
xchn hn vss cap_cmim w=7.2u l=7.2u

* EQUALISER
* 1u takes the differential hold voltage well under 0.1 mV within the 500 ps eq slot
xeq hp eq hn vss sg13_lv_nmos w=1u l=0.13u

* BOOTSTRAP CAPACITORS
* 16u square, about 385 fF, so that sharing with the gate node leaves VGS near 0.9 vdda
xcbp topp botp cap_cmim w=16u l=16u
xcbn topn botn cap_cmim w=16u l=16u

* BOOTSTRAP RECHARGE
* The n-wells sit on the top plate, which is the highest node while tracking.
* The trk-gated device blocks the top plate from draining into vdda during the few
* tens of ps after trk rises, while the plate is already boosted and the gate is not.
* Both refill the capacitor to within about 3 mV of vdda in the 1.75 ns hold, the
* gate-gated one is kept small because it loads the gate node.
xrtp vdda trk midp topp sg13_lv_pmos w=8u l=0.13u ng=4
xrgp midp gatep topp topp sg13_lv_pmos w=3u l=0.13u
xrtn vdda trk midn topn sg13_lv_pmos w=8u l=0.13u ng=4
xrgn midn gaten topn topn sg13_lv_pmos w=3u l=0.13u

* BOTTOM PLATE RESET
* 8u brings the bottom plate down with the gate at the sampling edge, so that the top
* plate never stands a full vdda above a gate that has already fallen. It also holds
* the plate near vss against the input tie while trk leads trkb at the start of tracking.
xrbp botp trkb vss vss sg13_lv_nmos w=8u l=0.13u ng=2
xrbn botn trkb vss vss sg13_lv_nmos w=8u l=0.13u ng=2

* BOTTOM PLATE TO INPUT
* Driven by trk rather than by the boosted gate, so the bottom plate is held from the
* first edge on. 6u keeps its lag behind a 1.7 GHz input, and so the VGS ripple, small.
xbip inp trk botp vss sg13_lv_nmos w=6u l=0.13u ng=2
xbin inn trk botn vss sg13_lv_nmos w=6u l=0.13u ng=2

* CONNECT SWITCHES
* 8u lifts the gate within about 100 ps of trkb falling at ss_cold
xcnp gatep conp topp topp sg13_lv_pmos w=8u l=0.13u ng=4
xcnn gaten conn topn topn sg13_lv_pmos w=8u l=0.13u ng=4

* CONNECT SWITCH GATE DRIVE
* The gate is held at the input while tracking, so the connect switch sees VSG of about vdda.
* The input tie is small so that it lets go early at the sampling edge.
xcdp conp trk inp vss sg13_lv_nmos w=3u l=0.13u
xcdn conn trk inn vss sg13_lv_nmos w=3u l=0.13u
xcup conp trk vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4
xcun conn trk vdda vdda sg13_lv_pmos w=8u l=0.13u ng=4

* The kick capacitors couple trkb into the gate drive, about 55 fF each. At the sampling
* edge they turn the connect switch off before the pull-down takes over, which sets the
* gate fall time. At the start of tracking they help the tie pull the node down.
xckcp trkb conp cap_cmim w=6u l=6u
xckcn trkb conn cap_cmim w=6u l=6u

* GATE PRECHARGE
* Diodes from trk lift the gate to about trk - Vt ahead of the boost, which saves charge on
* the bootstrap capacitor. They only conduct from trk into the gate, so they never hold the
* gate up while it falls. They feed the pull-down's middle node, behind the protection
* device, because trk falls about 30 ps before trkb rises and a diode on the gate itself
* would then carry the whole boosted gate from gate to source. 6u also lifts the gate
* a little against the pull-down while trk leads trkb, which keeps the top plate and
* the connect gate within vdda of it.
xgpp trk trk pdp vss sg13_lv_nmos w=6u l=0.13u ng=2
xgpn trk trk pdn vss sg13_lv_nmos w=6u l=0.13u ng=2

* GATE PULL-DOWN
* The protection device keeps the pull-down's drain below vdda while the gate is boosted.
* 16u each gives a gate fall just under 20 ps at ss_cold behind the clock generator's
* trkb edge, which rises in about 45 ps there.
xprp gatep vdda pdp vss sg13_lv_nmos w=16u l=0.13u ng=4
xprn gaten vdda pdn vss sg13_lv_nmos w=16u l=0.13u ng=4
xpdp pdp trkb vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xpdn pdn trkb vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* WIRE LOADS
cwhp hp vss 2f     $ hold node to the follower gate
cwhn hn vss 2f
cwgp gatep vss 1f  $ bootstrapped gate
cwgn gaten vss 1f
cwip inp vss 2f    $ input tap off the shared input line
cwin inn vss 2f

.ends jw_th
