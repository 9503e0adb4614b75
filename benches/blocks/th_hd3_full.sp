* Held-sample HD3: 200 mV coherent tone near 1.7 GHz, channel 0 at 500 MS/s, 16 samples (whole clock generator)
* Written by benches/blocks/full_copy.py from benches/th_hd3.sp: the bench with jw_clkgen in
* place of the stand-in clock, for runs/standin_clock.rst. Do not edit; run make standin-check.
.include $ROOT/benches/bench_clock.sp
.include $ROOT/cells/jw_clkgen.sp
.include $ROOT/cells/jw_channel.sp
.option klu
* trtol 1, as ngspice sets it for the stand-in's XSPICE ring (full_copy.py)
.option trtol=1
.param fin = 1718750000
.param ain = 0.2
.param cm = 0.2
.param tslot = 500p
.param trun = 1n

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* INPUT
* 50 ohm differential source, 55 periods in 16 samples
vsp sp 0 sin({cm} {ain/2} {fin})
vsn sn 0 sin({cm} {-ain/2} {fin})
rsp sp inp 25
rsn sn inn 25
cwinp inp 0 12f
cwinn inn 0 12f

* CLOCK
xc2g c2g bench_clock period={tslot}
rc2g c2g clk2g 50

* CONTROL
* biased from the start; the ring is released through kit inverters
vctl ctl 0 pwl(0 0 {trun} 0 {trun+30p} {vdd})
xc1p ctlb ctl vddc vddc sg13_lv_pmos w=1u l=0.13u
xc1n ctlb ctl 0 0 sg13_lv_nmos w=0.5u l=0.13u
xc2p rc_run ctlb vddc vddc sg13_lv_pmos w=2u l=0.13u
xc2n rc_run ctlb 0 0 sg13_lv_nmos w=1u l=0.13u
iref 0 ibias 50u
xbias ibias vddc vbn vbp vrl vdda 0 jw_bias

* CLOCKS
* the product's clock gate and the four channels' own pulse, latch-clock and auto-zero
* drivers, with the ring in XSPICE (standin_clock.sp): every edge a track-and-hold sees
* comes from the product's cells
* CLOCK GENERATOR: jw_clkgen in place of the stand-in's quad_clock (full_copy.py)
* the sequencer's track and release as jw_seq times them: cm_trk for one clk500 cycle from
* rc_run, ring_go four cycles after the track's end (full_copy.py)
vfcmt fcmt 0 pwl(0 0 {trun} 0 {trun+30p} {vdd} {trun+2n} {vdd} {trun+2.03n} 0)
xfcp1 fcmtb fcmt vddc vddc sg13_lv_pmos w=1u l=0.13u
xfcn1 fcmtb fcmt 0 0 sg13_lv_nmos w=0.5u l=0.13u
xfcp2 cm_trk fcmtb vddc vddc sg13_lv_pmos w=1u l=0.13u
xfcn2 cm_trk fcmtb 0 0 sg13_lv_nmos w=0.5u l=0.13u
vfgo fgo 0 pwl(0 0 {trun+10n} 0 {trun+10.03n} {vdd})
xfgp1 fgob fgo vddc vddc sg13_lv_pmos w=1u l=0.13u
xfgn1 fgob fgo 0 0 sg13_lv_nmos w=0.5u l=0.13u
xfgp2 ring_go fgob vddc vddc sg13_lv_pmos w=1u l=0.13u
xfgn2 ring_go fgob 0 0 sg13_lv_nmos w=0.5u l=0.13u
xclk clk2g rc_run cm_trk ring_go trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 eq0 eq1 eq2 eq3 az0 az1 az2 az3
+ azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dclk vddc 0 jw_clkgen

* CHANNEL 0 WITH ITS COMPARATOR
xch0 inp inn trk0 trkb0 eq0 az0 azb0 lclk0 vbn vbp vrl dout0 vdda 0 jw_channel

* CHANNELS 1 TO 3, TRACK-AND-HOLDS AND FOLLOWERS
* They load the input and the clock generator as in the macro, and pin loads stand in for their
* comparators. az and azb take jw_cmp's pin capacitance at 1 GHz, tt (6.4 to 9.0 fF on az and
* 11 to 17 fF on azb, switches off to on).
xth1 inp inn trk1 trkb1 eq1 hp1 hn1 vdda 0 jw_th
xsf1 hp1 hn1 op1 on1 vbp vdda 0 jw_sf
xth2 inp inn trk2 trkb2 eq2 hp2 hn2 vdda 0 jw_th
xsf2 hp2 hn2 op2 on2 vbp vdda 0 jw_sf
xth3 inp inn trk3 trkb3 eq3 hp3 hn3 vdda 0 jw_th
xsf3 hp3 hn3 op3 on3 vbp vdda 0 jw_sf
caz1 az1 0 8f
caz2 az2 0 8f
caz3 az3 0 8f
cazb1 azb1 0 14f
cazb2 azb2 0 14f
cazb3 azb3 0 14f
clclk1 lclk1 0 48f
clclk2 lclk2 0 48f
clclk3 lclk3 0 48f

* LOADS
cl0 dout0 0 20f
cld dclk 0 20f

.control
save clk2g rc_run xch0.op xch0.on inp inn trk0 trkb0 eq0 xch0.hp xch0.hn vdda xch0.xth.gatep xch0.xth.gaten xch0.xth.topp xch0.xth.topn xch0.xth.botp xch0.xth.botn xch0.xth.midp xch0.xth.midn xch0.xth.conp xch0.xth.conn xch0.xth.pdp xch0.xth.pdn
* ends 0.2 ns after the sampling edge that follows the record (44.98 ns at ss_cold, the latest)
tran 10p 45.2n
let op0 = v(xch0.op)
let on0 = v(xch0.on)
write th_hd3.raw clk2g rc_run op0 on0 inp inn trk0 trkb0 eq0 xch0.hp xch0.hn vdda xch0.xth.gatep xch0.xth.gaten xch0.xth.topp xch0.xth.topn xch0.xth.botp xch0.xth.botn xch0.xth.midp xch0.xth.midn xch0.xth.conp xch0.xth.conn xch0.xth.pdp xch0.xth.pdn
.endc

.end
