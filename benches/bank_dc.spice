bias and bank at fixed VR
.param pvt=16 acq=32 vrset=0.96 vstep=0
vdd vdd 0 {vdd}
vss vss 0 0
vr vr 0 pwl(0 {vstep > 0.5 ? vdd : vrset} 2n {vstep > 0.5 ? vdd : vrset} 2.1n {vrset})

* IREF SINK
iref iref vss 100u
rref iref vss 200k

xbias vdd iref vbp vss bias
xbank vdd vr vbp p0 p1 p2 p3 p4 a0 a1 a2 a3 a4 a5 vss bank

* CODE
vp0 p0 0 {vdd*(floor(pvt/1)%2)}
vp1 p1 0 {vdd*(floor(pvt/2)%2)}
vp2 p2 0 {vdd*(floor(pvt/4)%2)}
vp3 p3 0 {vdd*(floor(pvt/8)%2)}
vp4 p4 0 {vdd*(floor(pvt/16)%2)}
va0 a0 0 {vdd*(floor(acq/1)%2)}
va1 a1 0 {vdd*(floor(acq/2)%2)}
va2 a2 0 {vdd*(floor(acq/4)%2)}
va3 a3 0 {vdd*(floor(acq/8)%2)}
va4 a4 0 {vdd*(floor(acq/16)%2)}
va5 a5 0 {vdd*(floor(acq/32)%2)}

.control
set noaskquit

* CODE POINTS
alterparam pvt=0
alterparam acq=0
reset
op
let ima = i(vr) * 1e3
set i_low = "$&ima"
alterparam pvt=31
alterparam acq=63
reset
op
let ima = i(vr) * 1e3
set i_high = "$&ima"
alterparam pvt=16
alterparam acq=32
reset
op
let ima = i(vr) * 1e3
set i_mid = "$&ima"
let vnode = v(vbp)
set v_vbp = "$&vnode"
let vnode = v(iref)
set v_iref = "$&vnode"
let vnode = v(xbias.ar)
set v_ar = "$&vnode"
alterparam pvt=15
reset
op
let ima = i(vr) * 1e3
set i_p15 = "$&ima"
alterparam pvt=16
alterparam acq=31
reset
op
let ima = i(vr) * 1e3
set i_a31 = "$&ima"
alterparam pvt=0
alterparam acq=0
reset
op
let ima = i(vr) * 1e3
set i_00 = "$&ima"
alterparam pvt=1
reset
op
let ima = i(vr) * 1e3
set i_p1 = "$&ima"
alterparam pvt=0
alterparam acq=1
reset
op
let ima = i(vr) * 1e3
set i_a1 = "$&ima"

* Average steps are taken from the end points and the first ACQ unit.
let lsb_a = ($i_a1 - $i_00) * 1e3
let lsb_p = ($i_high - $i_low - 63 * ($i_a1 - $i_00)) / 31 * 1e3
let dnl_p1 = ($i_p1 - $i_00) * 1e3 / lsb_p - 1
let dnl_p16 = ($i_mid - $i_p15) * 1e3 / lsb_p - 1
let dnl_a32 = ($i_mid - $i_a31) * 1e3 / lsb_a - 1
let span = 63 * lsb_a / lsb_p
echo "i_low_ma = $i_low"
echo "i_high_ma = $i_high"
echo "i_16_32_ma = $i_mid"
echo "i_p_ua = $&lsb_p"
echo "i_a_ua = $&lsb_a"
echo "dnl_pvt_0_1 = $&dnl_p1"
echo "acq_span_ip = $&span"
echo "dnl_pvt_15_16 = $&dnl_p16"
echo "dnl_acq_31_32 = $&dnl_a32"
echo "v_vbp = $v_vbp"
echo "v_iref = $v_iref"
echo "v_ar = $v_ar"

* VBP RECOVERY
alterparam vstep=1
reset
tran 5p 30n
let ifinal = i(vr)[length(i(vr)) - 1]
let err = abs(i(vr) / ifinal - 1)
meas tran t_settle when err=0.005 cross=last
let t_recover_ns = (t_settle - 2n) * 1e9
meas tran kick max err from=2.2n to=30n
let kick_pct = kick * 100
echo "t_recover_ns = $&t_recover_ns"
echo "kick_peak_pct = $&kick_pct"
wrdata bank_step i(vr) v(vbp)
alterparam vstep=0

* CURRENT VS VR AT THE MID CODE
alterparam pvt=16
alterparam acq=32
alterparam vdd=1.08
reset
dc vr 0.7 1.08 0.02
wrdata bank_vr_vdd108 i(vr)
let i_108_070 = i(vr)[0] * 1e3
let i_108_096 = i(vr)[13] * 1e3
echo "i_vdd108_vr0p70_ma = $&i_108_070"
echo "i_vdd108_vr0p96_ma = $&i_108_096"
alterparam vdd=1.2
reset
dc vr 0.7 1.1 0.02
wrdata bank_vr_vdd120 i(vr)
let i_120_070 = i(vr)[0] * 1e3
let i_120_096 = i(vr)[13] * 1e3
let i_120_110 = i(vr)[20] * 1e3
echo "i_vdd120_vr0p70_ma = $&i_120_070"
echo "i_vdd120_vr0p96_ma = $&i_120_096"
echo "i_vdd120_vr1p10_ma = $&i_120_110"

* CURRENT VS VDD AT FIXED VR
alterparam vrset=0.96
alterparam vdd=1.08
reset
op
let ima = i(vr) * 1e3
set i_096_108 = "$&ima"
alterparam vdd=1.2
reset
op
let ima = i(vr) * 1e3
set i_096_120 = "$&ima"
alterparam vdd=1.32
reset
op
let ima = i(vr) * 1e3
set i_096_132 = "$&ima"
alterparam vrset=0.98
alterparam vdd=1.08
reset
op
let ima = i(vr) * 1e3
set i_098_108 = "$&ima"
alterparam vdd=1.2
reset
op
let ima = i(vr) * 1e3
set i_098_120 = "$&ima"
alterparam vdd=1.32
reset
op
let ima = i(vr) * 1e3
set i_098_132 = "$&ima"
echo "i_vr0p96_vdd108_ma = $i_096_108"
echo "i_vr0p96_vdd120_ma = $i_096_120"
echo "i_vr0p96_vdd132_ma = $i_096_132"
echo "i_vr0p98_vdd108_ma = $i_098_108"
echo "i_vr0p98_vdd120_ma = $i_098_120"
echo "i_vr0p98_vdd132_ma = $i_098_132"

.endc
.end
