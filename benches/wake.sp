* Jewsa wake-up: cold, then after a long sleep with clk2g starting 30 ns after en
.include bench_clock.sp
.include ../cells/jw_clkgen.sp
.include ../cells/jw_channel.sp
.include ../cells/jewsa.sp
.include cosim/jw_seq.sp
.option klu
* solver settings and their accuracy
.include macro_solver.sp

.param fin = 1699218750
.param ain = 0.018
.param cm = 0.2
.param tslot = 500p
.param ten1 = 2n
.param toff = 56n
.param tstop = 57.45n
.param tstart500 = 74.5n
.param ten2 = 76n
.param tstart2g = 105.9n
.param tpull1 = 60n
.param tpull2 = 75n
.param gpull = 50u

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* INPUT
vsp sp 0 sin({cm} {ain/2} {fin})
vsn sn 0 sin({cm} {-ain/2} {fin})
rsp sp inp 25
rsn sn inn 25

* CLOCKS
* Both clocks stop low at tstop, 65 ps after clk500 fell. clk500 comes back before the second
* wake a quarter of a clk2g period later against the clk2g grid (0.62 against 0.37 ns), and clk2g
* only comes back with its first rising edge 30 ns after en, long after rc_run has risen.
xc2g c2gfree bench_clock period={tslot}
xc500a c500a bench_clock period=2n delay=0.37n
xc500b c500b bench_clock period=2n delay=0.62n
bc2g c2g 0 v = (time > {tstop} && time < {tstart2g}) ? 0 : v(c2gfree)
bc500 c500 0 v = time < {tstop} ? v(c500a) : (time < {tstart500} ? 0 : v(c500b))
rc2g c2g clk2g 50
rc500 c500 clk500 50

* CONTROL
vrst rst_n 0 pwl(0 0 1n 0 1.03n {vdd})
ven enr 0 pwl(0 0 {ten1} 0 {ten1+30p} {vdd} {toff} {vdd} {toff+30p} 0 {ten2} 0 {ten2+30p} {vdd})
ren enr en 50
iref 0 ibias pwl(0 0 {ten1} 0 {ten1+100p} 50u {toff} 50u {toff+100p} 0 {ten2} 0 {ten2+100p} 50u)

xdut inp inn clk2g clk500 rst_n en ibias dout0 dout1 dout2 dout3 dclk ready vdda vddc 0 jewsa

* LOADS
cl0 dout0 0 20f
cl1 dout1 0 20f
cl2 dout2 0 20f
cl3 dout3 0 20f
cld dclk 0 20f
clr ready 0 20f

* LONG SLEEP
* A sleep of milliseconds lets leakage carry every equalised hold pair to about 0.40 V. These
* bench-side currents stand for that leakage: they pull each hold node to 0.40 V during the short
* sleep before the second wake and are exactly zero outside it, so that wake starts where a long
* sleep leaves the macro.
bhp0 0 xdut.xch0.hp i = (time > {tpull1} && time < {tpull2}) ? {gpull}*(0.40 - v(xdut.xch0.hp)) : 0
bhn0 0 xdut.xch0.hn i = (time > {tpull1} && time < {tpull2}) ? {gpull}*(0.40 - v(xdut.xch0.hn)) : 0
bhp1 0 xdut.xch1.hp i = (time > {tpull1} && time < {tpull2}) ? {gpull}*(0.40 - v(xdut.xch1.hp)) : 0
bhn1 0 xdut.xch1.hn i = (time > {tpull1} && time < {tpull2}) ? {gpull}*(0.40 - v(xdut.xch1.hn)) : 0
bhp2 0 xdut.xch2.hp i = (time > {tpull1} && time < {tpull2}) ? {gpull}*(0.40 - v(xdut.xch2.hp)) : 0
bhn2 0 xdut.xch2.hn i = (time > {tpull1} && time < {tpull2}) ? {gpull}*(0.40 - v(xdut.xch2.hn)) : 0
bhp3 0 xdut.xch3.hp i = (time > {tpull1} && time < {tpull2}) ? {gpull}*(0.40 - v(xdut.xch3.hp)) : 0
bhn3 0 xdut.xch3.hn i = (time > {tpull1} && time < {tpull2}) ? {gpull}*(0.40 - v(xdut.xch3.hn)) : 0

.control
save clk2g dclk ready en dout0 dout1 dout2 dout3 xdut.trk0 xdut.trk1 xdut.trk2 xdut.trk3 xdut.xch0.hp xdut.xch0.hn xdut.xch1.hp xdut.xch1.hn xdut.xch2.hp xdut.xch2.hn xdut.xch3.hp xdut.xch3.hn
* trtol back to 7 despite the XSPICE sequencer (macro_solver.sp)
set xtrtol=7
tran 20p 140n
let trk0 = v(xdut.trk0)
let trk1 = v(xdut.trk1)
let trk2 = v(xdut.trk2)
let trk3 = v(xdut.trk3)
let hp0 = v(xdut.xch0.hp)
let hn0 = v(xdut.xch0.hn)
let hp1 = v(xdut.xch1.hp)
let hn1 = v(xdut.xch1.hn)
let hp2 = v(xdut.xch2.hp)
let hn2 = v(xdut.xch2.hn)
let hp3 = v(xdut.xch3.hp)
let hn3 = v(xdut.xch3.hn)
let lo = 1
let hi = 0
foreach node xch0.hp xch0.hn xch1.hp xch1.hn xch2.hp xch2.hn xch3.hp xch3.hn
  meas tran vx find v(xdut.{$node}) at=76n
  let lo = min(lo, vx)
  let hi = max(hi, vx)
end
let sleep_hold_min_v = lo
let sleep_hold_max_v = hi
echo "sleep_hold_min_v = $&sleep_hold_min_v"
echo "sleep_hold_max_v = $&sleep_hold_max_v"
write wake.raw clk2g dclk ready en dout0 dout1 dout2 dout3 trk0 trk1 trk2 trk3 hp0 hn0 hp1 hn1 hp2 hn2 hp3 hn3
.endc

.end
