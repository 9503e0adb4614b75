jw_cmp block bench: follower, comparator, channel sequence

.param cm = 0.2
.param vbig = 0.2
.param tstart = 14n
.param azshift = 0

* SUPPLIES
vdda vdda 0 {vdd}
vddf vddf 0 {vdd}
vddc vddc 0 {vdd}
vrl vrl 0 0.8

* BIAS
ibn vddf vbn 50u
xbn vbn vbn 0 0 sg13_lv_nmos w=10u l=0.5u ng=2
ibp vbp 0 200u
xbp vbp vbp vddf vddf sg13_lv_pmos w=160u l=0.3u ng=32

* HOLD NODES
* Cycle k starts at T = tstart + 2k ns on the clk2g edge that opens slot 0. The sample is
* held from T + 0.3 ns and equalised from T + 1.38 ns, as eq rises with the clock edge that opens slot 3.
vdif dif 0 pwl(0 0 {tstart+0.3n} 0
+ {tstart+0.33n} 4.5m {tstart+1.38n} 4.5m {tstart+1.41n} 0 {tstart+2.3n} 0
+ {tstart+2.33n} -4.5m {tstart+3.38n} -4.5m {tstart+3.41n} 0 {tstart+4.3n} 0
+ {tstart+4.33n} 10m {tstart+5.38n} 10m {tstart+5.41n} 0 {tstart+6.3n} 0
+ {tstart+6.33n} -10m {tstart+7.38n} -10m {tstart+7.41n} 0 {tstart+8.3n} 0
+ {tstart+8.33n} 4.5m {tstart+9.38n} 4.5m {tstart+9.41n} 0 {tstart+10.3n} 0
+ {tstart+10.33n} -4.5m {tstart+11.38n} -4.5m {tstart+11.41n} 0 {tstart+12.3n} 0
+ {tstart+12.33n} 4.5m {tstart+13.38n} 4.5m {tstart+13.41n} 0 {tstart+14.3n} 0
+ {tstart+14.33n} 18m {tstart+15.38n} 18m {tstart+15.41n} 0 {tstart+16.3n} 0
+ {tstart+16.33n} 1m {tstart+17.38n} 1m {tstart+17.41n} 0 {tstart+18.3n} 0
+ {tstart+18.33n} 4.5m {tstart+19.38n} 4.5m {tstart+19.41n} 0 {tstart+20.3n} 0
+ {tstart+20.33n} -4.5m {tstart+21.38n} -4.5m {tstart+21.41n} 0 {tstart+22.3n} 0
+ {tstart+22.33n} 4.5m {tstart+23.38n} 4.5m {tstart+23.41n} 0 {tstart+24.3n} 0
+ {tstart+24.33n} -18m {tstart+25.38n} -18m {tstart+25.41n} 0 {tstart+26.3n} 0
+ {tstart+26.33n} 1m {tstart+27.38n} 1m {tstart+27.41n} 0 {tstart+28.3n} 0
+ {tstart+28.33n} -1m {tstart+29.38n} -1m {tstart+29.41n} 0 {tstart+30.3n} 0
+ {tstart+30.33n} {vbig} {tstart+31.38n} {vbig} {tstart+31.41n} 0 {tstart+32.3n} 0
+ {tstart+32.33n} {-vbig} {tstart+33.38n} {-vbig} {tstart+33.41n} 0 {tstart+34.3n} 0
+ {tstart+34.33n} 4.5m {tstart+35.38n} 4.5m {tstart+35.41n} 0 {tstart+36.3n} 0
+ {tstart+36.33n} -4.5m {tstart+37.38n} -4.5m {tstart+37.41n} 0)
bhp hps 0 v = {cm} + v(dif)/2
bhn hns 0 v = {cm} - v(dif)/2
rhp hps hp 250
rhn hns hn 250
chp hp 0 80f
chn hn 0 80f

* CLOCK DRIVERS
* Edges at the ports: lclk high from T + 1.13 to T + 1.63 ns, az high from T + 1.96 to
* T + 2.15 ns, so lclk falls about 330 ps before az rises, as in the clock generator at tt;
* azshift moves both az edges later.
* Before the first cycle the latch inputs start 30 mV apart, az pulses twice with lclk low
* and then stays high for 8.3 ns, as in the halted ring.
vazp azp 0 pulse(0 {vdd} {1.93n+azshift} 30p 30p 160p 2n)
bazs azs 0 v = (time > {tstart-8.2n} && time < {tstart-0.1n}) ? {vdd} : v(azp)
vlcs lcs 0 pulse(0 {vdd} {tstart+1.1n} 30p 30p 470p 2n)
xa1n az1 azs 0 0 sg13_lv_nmos w=1u l=0.13u
xa1p az1 azs vddc vddc sg13_lv_pmos w=2u l=0.13u
xa2n aza az1 0 0 sg13_lv_nmos w=2u l=0.13u
xa2p aza az1 vddc vddc sg13_lv_pmos w=2u l=0.13u
xb1n azba aza 0 0 sg13_lv_nmos w=1u l=0.13u
xb1p azba aza vddc vddc sg13_lv_pmos w=2u l=0.13u
xl1n lclk1 lcs 0 0 sg13_lv_nmos w=2u l=0.13u
xl1p lclk1 lcs vddc vddc sg13_lv_pmos w=4u l=0.13u
xl2n lclka lclk1 0 0 sg13_lv_nmos w=3u l=0.13u ng=2
xl2p lclka lclk1 vddc vddc sg13_lv_pmos w=6u l=0.13u ng=3

* PORT CURRENT MONITORS
vmaz aza az 0
vmazb azba azb 0
vmlclk lclka lclk 0

* DEVICE UNDER TEST
xsf hp hn op on vbp vddf 0 jw_sf
xdut op on az azb lclk vbn vrl dout vdda 0 jw_cmp
cwop op 0 4f
cwon on 0 4f
cload dout 0 20f

.ic v(xdut.xp)=0.815 v(xdut.xn)=0.785

.control
save v(vdda) v(hp) v(hn) v(op) v(on) v(dout) v(lclk) v(az) v(azb) v(xdut.ap) v(xdut.an) v(xdut.xp) v(xdut.xn)
save i(vdda) i(vddf) i(vmaz) i(vmazb) i(vmlclk)
save @n.xdut.xpt.nsg13_lv_nmos[vds] @n.xdut.xpt.nsg13_lv_nmos[vdss] @n.xdut.xpt.nsg13_lv_nmos[ids]
save @n.xdut.xpp.nsg13_lv_nmos[vds] @n.xdut.xpp.nsg13_lv_nmos[vdss]
save @n.xdut.xpn.nsg13_lv_nmos[vds] @n.xdut.xpn.nsg13_lv_nmos[vdss]
tran 2p 53.2n
let supply = v(vdda)[0]
let half = supply / 2
let xd = v(xdut.xp) - v(xdut.xn)
let pd = v(xdut.ap) - v(xdut.an)
let fd = v(op) - v(on)
let hd = v(hp) - v(hn)
let stored = pd - xd
let xc = (v(xdut.xp) + v(xdut.xn)) / 2

* GAIN
* latch inputs read 20 ps before lclk rises, after +10 and -10 mV
meas tran x2 find xd at=19.11n
meas tran x3 find xd at=21.11n
meas tran p2 find pd at=19.11n
meas tran p3 find pd at=21.11n
meas tran f2 find fd at=19.11n
meas tran f3 find fd at=21.11n
meas tran h2 find hd at=19.11n
meas tran h3 find hd at=21.11n
let av = (x2 - x3) / (h2 - h3)
let a_pre = (p2 - p3) / (h2 - h3)
let a_sf = (f2 - f3) / (h2 - h3)
print av a_pre a_sf

* SHARE CLOSED BY ONE AZ PULSE
* latch inputs before the first and after the second of two pulses, hold nodes equalised
meas tran z1 find xd at=1.3n
meas tran z3 find xd at=5.3n
let pulse_share = 1 - sqrt(z3 / z1)
print pulse_share

* STORAGE UNDER CONTINUOUS AUTO-ZERO
* az high from 5.74 ns, as in the halted ring, and the stored differential decays towards zero
meas tran t_halt when v(az)=$&half rise=1 td=5.5n
let t1 = t_halt + 0.2n
let t2 = t_halt + 1.2n
meas tran s1 find stored at=$&t1
meas tran s2 find stored at=$&t2
meas tran s8 find stored at=13.95n
let tau_ns = 1 / ln(s1 / s2)
let residual_8ns_mv = 1000 * abs(s8) / av
print tau_ns residual_8ns_mv

* MEMORY OF THE PREVIOUS SAMPLE
* +1 mV after +18 mV and after -18 mV, with the same three samples before
meas tran xa find xd at=31.11n
meas tran xb find xd at=41.11n
let memory_mv = 1000 * abs(xa - xb) / 2 / av
print memory_mv

* DECISION TIMES
* at 1 mV, dout rises in cycle 13 and falls in cycle 14
meas tran tl13 when v(lclk)=$&half rise=1 td=40.5n
meas tran td13 when v(dout)=$&half rise=1 td=40.5n
meas tran tl14 when v(lclk)=$&half rise=1 td=42.5n
meas tran td14 when v(dout)=$&half fall=1 td=42.5n
let decision_1mv_ps = 1e12 * max(td13 - tl13, td14 - tl14)
* at 4.5 mV, in cycles 5, 6, 17 (after -200 mV) and 18
meas tran tl5 when v(lclk)=$&half rise=1 td=24.5n
meas tran td5 when v(dout)=$&half fall=1 td=24.5n
meas tran tl6 when v(lclk)=$&half rise=1 td=26.5n
meas tran td6 when v(dout)=$&half rise=1 td=26.5n
meas tran tl17 when v(lclk)=$&half rise=1 td=48.5n
meas tran td17 when v(dout)=$&half rise=1 td=48.5n
meas tran tl18 when v(lclk)=$&half rise=1 td=50.5n
meas tran td18 when v(dout)=$&half fall=1 td=50.5n
let decision_ps = 1e12 * max(max(td5 - tl5, td6 - tl6), max(td17 - tl17, td18 - tl18))
print decision_1mv_ps decision_ps

* DECISIONS
* each read just before the next lclk, so dout must hold for the whole channel cycle
let got = vector(19)
compose high values 1 0 1 0 1 0 1 1 1 1 0 1 0 1 0 1 0 1 0
let k = 0
while k < 19
  let tread = 14e-9 + 2e-9 * k + 3.1e-9
  meas tran dk find v(dout) at=$&tread
  let got[k] = dk
  let k = k + 1
end
let wrong = abs((got gt half) - high)
let errors = mean(wrong) * length(wrong)
print errors

* CHARGE INJECTION STEP
* latch inputs across the az fall that ends cycle 8; zero without mismatch
meas tran ya find xd at=31.99n
meas tran yb find xd at=32.08n
meas tran ca find xc at=31.99n
meas tran cb find xc at=32.08n
let dq_mv = 1000 * (yb - ya) / av
let dq_cm_mv = 1000 * (cb - ca)
print dq_mv dq_cm_mv

* HEADROOM
* over the cycles whose inputs stay within the 18 mV tone; the pair figure includes the
* dip at the start of each evaluation, when the latch draws the channel charge of its
* input pair through the storage capacitors, and pair_headroom_hold leaves it out
let th = @n.xdut.xpt.nsg13_lv_nmos[vds] - @n.xdut.xpt.nsg13_lv_nmos[vdss]
meas tran tail_headroom min th from=14.3n to=44.3n
let pp = @n.xdut.xpp.nsg13_lv_nmos[vds] - @n.xdut.xpp.nsg13_lv_nmos[vdss]
let pn = @n.xdut.xpn.nsg13_lv_nmos[vds] - @n.xdut.xpn.nsg13_lv_nmos[vdss]
meas tran pair_headroom_p min pp from=14.3n to=44.3n
meas tran pair_headroom_n min pn from=14.3n to=44.3n
let pair_headroom = min(pair_headroom_p, pair_headroom_n)
let pair_headroom_hold = 1
let k = 0
while k < 15
  let ta = 14.5e-9 + 2e-9 * k
  let tb = ta + 0.6e-9
  meas tran hp_k min pp from=$&ta to=$&tb
  meas tran hn_k min pn from=$&ta to=$&tb
  let pair_headroom_hold = min(pair_headroom_hold, min(hp_k, hn_k))
  let k = k + 1
end
print tail_headroom pair_headroom pair_headroom_hold

* POWER
* one channel, averaged over four channel cycles
meas tran idd_avg avg i(vdda) from=22n to=30n
meas tran iddf_avg avg i(vddf) from=22n to=30n
meas tran itail_avg avg @n.xdut.xpt.nsg13_lv_nmos[ids] from=22n to=30n
let p_pre_mw = 1000 * supply * itail_avg
let p_latch_mw = 1000 * supply * -idd_avg - p_pre_mw
let p_sf_mw = 1000 * supply * -iddf_avg
print p_pre_mw p_latch_mw p_sf_mw

* CLOCK PORT LOADS
* charge drawn on one rising edge over the swing
meas tran q_lclk integ i(vmlclk) from=25n to=25.4n
meas tran q_az integ i(vmaz) from=25.65n to=25.95n
meas tran q_azb integ i(vmazb) from=25.9n to=26.3n
let c_lclk_ff = 1e15 * q_lclk / supply
let c_az_ff = 1e15 * q_az / supply
let c_azb_ff = 1e15 * q_azb / supply
print c_lclk_ff c_az_ff c_azb_ff
.endc
.end
