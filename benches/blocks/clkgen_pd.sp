jw_clkgen power-down bench

.include $ROOT/cells/jw_clkgen.sp
.param tstop=16.06n

* SUPPLIES
* each block has its own vddc source, so its current is read apart
vddc vddc 0 {vdd}
vddh vddh 0 {vdd}
vddl vddl 0 {vdd}
vaux vaux 0 {vdd}

* CLOCK
* 2 GHz from 50 ohm with 30 ps edges; it stops high from 17.03 ns to 217.25 ns,
* runs again and stops low from 221.28 ns. Each switch-over meets a pulse train at
* the level that it holds, so no edge is cut, and the trains end, so nothing moves
* while the clock is stopped.
vca ca 0 pulse(0 {vdd} 0 30p 30p 220p 500p 35)
vcb cb 0 pulse(0 {vdd} 217n 30p 30p 220p 500p 9)
bclk clksrc 0 v = time < 17.03n ? v(ca) : (time < 217.25n ? {vdd} : (time < 221.28n ? v(cb) : 0))
rclk clksrc clk2g 50

* RUN ENABLE
* rises at 1 ns and falls at tstop, through a kit inverter pair on the bench supply
vrun runsrc 0 pwl(0 0 1n 0 1.03n {vdd} {tstop} {vdd} {tstop+30p} 0)
xrp1 runb runsrc vaux vaux sg13_lv_pmos w=1u l=0.13u
xrn1 runb runsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xrp2 rc_run runb vaux vaux sg13_lv_pmos w=1u l=0.13u
xrn2 rc_run runb 0 0 sg13_lv_nmos w=0.5u l=0.13u
* the sequencer's track and release as jw_seq times them: cm_trk for one clk500 cycle from
* rc_run, ring_go four cycles after the track's end
vcmt cmtsrc 0 pwl(0 0 1n 0 1.03n {vdd} 3n {vdd} 3.03n 0)
xcp1 cmtb cmtsrc vaux vaux sg13_lv_pmos w=1u l=0.13u
xcn1 cmtb cmtsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcp2 cm_trk cmtb vaux vaux sg13_lv_pmos w=1u l=0.13u
xcn2 cm_trk cmtb 0 0 sg13_lv_nmos w=0.5u l=0.13u
vgo gosrc 0 pwl(0 0 11n 0 11.03n {vdd} {tstop} {vdd} {tstop+30p} 0)
xgp1 gob gosrc vaux vaux sg13_lv_pmos w=1u l=0.13u
xgn1 gob gosrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xgp2 ring_go gob vaux vaux sg13_lv_pmos w=1u l=0.13u
xgn2 ring_go gob 0 0 sg13_lv_nmos w=0.5u l=0.13u

* BLOCK
xdut clk2g rc_run cm_trk ring_go trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3
+ eq0 eq1 eq2 eq3 az0 az1 az2 az3 azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dclk vddc 0 jw_clkgen

* CHANNEL LOADS
ctrk0 trk0 0 30f
ctrk1 trk1 0 30f
ctrk2 trk2 0 30f
ctrk3 trk3 0 30f
ctrkb0 trkb0 0 30f
ctrkb1 trkb1 0 30f
ctrkb2 trkb2 0 30f
ctrkb3 trkb3 0 30f
ceq0 eq0 0 10f
ceq1 eq1 0 10f
ceq2 eq2 0 10f
ceq3 eq3 0 10f
caz0 az0 0 8f
caz1 az1 0 8f
caz2 az2 0 8f
caz3 az3 0 8f
cazb0 azb0 0 8f
cazb1 azb1 0 8f
cazb2 azb2 0 8f
cazb3 azb3 0 8f
clclk0 lclk0 0 30f
clclk1 lclk1 0 30f
clclk2 lclk2 0 30f
clclk3 lclk3 0 30f
cdclk dclk 0 20f

* HELD BLOCKS
* two more copies that never run, with rc_run low and clk2g held high or low;
* their operating point shows where every node settles after a long stop
vclkh clkh 0 {vdd}
rclkh clkh clk2gh 50
xdch clk2gh 0 0 0 trk0h trk1h trk2h trk3h trkb0h trkb1h trkb2h trkb3h
+ eq0h eq1h eq2h eq3h az0h az1h az2h az3h azb0h azb1h azb2h azb3h lclk0h lclk1h lclk2h lclk3h dclkh vddh 0 jw_clkgen
rclkl clk2gl 0 50
xdcl clk2gl 0 0 0 trk0l trk1l trk2l trk3l trkb0l trkb1l trkb2l trkb3l
+ eq0l eq1l eq2l eq3l az0l az1l az2l az3l azb0l azb1l azb2l azb3l lclk0l lclk1l lclk2l lclk3l dclkl vddl 0 jw_clkgen

* SOLVER
* Gear integration: with the trapezoidal rule the supply current rings by tens of
* microamps around its true value once the steps grow to a nanosecond
.options method=gear

.control
let vh = @vddc[dc]
let thm = vh/2
let ihigh = 0
let ilow = 0
let errors = 0
let midmax = 0
foreach phase 60 190 310 440
  let tv = 16e-9 + $phase*1e-12
  alterparam tstop = $&tv
  reset
  tran 1p 421n 0 1n

  * ENTRY CHECK
  * the ring ran before rc_run fell
  meas tran tshift when v(xdut.q1)=$&thm rise=1
  * STOPS
  foreach stop 216 420
    let ts = $stop*1e-9
    meas tran iend find i(vddc) at=$&ts
    let iua = -iend*1e6
    if $stop < 300
      let ihigh = max(ihigh, iua)
    else
      let ilow = max(ilow, iua)
    end
    * halted: trk, azb, lclk and dclk low, trkb, eq and az high
    foreach line trk0 trk1 trk2 trk3 azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dclk
      meas tran vx find v({$line}) at=$&ts
      if vx > 0.1*vh
        echo "phase $phase stop $stop: {$line} at $&vx"
        let errors = errors + 1
      end
    end
    foreach line trkb0 trkb1 trkb2 trkb3 eq0 eq1 eq2 eq3 az0 az1 az2 az3
      meas tran vx find v({$line}) at=$&ts
      if vx < 0.9*vh
        echo "phase $phase stop $stop: {$line} at $&vx"
        let errors = errors + 1
      end
    end
    meas tran vx find v(xdut.q0) at=$&ts
    if vx < 0.9*vh
      let errors = errors + 1
    end
    foreach k 1 2 3
      meas tran vx find v(xdut.q{$k}) at=$&ts
      if vx > 0.1*vh
        let errors = errors + 1
      end
    end
    foreach node cm cmb ckn d0 d0b d1 d1b dd ddb gck halt open p0 p1 p2 p3 q0 q0b q1 q1b q2 q2b q3 q3b run s1 s1b stop sync syncb wd wq wqb gob xctl.d3 xctl.dd1 xdclk.yb xph0.lb xph1.lb xph2.lb xph3.lb l0 l1 l2 l3 ckd xazeq0.n5 xazeq1.n5 xazeq2.n5 xazeq3.n5 xazeq0.halt xazeq1.halt xazeq2.halt xazeq3.halt xgate.ck1 xgate.ck2 xgate.ck3 xgate.ck4 xgate.ckx xgate.gb xgate.m xlclk0.yb xlclk1.yb xlclk2.yb xlclk3.yb xpulse0.a xpulse0.b xpulse1.a xpulse1.b xpulse2.a xpulse2.b xpulse3.a xpulse3.b xring0.n1 xring0.n1b xring0.x xring0.xb xring0.xn xring1.n1 xring1.n1b xring1.x xring1.xb xring1.xn xring2.n1 xring2.n1b xring2.x xring2.xb xring2.xn xring3.n1 xring3.n1b xring3.x xring3.xb xring3.xn xsync1.n1 xsync1.n1b xsync1.x xsync1.xb xsync1.xn xsync2.n1 xsync2.n1b xsync2.x xsync2.xb xsync2.xn xword.n1 xword.n1b xword.x xword.xb xword.xn
      meas tran vx find v(xdut.{$node}) at=$&ts
      let mid = min(vx, vh - vx)
      if mid > 0.1*vh
        echo "phase $phase stop $stop: node {$node} at $&vx"
      end
      let midmax = max(midmax, mid)
    end
  end
end
let pd_idd_high_ua = ihigh
let pd_idd_low_ua = ilow
let pd_level_errors = errors
let pd_mid_mv = midmax*1e3
echo "pd_idd_high_ua = $&pd_idd_high_ua"
echo "pd_idd_low_ua = $&pd_idd_low_ua"
echo "pd_level_errors = $&pd_level_errors"
echo "pd_mid_mv = $&pd_mid_mv"

* HELD BLOCKS
let idch = -i(vddh)[0]*1e6
let idcl = -i(vddl)[0]*1e6
let dcmid = 0
foreach inst xdch xdcl
  foreach node cm cmb ckn d0 d0b d1 d1b dd ddb gck halt open p0 p1 p2 p3 q0 q0b q1 q1b q2 q2b q3 q3b run s1 s1b stop sync syncb wd wq wqb gob xctl.d3 xctl.dd1 xdclk.yb xph0.lb xph1.lb xph2.lb xph3.lb l0 l1 l2 l3 ckd xazeq0.n5 xazeq1.n5 xazeq2.n5 xazeq3.n5 xazeq0.halt xazeq1.halt xazeq2.halt xazeq3.halt xgate.ck1 xgate.ck2 xgate.ck3 xgate.ck4 xgate.ckx xgate.gb xgate.m xlclk0.yb xlclk1.yb xlclk2.yb xlclk3.yb xpulse0.a xpulse0.b xpulse1.a xpulse1.b xpulse2.a xpulse2.b xpulse3.a xpulse3.b xring0.n1 xring0.n1b xring0.x xring0.xb xring0.xn xring1.n1 xring1.n1b xring1.x xring1.xb xring1.xn xring2.n1 xring2.n1b xring2.x xring2.xb xring2.xn xring3.n1 xring3.n1b xring3.x xring3.xb xring3.xn xsync1.n1 xsync1.n1b xsync1.x xsync1.xb xsync1.xn xsync2.n1 xsync2.n1b xsync2.x xsync2.xb xsync2.xn xword.n1 xword.n1b xword.x xword.xb xword.xn
    let vx = v({$inst}.{$node})[0]
    let mid = min(vx, vh - vx)
    if mid > 0.1*vh
      echo "{$inst}: node {$node} at $&vx"
    end
    let dcmid = max(dcmid, mid)
  end
end
let dc_mid_mv = dcmid*1e3
echo "dc_idd_high_ua = $&idch"
echo "dc_idd_low_ua = $&idcl"
echo "dc_mid_mv = $&dc_mid_mv"
.endc

.end
