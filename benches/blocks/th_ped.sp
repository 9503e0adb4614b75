Track-and-hold sampling pedestal with a DC input

.param cm=0.2
.param vid=0

* SUPPLIES
vdda vdda 0 {vdd}
vddc vddc 0 {vdd}

* SOURCE
vsp srcp 0 {cm + vid/2}
vsn srcn 0 {cm - vid/2}
rsp srcp inp 25
rsn srcn inn 25

* CLOCK DRIVERS
* trk and trkb come from the clock generator's own pulse gate and track drivers,
* so that the switches open in the macro's order, trk one stage ahead of trkb.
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

* CHANNEL UNDER TEST
* Two cycles of channel 0, the pedestal is read in the second hold.
vck ck4 0 pulse({vdd} 0 2.235n 30p 30p 220p 0.5n)
xckn ck4 ckn vddc inv wp=28u wn=20u ngp=14 ngn=10
cwckn ckn 0 15f
vq iq 0 pulse({vdd} 0 2.065n 30p 30p 470p 2n)
xq iq q vddc inv wp=4u wn=2u ngp=2
xgate q ckn 0 trk trkb vddc 0 jw_pulse
cwtrk trk 0 8f
cwtrkb trkb 0 8f
veq ieq 0 pulse(0 {vdd} 1.485n 30p 30p 470p 2n)
xbeq ieq eq vddc buf2
xth inp inn trk trkb eq hp hn vdda 0 jw_th
xsf hp hn op on vbp vdda 0 jw_sf

* FOLLOWER BIAS
xbd vbp vbp vdda vdda sg13_lv_pmos w=160u l=0.3u ng=32
ibp vbp 0 200u

.control
set noaskquit
tran 1p 5n 0 5p
let vhd = v(hp) - v(hn)
let vid = v(inp) - v(inn)
meas tran vhold find vhd at=4.9n
meas tran vin find vid at=4.9n
meas tran vhcm find v(hp) at=4.9n
meas tran vhcn find v(hn) at=4.9n
meas tran vicm find v(inp) at=4.9n
let ped_mv = 1000*(vhold - vin)
let ped_cm_mv = 1000*((vhcm + vhcn)/2 - vicm)
echo "ped_mv = $&ped_mv"
echo "ped_cm_mv = $&ped_cm_mv"
.endc
.end
