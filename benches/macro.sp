* Jewsa at 2 GS/s: 18 mV tone, wake from en, decisions after ready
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
.param ten = 2n

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* INPUT
* 50 ohm differential source
vsp sp 0 sin({cm} {ain/2} {fin})
vsn sn 0 sin({cm} {-ain/2} {fin})
rsp sp inp 25
rsn sn inn 25

* CLOCKS
* 50 ohm sources with 24 ps tanh edges (bench_clock.sp); clk500 starts at an odd phase to clk2g
xc2g c2g bench_clock period={tslot}
rc2g c2g clk2g 50
xc500 c500 bench_clock period=2n delay=0.37n
rc500 c500 clk500 50

* CONTROL
vrst rst_n 0 pwl(0 0 1n 0 1.03n {vdd})
ven enr 0 pwl(0 0 {ten} 0 {ten+30p} {vdd})
ren enr en 50
iref 0 ibias pwl(0 0 {ten} 0 {ten+100p} 50u)

xdut inp inn clk2g clk500 rst_n en ibias dout0 dout1 dout2 dout3 dclk ready vdda vddc 0 jewsa

* LOADS
cl0 dout0 0 20f
cl1 dout1 0 20f
cl2 dout2 0 20f
cl3 dout3 0 20f
cld dclk 0 20f
clr ready 0 20f

.control
save vdda clk2g dclk ready dout0 dout1 dout2 dout3 vdda#branch vddc#branch xdut.trk0 xdut.trk1 xdut.trk2 xdut.trk3 xdut.xch0.hp xdut.xch0.hn xdut.xch1.hp xdut.xch1.hn xdut.xch2.hp xdut.xch2.hn xdut.xch3.hp xdut.xch3.hn
* trtol back to 7 despite the XSPICE sequencer (macro_solver.sp)
set xtrtol=7
* ready rises about 37 ns in at tt; 299 ns leave at least 512 decisions after it at every corner
tran 20p 299n
meas tran ia avg i(vdda) from=45n to=299n
meas tran ic avg i(vddc) from=45n to=299n
let power_mw = -(ia + ic) * v(vdda)[0] * 1e3
print power_mw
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
write macro.raw clk2g dclk ready dout0 dout1 dout2 dout3 trk0 trk1 trk2 trk3 hp0 hn0 hp1 hn1 hp2 hn2 hp3 hn3
.endc

.end
