Comparator storage after a wake: channel 0 with its clock generator and bias
.include $ROOT/cells/jw_clkgen.sp
.include $ROOT/cells/jw_channel.sp

.param cm = 0.2
.param vin = 0.5m
.param tslot = 500p
.param trun = 0.2n
.param tcal = 51n

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* INPUT
* constant from a 50 ohm differential source, with a 5 mV step at the end for the gain
vsp sp 0 pwl(0 {cm + vin/2} {tcal} {cm + vin/2} {tcal + 30p} {cm + 2.5m})
vsn sn 0 pwl(0 {cm - vin/2} {tcal} {cm - vin/2} {tcal + 30p} {cm - 2.5m})
rsp sp inp 25
rsn sn inn 25

* CLOCK
vc2g c2g 0 pulse(0 {vdd} 0 30p 30p {tslot/2-30p} {tslot})
rc2g c2g clk2g 50

* CONTROL
* bias on from the start; the ring is released at trun
vctl ctl 0 pwl(0 0 {trun} 0 {trun+30p} {vdd})
xc1p ctlb ctl vddc vddc sg13_lv_pmos w=1u l=0.13u
xc1n ctlb ctl 0 0 sg13_lv_nmos w=0.5u l=0.13u
xc2p rc_run ctlb vddc vddc sg13_lv_pmos w=2u l=0.13u
xc2n rc_run ctlb 0 0 sg13_lv_nmos w=1u l=0.13u
iref 0 ibias 50u
xbias ibias vddc vbn vbp vrl vdda 0 jw_bias

* CLOCK GENERATOR AND CHANNEL 0
xclk clk2g rc_run trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 eq0 eq1 eq2 eq3 az0 az1 az2 az3
+ azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dclk vddc 0 jw_clkgen
xch0 inp inn trk0 trkb0 eq0 az0 azb0 lclk0 vbn vbp vrl dout0 vdda 0 jw_channel

* START
* The hold nodes start where the halted macro leaves them. The latch inputs start 30 mV apart,
* as a stored error that a sleep can leave.
.ic v(xch0.xcmp.xp)=0.815 v(xch0.xcmp.xn)=0.785

* without gear and the tighter reltol the operating point of the halted channel fails at ss_cold
.option method=gear reltol=1e-4

* LOADS
* pin loads of the three channels left out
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
save vddc rc_run az0 eq0 lclk0 trk0 dout0 xch0.hp xch0.hn xch0.xcmp.xp xch0.xcmp.xn xch0.xcmp.ap xch0.xcmp.an
tran 5p 56n
let supply = v(vddc)[0]
let half = supply / 2
let xd = v(xch0.xcmp.xp) - v(xch0.xcmp.xn)
let pd = v(xch0.xcmp.ap) - v(xch0.xcmp.an)
let hd = v(xch0.hp) - v(xch0.hn)
let stored = pd - xd

* RELEASE
meas tran t_release when v(rc_run)=$&half rise=1

* CLOCK TIMING
* from the first whole cycle: lclk falling to az rising, eq rising to az rising, az width
meas tran t_lf when v(lclk0)=$&half fall=2
meas tran t_ar when v(az0)=$&half rise=1 td=$&t_lf
meas tran t_af when v(az0)=$&half fall=1 td=$&t_ar
let t_early = t_lf - 200p
meas tran t_er when v(eq0)=$&half rise=1 td=$&t_early
let lclk_to_az_ps = 1e12 * (t_ar - t_lf)
let eq_to_az_ps = 1e12 * (t_ar - t_er)
let az_width_ps = 1e12 * (t_af - t_ar)
print lclk_to_az_ps eq_to_az_ps az_width_ps

* GAIN
* preamplifier outputs at the last decision before the step and the second after it
meas tran t_before when v(lclk0)=$&half rise=1 td=49n
meas tran t_after when v(lclk0)=$&half rise=2 td=51n
let tb = t_before - 20p
let ta = t_after - 20p
meas tran pb find pd at=$&tb
meas tran pa find pd at=$&ta
meas tran hb find hd at=$&tb
meas tran ha find hd at=$&ta
let a_pre = (pa - pb) / (ha - hb)
print a_pre

* STORED DIFFERENTIAL
* read 20 ps before each az falls from the end of the halted auto-zero on, referred to the input
let cycles = 20
let stored_mv = vector(cycles)
let k = 0
while k < cycles
  let edge = k + 1
  meas tran tk when v(az0)=$&half fall=$&edge td=$&t_release
  let tread = tk - 20p
  meas tran sk find stored at=$&tread
  let stored_mv[k] = 1000 * sk / a_pre
  let value = stored_mv[k]
  echo "stored_$&edge""_mv = $&value"
  let k = k + 1
end

* SETTLING
* The halted auto-zero has settled if the stored value no longer moves over its last 2 ns.
* residual_8ns_mv is the distance from the last cycle's value 8 ns after the release, and
* drift_mv the mean change a cycle over the last four cycles.
meas tran t_ring when v(az0)=$&half fall=1 td=$&t_release
let tr2 = t_ring - 2.02n
let tr0 = t_ring - 20p
meas tran sh2 find stored at=$&tr2
meas tran sh0 find stored at=$&tr0
let halt_settle_mv = abs(1000 * (sh0 - sh2) / a_pre)
let final_mv = stored_mv[cycles - 1]
let t8 = t_release + 8n
meas tran s8 find stored at=$&t8
let residual_8ns_mv = abs(1000 * s8 / a_pre - final_mv)
let drift_mv = (stored_mv[cycles - 1] - stored_mv[cycles - 5]) / 4
print halt_settle_mv final_mv residual_8ns_mv drift_mv
.endc

.end
