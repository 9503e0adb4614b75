* Comparator storage memory: one channel woken from a long sleep, inputs that alternate around a small test value, then one sign held (whole clock generator)
* Written by benches/blocks/full_copy.py from benches/cmp_memory.sp: the bench with jw_clkgen in
* place of the stand-in clock, for runs/standin_clock.rst. Do not edit; run make standin-check.
.include $ROOT/benches/bench_clock.sp
.include $ROOT/cells/jw_clkgen.sp
.include $ROOT/cells/jw_channel.sp
.include $ROOT/benches/cosim/jw_seq.sp
.option klu
* chgtol 100 fC (10 fC by default): at tt (2026-12-21) it took 37 % fewer solver iterations, and
* memory_mv came to 0.0351 mV against 0.0337 mV at reltol=1e-4 (0.0349 mV at the default). trtol
* stays at 1, where ngspice puts it for the XSPICE sequencer.
.option chgtol=1e-13

.param cm = 0.2
.param tslot = 500p
.param ten = 2n
.param swing = 18m
.param probe = 0.5m
* Each pulse closes a share alpha of the stored error, 0.175 at ss_cold and 0.295 at tt (this
* bench, schematic), and memory_check judges the alternating and the held cycles 3/alpha cycles
* into their walks. The hold starts with channel cycle 24 after ready and the run ends with the
* decision of cycle 45, which is enough for alpha down to 0.143.
.param thold = 84n

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* STIMULUS
* A two-bit counter steps on each rise of channel 0's latch clock, so the input changes while
* the channel decides and is settled long before it tracks again. The input follows a four-cycle
* pattern: +swing, probe, -swing, probe. Each probe cycle is preceded by decisions of opposite
* sign in turn, so the latch inputs at the probe show what the storage keeps of the last
* decision. From the first rise after thold the input stays at +swing, so the later cycles show
* what the storage keeps of an input of one sign. Every digital delay is given, because XSPICE's
* defaults are 1 ns.
vone one 0 {vdd}
aclock [lclk0 one] [tick high] stimulus_adc
abit0 high tick low low bit0 bit0b stimulus_tff
abit1 high bit0b low low bit1 bit1b stimulus_tff
vholdreq holdreq 0 pwl(0 0 {thold} 0 {thold+20p} {vdd})
aholdreq [holdreq] [request] stimulus_adc
ahold request tick low low hold holdb stimulus_dff
azero [0] [low] stimulus_adc
adac [bit0 bit1 hold] [vbit0 vbit1 vhold] stimulus_dac
.model stimulus_adc adc_bridge(in_low = {vdd/2} in_high = {vdd/2} rise_delay = 1p fall_delay = 1p)
.model stimulus_tff d_tff(clk_delay = 1p set_delay = 1p reset_delay = 1p rise_delay = 1p fall_delay = 1p)
.model stimulus_dff d_dff(clk_delay = 1p set_delay = 1p reset_delay = 1p rise_delay = 1p fall_delay = 1p)
.model stimulus_dac dac_bridge(out_low = 0 out_high = 1 out_undef = 0.5 input_load = 1f t_rise = 20p t_fall = 20p)
bvd vd 0 v = {probe} + {swing} * ((1 - v(vbit0)) * (1 - 2 * v(vbit1)) * (1 - v(vhold)) + v(vhold))

* INPUT
* 50 ohm differential source at the common mode
bsp sp 0 v = {cm} + v(vd) / 2
bsn sn 0 v = {cm} - v(vd) / 2
rsp sp inp 25
rsn sn inn 25

* CLOCKS
xc2g c2g bench_clock period={tslot}
rc2g c2g clk2g 50
xc500 c500 bench_clock period=2n delay=0.37n
rc500 c500 clk500 50

* CONTROL
vrst rst_n 0 pwl(0 0 1n 0 1.03n {vdd})
ven enr 0 pwl(0 0 {ten} 0 {ten+30p} {vdd})
ren enr en 50
iref 0 ibias pwl(0 0 {ten} 0 {ten+100p} 50u)

* SEQUENCER, BIAS, CHANNEL 0 AND ITS CLOCKS
* channel 0's own drivers and the product's clock gate, with the ring in XSPICE (standin_clock.sp)
xseq clk500 rst_n en dclk bias_en rc_run cm_trk ring_go ready vddc 0 jw_seq
xbias ibias bias_en vbn vbp vrl vdda 0 jw_bias
* CLOCK GENERATOR: jw_clkgen in place of the stand-in's ch0_clock (full_copy.py)
xclk clk2g rc_run cm_trk ring_go trk0 trk1 trk2 trk3 trkb0 trkb1 trkb2 trkb3 eq0 eq1 eq2 eq3 az0 az1 az2 az3
+ azb0 azb1 azb2 azb3 lclk0 lclk1 lclk2 lclk3 dclk vddc 0 jw_clkgen
* the pin loads of the three channels left out, as in cmp_offset_full.sp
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
xch0 inp inn trk0 trkb0 eq0 az0 azb0 lclk0 vbn vbp vrl dout0 vdda 0 jw_channel

* LONG-SLEEP START
* After a long sleep the equalised hold pair has drifted to about 0.40 V.
.ic v(xch0.hp)=0.4 v(xch0.hn)=0.4

* LOADS
cld dclk 0 20f
clr ready 0 20f
cl0 dout0 0 20f

.control
save ready inp inn trk0 lclk0 az0 dout0 xch0.hp xch0.hn xch0.xcmp.xp xch0.xcmp.xn xch0.xcmp.ap xch0.xcmp.an
tran 10p 129.3n
let hp = v(xch0.hp)
let hn = v(xch0.hn)
let xp = v(xch0.xcmp.xp)
let xn = v(xch0.xcmp.xn)
let ap = v(xch0.xcmp.ap)
let an = v(xch0.xcmp.an)
write cmp_memory.raw ready inp inn trk0 lclk0 az0 dout0 hp hn xp xn ap an
.endc

.end
