Track-and-hold block, held-sample HD3 with four channels on one source

.param cm=0.2
.param fin=1.6953125e9

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* SOURCE
* 200 mV peak differential, 25 ohm per side
vsp srcp 0 sin({cm} 0.1 {fin} 0 0 0)
vsn srcn 0 sin({cm} -0.1 {fin} 0 0 0)
rsp srcp inp 25
rsn srcn inn 25

* CLOCK DRIVERS
* trk and trkb come from the clock generator's own pulse gate and track drivers, so that
* trkb follows trk by one stage at both edges as in the macro. The pulse clock
* and the ring outputs get 30 ps edges through inverters of the clock generator's sizes.
.subckt inv in out vdd wp=2u wn=1u ngp=1 ngn=1
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp}
xn out in 0 0 sg13_lv_nmos w={wn} l=0.13u ng={ngn}
.ends inv

.subckt buf2 in out vdd
xn1 mid in 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xp1 mid in vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
xn2 out mid 0 0 sg13_lv_nmos w=48u l=0.13u ng=8
xp2 out mid vdd vdd sg13_lv_pmos w=112u l=0.13u ng=16
.ends buf2

* pulse clock, high in the second half of every slot
vck ck4 0 pulse({vdd} 0 2.235n 30p 30p 220p 0.5n)
xckn ck4 ckn vddc inv wp=28u wn=20u ngp=14 ngn=10
cwckn ckn 0 15f

* ring output high for one slot in four, changing about 80 ps into the slot
.subckt phases ckn trk trkb eq vdd slot=0
.param tq={2n + slot*0.5n + 65p}
.param teq={2n + ((slot + 3) - 4*floor((slot + 3)/4))*0.5n - 15p}
vq iq 0 pulse({vdd} 0 {tq} 30p 30p 470p 2n)
xq iq q vdd inv wp=4u wn=2u ngp=2
xgate q ckn 0 trk trkb vdd 0 jw_pulse
cwtrk trk 0 8f
cwtrkb trkb 0 8f
veq ieq 0 pulse(0 {vdd} {teq} 30p 30p 470p 2n)
xbeq ieq eq vdd buf2
.ends phases

* CHANNEL 0 UNDER TEST
* Its clock lines pass through zero-volt sources that measure the pin charge.
xph0 ckn trkd0 trkbd0 eqd0 vddc phases slot=0
vitrk trkd0 trk0 0
vitrkb trkbd0 trkb0 0
vieq eqd0 eq0 0
xth0 inp inn trk0 trkb0 eq0 hp0 hn0 vdda 0 jw_th
xsf0 hp0 hn0 op0 on0 vbp vdda 0 jw_sf

* CHANNELS 1 TO 3
xph1 ckn trk1 trkb1 eq1 vddc phases slot=1
xth1 inp inn trk1 trkb1 eq1 hp1 hn1 vdda 0 jw_th
xsf1 hp1 hn1 op1 on1 vbp vdda 0 jw_sf
xph2 ckn trk2 trkb2 eq2 vddc phases slot=2
xth2 inp inn trk2 trkb2 eq2 hp2 hn2 vdda 0 jw_th
xsf2 hp2 hn2 op2 on2 vbp vdda 0 jw_sf
xph3 ckn trk3 trkb3 eq3 vddc phases slot=3
xth3 inp inn trk3 trkb3 eq3 hp3 hn3 vdda 0 jw_th
xsf3 hp3 hn3 op3 on3 vbp vdda 0 jw_sf

* FOLLOWER BIAS
xbd vbp vbp vdda vdda sg13_lv_pmos w=160u l=0.3u ng=32
ibp vbp 0 200u

.option method=gear
.control
set noaskquit
save inp inn vdda trk0 trkb0 eq0 hp0 hn0 op0 on0 vitrk#branch vitrkb#branch vieq#branch xth0.gatep xth0.gaten xth0.topp xth0.topn xth0.botp xth0.botn xth0.midp xth0.midn xth0.conp xth0.conn xth0.pdp xth0.pdn
tran 1p 135.1n 0 5p
let vddv = v(vdda)[0]

* HELD SAMPLES AND GATE FALL
* Samples are read at the start of slot 2, when the latch evaluates. The gate fall is
* timed from the top of its final edge: trk falls one stage ahead of trkb, and the gate
* dips and rises again before the pull-down takes it, so a window that starts before
* trkb rises would time the dip.
let e10 = 0.1*vddv
let vod = v(op0) - v(on0)
let vhd = v(hp0) - v(hn0)
let held = vector(64)
let heldh = vector(64)
let tfall = vector(64)
let k = 0
while k < 64
  let tsam = 2.5n + 2n*(2 + k)
  let tread = tsam + 0.5n
  meas tran vsam find vod at=$&tread
  let held[k] = vsam
  meas tran hsam find vhd at=$&tread
  let heldh[k] = hsam
  let tpre = tsam - 0.1n
  meas tran tbr when v(trkb0)=$&e10 rise=1 td=$&tpre
  let tpost = tbr + 0.1n
  meas tran ghi max v(xth0.gatep) from=$&tbr to=$&tpost
  let g90 = 0.9*ghi
  let g10 = 0.1*ghi
  meas tran gf trig v(xth0.gatep) val=$&g90 fall=1 td=$&tbr targ v(xth0.gatep) val=$&g10 fall=1 td=$&tbr
  let tfall[k] = gf
  let k = k + 1
end

* BOOTSTRAP RECHARGE
* Capacitor voltage just before channel 0 tracks again, over the last eight cycles
let short = vector(8)
let k = 0
while k < 8
  let tchk = 2.2n + 2n*(58 + k)
  meas tran vtop find v(xth0.topp) at=$&tchk
  meas tran vbot find v(xth0.botp) at=$&tchk
  let short[k] = vddv - vtop + vbot
  let k = k + 1
end
let cap_short_mv = 1000*vecmax(short)

* DFT OF THE RECORD
* The tone folds to bin 25 and its third harmonic to bin 11.
let n = vector(64)
let a1 = 2*pi*25*n/64
let a3 = 2*pi*11*n/64
let c1 = mean(held*cos(a1))
let s1 = mean(held*sin(a1))
let c3 = mean(held*cos(a3))
let s3 = mean(held*sin(a3))
let fund = 2*sqrt(c1*c1 + s1*s1)
let harm3 = 2*sqrt(c3*c3 + s3*s3)
let hd3_dbc = 20*log10(harm3/fund)
let ch1 = mean(heldh*cos(a1))
let sh1 = mean(heldh*sin(a1))
let ch3 = mean(heldh*cos(a3))
let sh3 = mean(heldh*sin(a3))
let hd3_hold_dbc = 20*log10(sqrt(ch3*ch3 + sh3*sh3)/sqrt(ch1*ch1 + sh1*sh1))
let fund_mv = 1000*fund
let gate_fall_ps = 1e12*vecmax(tfall)

* STRESS
* Every MOS device of channel 0's track-and-hold, judged by the project's stress check
let vgs_sw_max = vecmax(v(xth0.gatep) - v(inp))
let vtop_max = vecmax(v(xth0.topp))
write th_block.raw inp inn trk0 trkb0 eq0 hp0 hn0 vdda xth0.gatep xth0.gaten xth0.topp xth0.topn xth0.botp xth0.botn xth0.midp xth0.midn xth0.conp xth0.conn xth0.pdp xth0.pdn
shell python3 $ROOT/benches/stress_check.py --raw th_block.raw --instance xth0 --ports inp inn trk0 trkb0 eq0 hp0 hn0 vdda 0 --start 2e-9 --netlist cells.spice || echo "Error: the stress check failed"

* EDGES AT THE BLOCK PINS
let e90 = 0.9*vddv
let e50 = 0.5*vddv
meas tran trkfall trig v(trk0) val=$&e90 fall=1 td=6.3n targ v(trk0) val=$&e10 fall=1 td=6.3n
meas tran trkbrise trig v(trkb0) val=$&e10 rise=1 td=6.3n targ v(trkb0) val=$&e90 rise=1 td=6.3n
meas tran gdel trig v(trk0) val=$&e50 fall=1 td=6.3n targ v(xth0.gatep) val=$&e50 fall=1 td=6.3n
let trk_fall_ps = 1e12*trkfall
let trkb_rise_ps = 1e12*trkbrise
let gate_delay_ps = 1e12*gdel

* INPUT LOADS
* Charge into each pin over one edge, as a capacitance to the full swing
meas tran qtrkr integ i(vitrk) from=6.2n to=6.5n
meas tran qtrkf integ i(vitrk) from=6.5n to=6.75n
meas tran qtrkbf integ i(vitrkb) from=6.2n to=6.5n
meas tran qtrkbr integ i(vitrkb) from=6.5n to=6.75n
meas tran qeqr integ i(vieq) from=5.45n to=5.7n
meas tran qeqf integ i(vieq) from=5.95n to=6.2n
let ctrk_rise_ff = 1e15*abs(qtrkr)/vddv
let ctrk_fall_ff = 1e15*abs(qtrkf)/vddv
let ctrkb_rise_ff = 1e15*abs(qtrkbr)/vddv
let ctrkb_fall_ff = 1e15*abs(qtrkbf)/vddv
let ceq_rise_ff = 1e15*abs(qeqr)/vddv
let ceq_fall_ff = 1e15*abs(qeqf)/vddv

echo "hd3_dbc = $&hd3_dbc"
echo "hd3_hold_dbc = $&hd3_hold_dbc"
echo "fund_mv = $&fund_mv"
echo "gate_fall_ps = $&gate_fall_ps"
echo "cap_short_mv = $&cap_short_mv"
echo "gate_delay_ps = $&gate_delay_ps"
echo "trk_fall_ps = $&trk_fall_ps"
echo "trkb_rise_ps = $&trkb_rise_ps"
echo "vgs_sw_max = $&vgs_sw_max"
echo "vtop_max = $&vtop_max"
echo "ctrk_rise_ff = $&ctrk_rise_ff"
echo "ctrk_fall_ff = $&ctrk_fall_ff"
echo "ctrkb_rise_ff = $&ctrkb_rise_ff"
echo "ctrkb_fall_ff = $&ctrkb_fall_ff"
echo "ceq_rise_ff = $&ceq_rise_ff"
echo "ceq_fall_ff = $&ceq_fall_ff"
.endc
.end
