Track-and-hold tracking bandwidth, four channels on one source
.include ../cells/jw_channel.sp

.param cm=0.2
.param amp=2.5m

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* SOURCE
* Thirteen small tones on a 0.5 GHz grid, so a 2 ns window holds whole periods of every tone.
* The k-th tone starts at pi*k*k/13, which keeps the crest factor low.
.param f0=0.5e9
vsp srcp tonep 0 sin(0 {amp} {1*f0} 0 0 {180/13})
vsn srcn tonen 0 sin(0 {-amp} {1*f0} 0 0 {180/13})
vp2 tonep p2 0 sin(0 {amp} {2*f0} 0 0 {180*4/13})
vn2 tonen n2 0 sin(0 {-amp} {2*f0} 0 0 {180*4/13})
vp3 p2 p3 0 sin(0 {amp} {4*f0} 0 0 {180*9/13})
vn3 n2 n3 0 sin(0 {-amp} {4*f0} 0 0 {180*9/13})
vp4 p3 p4 0 sin(0 {amp} {6*f0} 0 0 {180*16/13})
vn4 n3 n4 0 sin(0 {-amp} {6*f0} 0 0 {180*16/13})
vp5 p4 p5 0 sin(0 {amp} {8*f0} 0 0 {180*25/13})
vn5 n4 n5 0 sin(0 {-amp} {8*f0} 0 0 {180*25/13})
vp6 p5 p6 0 sin(0 {amp} {10*f0} 0 0 {180*36/13})
vn6 n5 n6 0 sin(0 {-amp} {10*f0} 0 0 {180*36/13})
vp7 p6 p7 0 sin(0 {amp} {12*f0} 0 0 {180*49/13})
vn7 n6 n7 0 sin(0 {-amp} {12*f0} 0 0 {180*49/13})
vp8 p7 p8 0 sin(0 {amp} {14*f0} 0 0 {180*64/13})
vn8 n7 n8 0 sin(0 {-amp} {14*f0} 0 0 {180*64/13})
vp9 p8 p9 0 sin(0 {amp} {16*f0} 0 0 {180*81/13})
vn9 n8 n9 0 sin(0 {-amp} {16*f0} 0 0 {180*81/13})
vp10 p9 p10 0 sin(0 {amp} {18*f0} 0 0 {180*100/13})
vn10 n9 n10 0 sin(0 {-amp} {18*f0} 0 0 {180*100/13})
vp11 p10 p11 0 sin(0 {amp} {20*f0} 0 0 {180*121/13})
vn11 n10 n11 0 sin(0 {-amp} {20*f0} 0 0 {180*121/13})
vp12 p11 p12 0 sin(0 {amp} {24*f0} 0 0 {180*144/13})
vn12 n11 n12 0 sin(0 {-amp} {24*f0} 0 0 {180*144/13})
vp13 p12 0 sin({cm} {amp} {28*f0} 0 0 {180*169/13})
vn13 n12 0 sin({cm} {-amp} {28*f0} 0 0 {180*169/13})
rsp srcp inp 25
rsn srcn inn 25

* INPUT WIRES
* the macro's input pair to the four switches, as in the top level
cwinp inp 0 12f
cwinn inn 0 12f

* BIAS
vbias bias_en 0 {vdd}
iref 0 ibias 50u
xbias ibias bias_en vbn vbp vrl vdda 0 jw_bias

* CLOCK DRIVERS
.subckt buf2 in out vdd
xn1 mid in 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xp1 mid in vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8
xn2 out mid 0 0 sg13_lv_nmos w=48u l=0.13u ng=8
xp2 out mid vdd vdd sg13_lv_pmos w=112u l=0.13u ng=16
.ends buf2

* CHANNEL 0 TRACKS FROM 1 NS ON
* The bootstrap capacitor is charged in the hold state of the operating point. Its comparator
* auto-zeroes, so the preamplifier loads the followers as in use.
vtrk itrk 0 pulse(0 {vdd} 1n 30p 30p 1 2)
vtrkb itrkb 0 pulse({vdd} 0 1n 30p 30p 1 2)
xbt itrk trk0 vddc buf2
xbtb itrkb trkb0 vddc buf2
xch0 inp inn trk0 trkb0 0 vddc 0 0 vbn vbp vrl dout0 vdda 0 jw_channel

* CHANNELS 1 TO 3 HOLD
xch1 inp inn 0 vddc 0 vddc 0 0 vbn vbp vrl dout1 vdda 0 jw_channel
xch2 inp inn 0 vddc 0 vddc 0 0 vbn vbp vrl dout2 vdda 0 jw_channel
xch3 inp inn 0 vddc 0 vddc 0 0 vbn vbp vrl dout3 vdda 0 jw_channel

* LOADS
cl0 dout0 0 20f
cl1 dout1 0 20f
cl2 dout2 0 20f
cl3 dout3 0 20f

.control
save srcp srcn xch0.hp xch0.hn
tran 0.5p 6n 4n 1p
let hp = v(xch0.hp)
let hn = v(xch0.hn)
write th_ac.raw srcp srcn hp hn
.endc
.end
