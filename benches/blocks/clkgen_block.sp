jw_clkgen running bench

.include $ROOT/cells/jw_clkgen.sp

* SUPPLIES
vddc vddc 0 {vdd}
vaux vaux 0 {vdd}

* CLOCK
* 2 GHz from 50 ohm, 30 ps edges
vclk clksrc 0 pulse(0 {vdd} 0 30p 30p 220p 500p)
rclk clksrc clk2g 50

* RUN ENABLE
* rises after four clock cycles, through a kit inverter pair on the bench supply
vrun runsrc 0 pwl(0 0 2.2n 0 2.23n {vdd})
xrp1 runb runsrc vaux vaux sg13_lv_pmos w=1u l=0.13u
xrn1 runb runsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xrp2 rc_run runb vaux vaux sg13_lv_pmos w=1u l=0.13u
xrn2 rc_run runb 0 0 sg13_lv_nmos w=0.5u l=0.13u
* the sequencer's track and release as jw_seq times them: cm_trk for one clk500 cycle from
* rc_run, ring_go four cycles after the track's end
vcmt cmtsrc 0 pwl(0 0 2.2n 0 2.23n {vdd} 4.2n {vdd} 4.23n 0)
xcp1 cmtb cmtsrc vaux vaux sg13_lv_pmos w=1u l=0.13u
xcn1 cmtb cmtsrc 0 0 sg13_lv_nmos w=0.5u l=0.13u
xcp2 cm_trk cmtb vaux vaux sg13_lv_pmos w=1u l=0.13u
xcn2 cm_trk cmtb 0 0 sg13_lv_nmos w=0.5u l=0.13u
vgo gosrc 0 pwl(0 0 12.2n 0 12.23n {vdd})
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
tran 1p 58n 0 5p

let vh = @vddc[dc]
let thm = vh/2
let th1 = vh/3
let th2 = 2*vh/3
let tlo = 0.2*vh
let thi = 0.8*vh

* START DELAY
meas tran trun when v(rc_run)=$&thm rise=1
meas tran tgo when v(xdut.run)=$&thm rise=1
meas tran tshift when v(xdut.q1)=$&thm rise=1
meas tran tup when v(trk0)=$&thm rise=1 from=$&tgo
meas tran tdn when v(trk0)=$&thm fall=1 from=$&tup
let run_delay_ns = (tgo - trun)*1e9
let ring_start_ns = (tshift - trun)*1e9
let first_sample_ns = (tdn - trun)*1e9
let first_trk_width_ps = (tdn - tup)*1e12
echo "run_delay_ns = $&run_delay_ns"
echo "ring_start_ns = $&ring_start_ns"
echo "first_sample_ns = $&first_sample_ns"
echo "first_trk_width_ps = $&first_trk_width_ps"

* COMMON-MODE TRACK AND HOLD
* every trk line rises once after release and falls again before the ring starts;
* the hold runs from the last of those falls to the first az or eq fall or trk rise
let cmup = 0
let cmdn = 1
let cmlast = 0
foreach ch 0 1 2 3
  meas tran tcr when v(trk{$ch})=$&thm rise=1 from=$&trun
  meas tran tcf when v(trk{$ch})=$&thm fall=1 from=$&trun
  let cmup = max(cmup, tcr)
  let cmdn = min(cmdn, tcf)
  let cmlast = max(cmlast, tcf)
end
let tend = tgo + 1n
foreach ch 0 1 2 3
  meas tran tx when v(az{$ch})=$&thm fall=1 from=$&cmlast
  let tend = min(tend, tx)
  meas tran tx when v(eq{$ch})=$&thm fall=1 from=$&cmlast
  let tend = min(tend, tx)
  meas tran tx when v(trk{$ch})=$&thm rise=1 from=$&cmlast
  let tend = min(tend, tx)
end
let cm_start_ns = (cmup - trun)*1e9
let cm_track_cycles = (cmdn - cmup)/500p
let hold_cycles = (tend - cmlast)/500p
echo "cm_start_ns = $&cm_start_ns"
echo "cm_track_cycles = $&cm_track_cycles"
echo "hold_cycles = $&hold_cycles"

* LEVELS THROUGH THE HOLD
* az, azb, eq and trkb must stay at their rails from release to the end of the
* hold, and trk, lclk and dclk low once the track has ended
let ta = cmlast + 150p
let tb = tend - 100p
let hmin = vh
let lmax = 0
foreach line az0 az1 az2 az3 eq0 eq1 eq2 eq3 trkb0 trkb1 trkb2 trkb3
  meas tran vx min v({$line}) from=$&ta to=$&tb
  let hmin = min(hmin, vx)
end
foreach line azb0 azb1 azb2 azb3 trk0 trk1 trk2 trk3 lclk0 lclk1 lclk2 lclk3 dclk
  meas tran vx max v({$line}) from=$&ta to=$&tb
  let lmax = max(lmax, vx)
end
foreach line az0 az1 az2 az3 eq0 eq1 eq2 eq3
  meas tran vx min v({$line}) from=0 to=$&tb
  let hmin = min(hmin, vx)
end
foreach line lclk0 lclk1 lclk2 lclk3 dclk
  meas tran vx max v({$line}) from=0 to=$&tb
  let lmax = max(lmax, vx)
end
let hold_high_min_v = hmin
let hold_low_max_v = lmax
echo "hold_high_min_v = $&hold_high_min_v"
echo "hold_low_max_v = $&hold_low_max_v"

* PULSES PER CHANNEL CYCLE
* each window starts 0.5 ns before the line's active edge, where it rests;
* a clean pulse crosses vdd/3 and 2vdd/3 once each way in every window
let t0 = tshift + 2n
let n = length(time)
let tt = time[1,n-1]
let pmax = 0
let pmin = 100
foreach line trk0 trk1 trk2 trk3 az0 az1 az2 az3 eq0 eq1 eq2 eq3 lclk0 lclk1 lclk2 lclk3 dclk trkb0 trkb1 trkb2 trkb3 azb0 azb1 azb2 azb3
  let s1 = v({$line}) gt th1
  let s2 = v({$line}) gt th2
  let e1 = s1[1,n-1] - s1[0,n-2]
  let e2 = s2[1,n-1] - s2[0,n-2]
  meas tran tref when v({$line})=$&thm cross=1 from=$&t0
  let k = 0
  while k < 20
    let ta = tref - 0.5n + k*2n
    let win = (tt ge ta) and (tt lt ta + 2n)
    let c1 = mean(win and (e1 gt 0))*length(tt)
    let c2 = mean(win and (e2 gt 0))*length(tt)
    let c3 = mean(win and (e1 lt 0))*length(tt)
    let c4 = mean(win and (e2 lt 0))*length(tt)
    let cmax = max(max(c1, c2), max(c3, c4))
    let cmin = min(min(c1, c2), min(c3, c4))
    let pmax = max(pmax, cmax)
    let pmin = min(pmin, cmin)
    if cmax > 1 | cmin < 1
      echo "bad window on {$line} at $&ta : $&c1 $&c2 $&c3 $&c4"
    end
    let k = k + 1
  end
end
echo "pulses_max = $&pmax"
echo "pulses_min = $&pmin"

* SAMPLING EDGES
* trk falls against the clk2g rise before it, over ten cycles per channel
let dmax = 0
let dmin = 1
let efmax = 0
let ermax = 0
let lagmax = -1
let lagmin = 1
foreach ch 0 1 2 3
  let k = 4
  while k < 14
    meas tran tf when v(trk{$ch})=$&thm fall=$&k from=$&t0
    let tw = tf - 0.5n
    meas tran tc when v(clk2g)=$&thm rise=1 from=$&tw
    let tw = tf - 0.2n
    meas tran tb when v(trkb{$ch})=$&thm rise=1 from=$&tw
    meas tran ef trig v(trk{$ch}) val=$&thi fall=1 from=$&tw targ v(trk{$ch}) val=$&tlo fall=1 from=$&tw
    meas tran er trig v(trkb{$ch}) val=$&tlo rise=1 from=$&tw targ v(trkb{$ch}) val=$&thi rise=1 from=$&tw
    let d = tf - tc
    let dmax = max(dmax, d)
    let dmin = min(dmin, d)
    let efmax = max(efmax, ef)
    let ermax = max(ermax, er)
    let lagmax = max(lagmax, tb - tf)
    let lagmin = min(lagmin, tb - tf)
    let k = k + 1
  end
end
let trk_skew_ps = (dmax - dmin)*1e12
let trk_delay_ps = dmax*1e12
let trk_fall_ps = efmax*1e12
let trkb_rise_ps = ermax*1e12
let trkb_lag_max_ps = lagmax*1e12
let trkb_lag_min_ps = lagmin*1e12
echo "trk_skew_ps = $&trk_skew_ps"
echo "trk_delay_ps = $&trk_delay_ps"
echo "trk_fall_ps = $&trk_fall_ps"
echo "trkb_rise_ps = $&trkb_rise_ps"
echo "trkb_lag_max_ps = $&trkb_lag_max_ps"
echo "trkb_lag_min_ps = $&trkb_lag_min_ps"

* GLITCH MARGIN
* the ring output into each pulse gate must rise after ckn falls and fall
* before ckn rises again; both are taken from the gck rise that moved it
let mearly = 1
let mlate = 1
foreach k 0 1 2 3
  meas tran tp when v(xdut.p{$k})=$&thm rise=5 from=$&t0
  let tw = tp - 0.5n
  meas tran tg when v(xdut.gck)=$&thm rise=1 from=$&tw
  meas tran tn when v(xdut.ckn)=$&thm fall=1 from=$&tg
  let mearly = min(mearly, tp - tn)
  meas tran tp when v(xdut.p{$k})=$&thm fall=5 from=$&t0
  let tw = tp - 0.5n
  meas tran tg when v(xdut.gck)=$&thm rise=1 from=$&tw
  meas tran tn when v(xdut.ckn)=$&thm fall=1 from=$&tg
  meas tran tr when v(xdut.ckn)=$&thm rise=1 from=$&tn
  let mlate = min(mlate, tr - tp)
end
let margin_early_ps = mearly*1e12
let margin_late_ps = mlate*1e12
echo "margin_early_ps = $&margin_early_ps"
echo "margin_late_ps = $&margin_late_ps"

* PHASE TIMING
* lag of each channel 0 edge after its ideal place, counted from the clk2g rise
* that starts slot 0
meas tran tq when v(xdut.q0)=$&thm rise=3 from=$&t0
let tw = tq - 0.5n
meas tran tg when v(xdut.gck)=$&thm rise=1 from=$&tw
let tw = tg - 0.5n
meas tran te when v(clk2g)=$&thm rise=1 from=$&tw
let tw = te + 150p
meas tran tx when v(trk0)=$&thm rise=1 from=$&tw
let trk0_rise_lag_ps = (tx - te)*1e12 - 250
echo "trk0_rise_lag_ps = $&trk0_rise_lag_ps"
let tw = te + 400p
meas tran tx when v(trk0)=$&thm fall=1 from=$&tw
let trk0_fall_lag_ps = (tx - te)*1e12 - 500
echo "trk0_fall_lag_ps = $&trk0_fall_lag_ps"
let tw = te + 150p
meas tran tx when v(trkb0)=$&thm fall=1 from=$&tw
let trkb0_fall_lag_ps = (tx - te)*1e12 - 250
echo "trkb0_fall_lag_ps = $&trkb0_fall_lag_ps"
let tw = te + 400p
meas tran tx when v(trkb0)=$&thm rise=1 from=$&tw
let trkb0_rise_lag_ps = (tx - te)*1e12 - 500
echo "trkb0_rise_lag_ps = $&trkb0_rise_lag_ps"
let tw = te + 1650p
meas tran tx when v(az0)=$&thm rise=1 from=$&tw
let az0_rise_lag_ps = (tx - te)*1e12 - 1750
echo "az0_rise_lag_ps = $&az0_rise_lag_ps"
let tw = te + 1900p
meas tran tx when v(az0)=$&thm fall=1 from=$&tw
let az0_fall_lag_ps = (tx - te)*1e12 - 2000
echo "az0_fall_lag_ps = $&az0_fall_lag_ps"
let tw = te + 1650p
meas tran tx when v(azb0)=$&thm fall=1 from=$&tw
let azb0_fall_lag_ps = (tx - te)*1e12 - 1750
echo "azb0_fall_lag_ps = $&azb0_fall_lag_ps"
let tw = te + 1900p
meas tran tx when v(azb0)=$&thm rise=1 from=$&tw
let azb0_rise_lag_ps = (tx - te)*1e12 - 2000
echo "azb0_rise_lag_ps = $&azb0_rise_lag_ps"
let tw = te + 1400p
meas tran tx when v(eq0)=$&thm rise=1 from=$&tw
let eq0_rise_lag_ps = (tx - te)*1e12 - 1500
echo "eq0_rise_lag_ps = $&eq0_rise_lag_ps"
let tw = te + 1900p
meas tran tx when v(eq0)=$&thm fall=1 from=$&tw
let eq0_fall_lag_ps = (tx - te)*1e12 - 2000
echo "eq0_fall_lag_ps = $&eq0_fall_lag_ps"
let tw = te + 900p
meas tran tx when v(lclk0)=$&thm rise=1 from=$&tw
let lclk0_rise_lag_ps = (tx - te)*1e12 - 1000
echo "lclk0_rise_lag_ps = $&lclk0_rise_lag_ps"
let tw = te + 1400p
meas tran tx when v(lclk0)=$&thm fall=1 from=$&tw
let lclk0_fall_lag_ps = (tx - te)*1e12 - 1500
echo "lclk0_fall_lag_ps = $&lclk0_fall_lag_ps"
let tw = te + 900p
meas tran tx when v(dclk)=$&thm rise=1 from=$&tw
let dclk_rise_lag_ps = (tx - te)*1e12 - 1000
echo "dclk_rise_lag_ps = $&dclk_rise_lag_ps"
let tw = te + 1900p
meas tran tx when v(dclk)=$&thm fall=1 from=$&tw
let dclk_fall_lag_ps = (tx - te)*1e12 - 2000
echo "dclk_fall_lag_ps = $&dclk_fall_lag_ps"
meas tran tup when v(trk0)=$&thm rise=1 from=$&te
let tw = tup - 2n
meas tran tdn when v(eq0)=$&thm fall=1 from=$&tw
let eq_trk_gap_ps = (tup - tdn)*1e12
echo "eq_trk_gap_ps = $&eq_trk_gap_ps"

* SUPPLY
meas tran iavg avg i(vddc) from=$&t0 to=$&t0+20n
let idd_ma = -iavg*1e3
let power_mw = -iavg*vh*1e3
echo "idd_ma = $&idd_ma"
echo "power_mw = $&power_mw"
.endc

.end
