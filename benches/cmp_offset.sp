* Comparator offset after auto-zero: one channel, trip point found by a halving search
.include bench_clock.sp
.include standin_clock.sp
.include ../cells/jw_channel.sp
.option klu
* chgtol 100 fC (10 fC by default): on mismatch sample 1 at tt (2026-12-21) it took 31 % fewer solver
* iterations, 41 % with the tanh clock, and against a run of that clock at reltol=1e-4 the offset
* moved by 0.0005 mV and the offset law's error by 0.009 mV. trtol stays at 1, where ngspice puts it
* for the XSPICE ring.
.option chgtol=1e-13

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
* Once a channel cycle, while channel 0 tracks, the input ramps against the last decision,
* which the latch holds from the cycle before. The step halves from window to window, so the
* input ends at the trip point. The window is the track pulse, half a clock period wide at every
* corner; the equalise pulse, which was the window before, is longer than a slot since eq
* covers the auto-zero, and its steps no longer summed to a halving search.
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
iref 0 ibias 50u
xbias ibias vddc vbn vbp vrl vdda 0 jw_bias

* CHANNEL 0 AND ITS CLOCKS
* channel 0's own drivers and the product's clock gate, with the ring in XSPICE (standin_clock.sp)
xclk clk2g rc_run trk0 trkb0 eq0 az0 azb0 lclk0 dclk vddc 0 ch0_clock
xch0 inp inn trk0 trkb0 eq0 az0 azb0 lclk0 vbn vbp vrl dout0 vdda 0 jw_channel

* LOADS
cl0 dout0 0 20f
cld dclk 0 20f

.control
save vd inp inn trk0 lclk0 az0 eq0 dout0 xch0.hp xch0.hn xch0.xcmp.xp xch0.xcmp.xn xch0.xcmp.ap xch0.xcmp.an
tran 10p 34n
let hp = v(xch0.hp)
let hn = v(xch0.hn)
let xp = v(xch0.xcmp.xp)
let xn = v(xch0.xcmp.xn)
let ap = v(xch0.xcmp.ap)
let an = v(xch0.xcmp.an)
write cmp_offset.raw vd inp inn trk0 lclk0 az0 eq0 dout0 hp hn xp xn ap an
.endc

.end
