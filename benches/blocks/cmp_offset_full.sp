* Comparator offset after auto-zero with the whole clock generator: the check on the stand-in
* clock of cmp_offset (standin_clock.sp). The same channel, bias, search, clock source and solver
* settings as cmp_offset: the 100 fC charge tolerance, and trtol 1, which ngspice sets there for the
* XSPICE ring and which is set here by hand, since this deck has no XSPICE device.
.include $ROOT/benches/bench_clock.sp
.include $ROOT/cells/jw_clkgen.sp
.include $ROOT/cells/jw_channel.sp
.option klu
.option chgtol=1e-13 trtol=1

.param cm = 0.2
.param tslot = 500p
.param trun = 1.1n
.param tsearch = 13.5n
.param first = 6m
.param ttrk = 250p

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* SEARCH
* Once a channel cycle, while channel 0 tracks, the input ramps against the last decision.
* The step halves from window to window, so the input ends at the trip point.
bgate gate 0 v = (time > {tsearch}) * min(max(v(trk0) / {vdd}, 0), 1)
cwin windows 0 1p
rwin windows 0 1T
bwin 0 windows i = 1p * v(gate) / {ttrk}
cvd vd 0 1p
rvd vd 0 1T
bvd 0 vd i = -1p * {first} * pow(2, -v(windows)) * (2 * v(dout0) / {vdd} - 1) * v(gate) / {ttrk}

* INPUT
* 50 ohm differential source at the common mode
bsp sp 0 v = {cm} + v(vd) / 2
bsn sn 0 v = {cm} - v(vd) / 2
rsp sp inp 25
rsn sn inn 25

* CLOCK
xc2g c2g bench_clock period={tslot}
rc2g c2g clk2g 50

* CONTROL
* Bias on from the start. The hold nodes start where the halted macro leaves them, and the
* release takes them to the input's common mode and auto-zeroes before the ring starts.
vctl ctl 0 pwl(0 0 {trun} 0 {trun+30p} {vdd})
xc1p ctlb ctl vddc vddc sg13_lv_pmos w=1u l=0.13u
xc1n ctlb ctl 0 0 sg13_lv_nmos w=0.5u l=0.13u
xc2p rc_run ctlb vddc vddc sg13_lv_pmos w=2u l=0.13u
xc2n rc_run ctlb 0 0 sg13_lv_nmos w=1u l=0.13u
* the sequencer's track and release as jw_seq times them: cm_trk for one clk500 cycle from
* rc_run, ring_go four cycles after the track's end
vcmt cmtsrc 0 pwl(0 0 {trun} 0 {trun+30p} {vdd} {trun+2n} {vdd} {trun+2.03n} 0)
xcp1 cmtb cmtsrc vddc vddc sg13_lv_pmos w=1u l=0.13u
xcn1 cmtb cmtsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcp2 cm_trk cmtb vddc vddc sg13_lv_pmos w=1u l=0.13u
xcn2 cm_trk cmtb 0 0 sg13_lv_nmos w=0.5u l=0.13u
vgo gosrc 0 pwl(0 0 {trun+10n} 0 {trun+10.03n} {vdd})
xgp1 gob gosrc vddc vddc sg13_lv_pmos w=1u l=0.13u
xgn1 gob gosrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xgp2 ring_go gob vddc vddc sg13_lv_pmos w=1u l=0.13u
xgn2 ring_go gob 0 0 sg13_lv_nmos w=0.5u l=0.13u
iref 0 ibias 50u
xbias ibias vddc vbn vbp vrl vdda 0 jw_bias

* CLOCK GENERATOR AND CHANNEL 0
xclk clk2g rc_run cm_trk ring_go trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 eq0 eq1 eq2 eq3 az0 az1 az2 az3
+ azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dclk vddc 0 jw_clkgen
xch0 inp inn trk0 trkb0 eq0 az0 azb0 lclk0 vbn vbp vrl dout0 vdda 0 jw_channel

* LOADS
* the pin loads of the three channels left out
ctrk1 trk1 0 30f
ctrk2 trk2 0 30f
ctrk3 trk3 0 30f
ctrkb1 trkb1 0 30f
ctrkb2 trkb2 0 30f
ctrkb3 trkb3 0 30f
ceq1 eq1 0 10f
ceq2 eq2 0 10f
ceq3 eq3 0 10f
caz1 az1 0 5f
caz2 az2 0 5f
caz3 az3 0 5f
cazb1 azb1 0 2f
cazb2 azb2 0 2f
cazb3 azb3 0 2f
clclk1 lclk1 0 48f
clclk2 lclk2 0 48f
clclk3 lclk3 0 48f
cld dclk 0 20f
cl0 dout0 0 20f

.control
save clk2g vd inp inn trk0 lclk0 az0 eq0 dout0 xch0.hp xch0.hn xch0.xcmp.xp xch0.xcmp.xn xch0.xcmp.ap xch0.xcmp.an
tran 10p 34n
let hp = v(xch0.hp)
let hn = v(xch0.hn)
let xp = v(xch0.xcmp.xp)
let xn = v(xch0.xcmp.xn)
let ap = v(xch0.xcmp.ap)
let an = v(xch0.xcmp.an)
write cmp_offset_full.raw clk2g vd inp inn trk0 lclk0 az0 eq0 dout0 hp hn xp xn ap an
.endc

.end
