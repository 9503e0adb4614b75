* Jewsa clock generator with its four channels: pulses per channel cycle after release
.include bench_clock.sp
.include ../cells/jw_clkgen.sp
.include ../cells/jw_channel.sp
.option klu
* solver settings and their accuracy
.include macro_solver.sp

.param cm = 0.2
.param tslot = 500p
.param trun = 4.1n

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* INPUT
* a small DC difference, so that every latch decides the same way
vsp sp 0 {cm + 0.005}
vsn sn 0 {cm - 0.005}
rsp sp inp 25
rsn sn inn 25

* CLOCK
xc2g c2g bench_clock period={tslot}
rc2g c2g clk2g 50

* CONTROL
* bias on from the start, the clock opened at trun, through kit inverters
vctl ctl 0 pwl(0 0 {trun} 0 {trun+30p} {vdd})
xc1p ctlb ctl vddc vddc sg13_lv_pmos w=1u l=0.13u
xc1n ctlb ctl 0 0 sg13_lv_nmos w=0.5u l=0.13u
xc2p rc_run ctlb vddc vddc sg13_lv_pmos w=2u l=0.13u
xc2n rc_run ctlb 0 0 sg13_lv_nmos w=1u l=0.13u
* the sequencer's track and release as jw_seq times them: cm_trk for one clk500 cycle from
* rc_run, ring_go four cycles after the track's end
vcmt cmt 0 pwl(0 0 {trun} 0 {trun+30p} {vdd} {trun+2n} {vdd} {trun+2n+30p} 0)
xc3p cmtb cmt vddc vddc sg13_lv_pmos w=1u l=0.13u
xc3n cmtb cmt 0 0 sg13_lv_nmos w=0.5u l=0.13u
xc4p cm_trk cmtb vddc vddc sg13_lv_pmos w=1u l=0.13u
xc4n cm_trk cmtb 0 0 sg13_lv_nmos w=0.5u l=0.13u
vgo go 0 pwl(0 0 {trun+10n} 0 {trun+10n+30p} {vdd})
xc5p gob go vddc vddc sg13_lv_pmos w=1u l=0.13u
xc5n gob go 0 0 sg13_lv_nmos w=0.5u l=0.13u
xc6p ring_go gob vddc vddc sg13_lv_pmos w=1u l=0.13u
xc6n ring_go gob 0 0 sg13_lv_nmos w=0.5u l=0.13u
iref 0 ibias 50u
xbias ibias vddc vbn vbp vrl vdda 0 jw_bias

* CLOCK GENERATOR AND CHANNELS
xclk clk2g rc_run cm_trk ring_go trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 eq0 eq1 eq2 eq3 az0 az1 az2 az3
+ azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dclk vddc 0 jw_clkgen
xch0 inp inn trk0 trkb0 eq0 az0 azb0 lclk0 vbn vbp vrl dout0 vdda 0 jw_channel
xch1 inp inn trk1 trkb1 eq1 az1 azb1 lclk1 vbn vbp vrl dout1 vdda 0 jw_channel
xch2 inp inn trk2 trkb2 eq2 az2 azb2 lclk2 vbn vbp vrl dout2 vdda 0 jw_channel
xch3 inp inn trk3 trkb3 eq3 az3 azb3 lclk3 vbn vbp vrl dout3 vdda 0 jw_channel

* LOADS
cl0 dout0 0 20f
cl1 dout1 0 20f
cl2 dout2 0 20f
cl3 dout3 0 20f
cld dclk 0 20f

.control
save xch0.xth.gatep vdda clk2g rc_run dclk trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 eq0 eq1 eq2 eq3 az0 az1 az2 az3 azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dout0 dout3 vddc vddc#branch
* phase_pulses is the row; the edge times below are read from points up to 20 ps apart and are
* coarse (gate_fall_ps 25.6 ps at tt, against 16.7 ps with a 10 ps step), reported only.
* benches/phase_timing.py reads trk0, lclk0, eq0 and az0 from clkgen.raw for the storage rows
* (lclk_az_ps, eq_az_ps): intervals, which this step moved by at most 1.6 ps at tt, ss_cold and ff_hot
* against a 10 ps step (2026-12-21)
tran 20p 60n
meas tran ic avg i(vddc) from=25n to=60n
let clock_mw = -ic * v(vddc)[0] * 1e3
let lo = 0.2 * v(vddc)[0]
let hi = 0.8 * v(vddc)[0]
let g90 = 0.9 * v(vdda)[0]
let g10 = 0.1 * v(vdda)[0]
meas tran trk_a when v(trk0)=$&hi fall=12
meas tran trk_b when v(trk0)=$&lo fall=12
meas tran trkb_a when v(trkb0)=$&lo rise=12
meas tran trkb_b when v(trkb0)=$&hi rise=12
meas tran gate_a when v(xch0.xth.gatep)=$&g90 fall=12
meas tran gate_b when v(xch0.xth.gatep)=$&g10 fall=12
let trk_fall_ps = (trk_b - trk_a) * 1e12
let trkb_rise_ps = (trkb_b - trkb_a) * 1e12
let gate_fall_ps = (gate_b - gate_a) * 1e12
print clock_mw trk_fall_ps trkb_rise_ps gate_fall_ps
write clkgen.raw clk2g rc_run dclk trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 eq0 eq1 eq2 eq3 az0 az1 az2 az3 azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dout0 dout3
.endc

.end
