* Jewsa power-down current: en falling at two clk2g phases, clocks stopped high and then low
.include ../cells/jw_clkgen.sp
.include ../cells/jw_channel.sp
.include ../cells/jewsa.sp
.include cosim/jw_seq.sp
.option klu
* solver settings and their accuracy
.include macro_solver.sp

.param ain = 0.018
.param cm = 0.2
.param tslot = 500p
.param ten1 = 2n
.param toff1 = 40.1n
.param tstop1 = 70.6n
.param tstart1 = 1070.6n
.param ten2 = 1072n
.param toff2 = 1114.35n
.param tstop2 = 1115.45n
.param tend = 2112n

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* INPUT
* DC, so that the sleeps stay static for the simulator
vsp sp 0 {cm + ain/2}
vsn sn 0 {cm - ain/2}
rsp sp inp 25
rsn sn inn 25

* CLOCKS
* The first sleep keeps both clocks running for 30 ns, then stops them high; the second stops them
* low within 1.1 ns of en falling. Each clock is two finite pulse trains, so that nothing in the
* bench switches while the clocks are stopped. Unlike the other benches this one keeps pulse
* sources: its step may grow to 1 ns through the sleeps, and the pulses' breakpoints put time points
* on every clock edge while the clocks run. With the breakpoint-free bench_clock.sp the solver stepped
* over the edges and the macro never woke at ss_cold (Design failures, "The sleep bench stepping
* over its clocks").
vc2ga c2ga 0 pulse(0 {vdd} 0 30p 30p {tslot/2-30p} {tslot} 142)
vc2gb c2gb 0 pulse(0 {vdd} 1070.5n 30p 30p {tslot/2-30p} {tslot} 90)
vc500a c500a 0 pulse(0 {vdd} 0.37n 30p 30p 0.97n 2n 36)
vc500b c500b 0 pulse(0 {vdd} 1070.37n 30p 30p 0.97n 2n 23)
bc2g c2g 0 v = (time > {tstop1} && time < {tstart1}) ? {vdd} : (time > {tstop2} ? 0 : v(c2ga) + v(c2gb))
bc500 c500 0 v = (time > {tstop1} && time < {tstart1}) ? {vdd} : (time > {tstop2} ? 0 : v(c500a) + v(c500b))
rc2g c2g clk2g 50
rc500 c500 clk500 50

* CONTROL
vrst rst_n 0 pwl(0 0 1n 0 1.03n {vdd})
ven enr 0 pwl(0 0 {ten1} 0 {ten1+30p} {vdd} {toff1} {vdd} {toff1+30p} 0 {ten2} 0 {ten2+30p} {vdd}
+ {toff2} {vdd} {toff2+30p} 0)
ren enr en 50
iref 0 ibias pwl(0 0 {ten1} 0 {ten1+100p} 50u {toff1} 50u {toff1+100p} 0 {ten2} 0 {ten2+100p} 50u
+ {toff2} 50u {toff2+100p} 0)

xdut inp inn clk2g clk500 rst_n en ibias dout0 dout1 dout2 dout3 dclk ready vdda vddc 0 jewsa

* LOADS
cl0 dout0 0 20f
cl1 dout1 0 20f
cl2 dout2 0 20f
cl3 dout3 0 20f
cld dclk 0 20f
clr ready 0 20f

.control
save ready vdda#branch vddc#branch
* trtol back to 7 despite the XSPICE sequencer (macro_solver.sp)
set xtrtol=7
tran 20p 2112n 0 1n
write sleep.raw ready vdda#branch vddc#branch
.endc

.end
