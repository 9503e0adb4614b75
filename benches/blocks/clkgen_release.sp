jw_clkgen release swept across one clk2g period

.include $ROOT/cells/jw_clkgen.sp
.param trel=2.2n

* SUPPLIES
vddc vddc 0 {vdd}
vaux vaux 0 {vdd}

* CLOCK
* 2 GHz from 50 ohm, 30 ps edges, rising at every multiple of 0.5 ns
vclk clksrc 0 pulse(0 {vdd} 0 30p 30p 220p 500p)
rclk clksrc clk2g 50

* RUN ENABLE
* rises at trel, through a kit inverter pair on the bench supply
vrun runsrc 0 pwl(0 0 {trel} 0 {trel+30p} {vdd})
xrp1 runb runsrc vaux vaux sg13_lv_pmos w=1u l=0.13u
xrn1 runb runsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xrp2 rc_run runb vaux vaux sg13_lv_pmos w=1u l=0.13u
xrn2 rc_run runb 0 0 sg13_lv_nmos w=0.5u l=0.13u
* the sequencer's track and release as jw_seq times them: cm_trk for one clk500 cycle from
* rc_run, ring_go four cycles after the track's end
vcmt cmtsrc 0 pwl(0 0 {trel} 0 {trel+30p} {vdd} {trel+2n} {vdd} {trel+2.03n} 0)
xcp1 cmtb cmtsrc vaux vaux sg13_lv_pmos w=1u l=0.13u
xcn1 cmtb cmtsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcp2 cm_trk cmtb vaux vaux sg13_lv_pmos w=1u l=0.13u
xcn2 cm_trk cmtb 0 0 sg13_lv_nmos w=0.5u l=0.13u
vgo gosrc 0 pwl(0 0 {trel+10n} 0 {trel+10.03n} {vdd})
xgp1 gob gosrc vaux vaux sg13_lv_pmos w=1u l=0.13u
xgn1 gob gosrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xgp2 ring_go gob vaux vaux sg13_lv_pmos w=1u l=0.13u
xgn2 ring_go gob 0 0 sg13_lv_nmos w=0.5u l=0.13u

* BLOCK
xdut clk2g rc_run cm_trk ring_go trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 eq0 eq1 eq2 eq3
+ az0 az1 az2 az3 azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dclk vddc 0 jw_clkgen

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

.control
save rc_run xdut.gck xdut.run xdut.q0 xdut.q1 xdut.q2 xdut.q3 trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 eq0 eq1 eq2 eq3 az0 az1 az2 az3 azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dclk
let vh = @vddc[dc]
let thm = vh/2
let th1 = vh/3
let th2 = 2*vh/3
let bad_ring = 0
let runts = 0
let gck_runts = 0
let fmin = 1e3
let fmax = 0

* SWEEP
* Sixteen releases 31.25 ps apart across one clk2g period, then eight halvings of the
* interval in which the first sampling edge moves to the next clock cycle, so the last
* runs bring ring_go within about 0.1 ps of the instant at which the first synchroniser
* stage stops taking it. rc_run, cm_trk and ring_go move together.
let lo = 0
let hi = 0
let tlo = 0
let tprev = 0
let vprev = 0
foreach step 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23
  if $step < 16
    let tv = 2.2e-9 + $step*31.25e-12
  else
    if $step eq 16
      if hi eq 0
        let lo = vprev
        let hi = 2.7e-9
        let tlo = tprev
      end
    end
    let tv = (lo + hi)/2
  end
  alterparam trel = $&tv
  reset
  tran 1p 22n 0 10p

  * FIRST SAMPLING EDGE
  meas tran trun when v(rc_run)=$&thm rise=1
  meas tran tgo when v(xdut.run)=$&thm rise=1
  meas tran tfirst when v(trk0)=$&thm fall=1 from=$&tgo
  let first = (tfirst - trun)*1e9
  let fmin = min(fmin, first)
  let fmax = max(fmax, first)
  if $step < 16
    if $step > 0
      if tfirst > tprev + 250p
        let lo = vprev
        let hi = tv
        let tlo = tprev
      end
    end
    let tprev = tfirst
    let vprev = tv
  else
    if tfirst > tlo + 250p
      let hi = tv
    else
      let lo = tv
    end
  end

  * ONE-HOT RING
  * the state 250 ps after each of the first ten ring clock edges after run rises
  let hot_fail = 0
  let k = 1
  while k <= 10
    meas tran tg when v(xdut.gck)=$&thm rise=$&k from=$&tgo
    let ts = tg + 250p
    let hot = 0
    foreach bit 0 1 2 3
      meas tran vq find v(xdut.q{$bit}) at=$&ts
      if vq > thm
        let hot = hot + 1
      end
    end
    if hot ne 1
      let hot_fail = 1
    end
    let k = k + 1
  end
  let bad_ring = bad_ring + hot_fail

  * RUNTS AND DIPS
  * a clean edge crosses vdd/3 and 2vdd/3 alike, so any difference between the two
  * counts on a line is a runt or a dip; an edge still under way when the run ends
  * leaves the line between the two levels and is not counted. The ring clock is
  * counted apart, because its first pulse may be cut when rc_run meets the clock
  * gate's closing instant, which the synchroniser's ten nanoseconds later absorb.
  let n = length(time)
  let runt = 0
  let gckrunt = 0
  let idx = 0
  foreach line xdut.gck trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 eq0 eq1 eq2 eq3 az0 az1 az2 az3 azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dclk
    let s1 = v({$line}) gt th1
    let s2 = v({$line}) gt th2
    let e1 = s1[1,n-1] - s1[0,n-2]
    let e2 = s2[1,n-1] - s2[0,n-2]
    let c1 = mean(e1 gt 0)*length(e1)
    let c2 = mean(e2 gt 0)*length(e2)
    let c3 = mean(e1 lt 0)*length(e1)
    let c4 = mean(e2 lt 0)*length(e2)
    let d = floor(abs(c1 - c2) + abs(c3 - c4) - abs(s1[n-1] - s2[n-1]) + 0.5)
    if d > 0
      echo "release $step: {$line} crosses vdd/3 and 2vdd/3 a different number of times ($&c1 $&c2 $&c3 $&c4)"
    end
    if idx eq 0
      let gckrunt = gckrunt + d
    else
      let runt = runt + d
    end
    let idx = idx + 1
  end
  let runts = runts + runt
  let gck_runts = gck_runts + gckrunt
  echo "release $step at $&tv s: one_hot $&hot_fail (0 is one-hot), phase line runts $&runt, ring clock runts $&gckrunt, rc_run to first sample $&first ns"
  destroy all
end

* SUMMARY
let release_ring_fails = bad_ring
let release_runts = runts
let release_gck_runts = gck_runts
let release_first_min_ns = fmin
let release_first_max_ns = fmax
let release_first_spread_ns = fmax - fmin
let release_window_ps = (hi - lo)*1e12
echo "release_ring_fails = $&release_ring_fails"
echo "release_runts = $&release_runts"
echo "release_gck_runts = $&release_gck_runts"
echo "release_first_min_ns = $&release_first_min_ns"
echo "release_first_max_ns = $&release_first_max_ns"
echo "release_first_spread_ns = $&release_first_spread_ns"
echo "release_window_ps = $&release_window_ps"
.endc

.end
