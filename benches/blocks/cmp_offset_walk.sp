* Comparator offset after auto-zero and again after 150 ns of running: cmp_offset with a second search
.include $ROOT/benches/bench_clock.sp
.include $ROOT/benches/standin_clock.sp
.include $ROOT/cells/jw_channel.sp
.option klu
* the solver settings of cmp_offset, so that the first search is the one CI judges
.option chgtol=1e-13

.param cm = 0.2
.param tslot = 500p
.param trun = 1.1n
.param tsearch = 13.5n
.param tfirst = 34n
.param tsecond = 163.5n
.param first = 6m
.param ttrk = 250p

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* FIRST SEARCH
* cmp_offset's halving search, from tsearch to the end of its run at tfirst
bgate1 gate1 0 v = (time > {tsearch}) * (time < {tfirst}) * min(max(v(trk0) / {vdd}, 0), 1)
cwin1 windows1 0 1p
rwin1 windows1 0 1T
bwin1 0 windows1 i = 1p * v(gate1) / {ttrk}
cvd1 vd1 0 1p
rvd1 vd1 0 1T
bvd1 0 vd1 i = -1p * {first} * pow(2, -v(windows1)) * (2 * v(dout0) / {vdd} - 1) * v(gate1) / {ttrk}

* SECOND SEARCH
* The input stays at the first trip point while the ring runs, and the same search starts again
* from there 150 ns after the first, so its result less the first is the walk of the running store.
bgate2 gate2 0 v = (time > {tsecond}) * min(max(v(trk0) / {vdd}, 0), 1)
cwin2 windows2 0 1p
rwin2 windows2 0 1T
bwin2 0 windows2 i = 1p * v(gate2) / {ttrk}
cvd2 vd2 0 1p
rvd2 vd2 0 1T
bvd2 0 vd2 i = -1p * {first} * pow(2, -v(windows2)) * (2 * v(dout0) / {vdd} - 1) * v(gate2) / {ttrk}
bvd vd 0 v = v(vd1) + v(vd2)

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
xclk clk2g rc_run trk0 trkb0 eq0 az0 azb0 lclk0 dclk vddc 0 ch0_clock
xch0 inp inn trk0 trkb0 eq0 az0 azb0 lclk0 vbn vbp vrl dout0 vdda 0 jw_channel

* LOADS
cl0 dout0 0 20f
cld dclk 0 20f

.control
save vd inp inn trk0 lclk0 az0 eq0 dout0 xch0.hp xch0.hn xch0.xcmp.xp xch0.xcmp.xn xch0.xcmp.ap xch0.xcmp.an
* The first record ends where cmp_offset's run ends. ngspice reports the stop as "Too many
* iterations without convergence" and then goes on; the first search gave cmp_offset's offsets
* on samples 1 and 2 to the last printed digit.
stop when time > 34n
tran 10p 184n
let hp = v(xch0.hp)
let hn = v(xch0.hn)
let xp = v(xch0.xcmp.xp)
let xn = v(xch0.xcmp.xn)
let ap = v(xch0.xcmp.ap)
let an = v(xch0.xcmp.an)
write cmp_offset_walk_first.raw vd inp inn trk0 lclk0 az0 eq0 dout0 hp hn xp xn ap an
delete all
resume
let hp = v(xch0.hp)
let hn = v(xch0.hn)
let xp = v(xch0.xcmp.xp)
let xn = v(xch0.xcmp.xn)
let ap = v(xch0.xcmp.ap)
let an = v(xch0.xcmp.an)
rusage totiter time
write cmp_offset_walk.raw vd inp inn trk0 lclk0 az0 eq0 dout0 hp hn xp xn ap an
.endc

.end
