* jw_sf headroom over the input range
.param cm = 0.2

vdda vdda 0 {vdd}
vcm c 0 {cm}
vhp hp c 0
vhn hn 0 {cm}
ibp vbp 0 200u
xbp vbp vbp vdda vdda sg13_lv_pmos w=160u l=0.3u ng=32
xsf hp hn op on vbp vdda 0 jw_sf

* PREAMPLIFIER GATES
xpp an op tail 0 sg13_lv_nmos w=24u l=0.13u ng=6
xpn ap on tail 0 sg13_lv_nmos w=24u l=0.13u ng=6
itail tail 0 640u
rap vdda ap 1.2k
ran vdda an 1.2k

.control
save all @n.xsf.xsp.nsg13_lv_pmos[vds] @n.xsf.xsp.nsg13_lv_pmos[vdss] @n.xsf.xfp.nsg13_lv_pmos[vgs]
dc vhp -0.12 0.12 0.002
let hin = v(hp) - v(c)
let vsd = v(vdda) - v(op)
let gain = deriv(v(op))
let vdsat = abs(@n.xsf.xsp.nsg13_lv_pmos[vdss])
let vsg = abs(@n.xsf.xfp.nsg13_lv_pmos[vgs])

* PEAK OF THE 200 MV TONE
meas dc vsd_peak find vsd when hin=0.1
meas dc vdsat_peak find vdsat when hin=0.1
meas dc gain_peak find gain when hin=0.1
let source_vsd_mv = 1000 * vsd_peak
let source_vdsat_mv = 1000 * vdsat_peak
let source_headroom_mv = source_vsd_mv - source_vdsat_mv

* PEAK OF THE 18 MV TONE
meas dc vsd_small find vsd when hin=0.009
meas dc vdsat_small find vdsat when hin=0.009
let source_headroom_18mv_mv = 1000 * (vsd_small - vdsat_small)

* GAIN AND LEVEL
meas dc gain_mid find gain when hin=0
meas dc vsg_mid find vsg when hin=0
let follower_vsg_mv = 1000 * vsg_mid
let gain_droop_pct = 100 * (1 - gain_peak / gain_mid)
print source_vsd_mv source_vdsat_mv source_headroom_mv source_headroom_18mv_mv gain_mid gain_droop_pct follower_vsg_mv
.endc

.end
