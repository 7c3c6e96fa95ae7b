fa_ota bench: follower-aggregator systematic offset, window, tau_vavg, per-sector offsets
* specring. The fa_ab_array with ideal, equal vrcp sources (the mirror as the
* isum load, iro held at 0.45 V), on emulated bias; beside it eight stand-alone
* fa_ota followers on the same vin, one output each, for per-sector offsets
* (under --samples each has its own mismatch draw).
*
* Figures:
*   vos_sys_mv   : vavg - vin of the array at vin = 0.75 V (design review R9:
*                  <= 1 mV)
*   vos_lo_mv    : the same at vin = 0.55 V (bottom of the window)
*   vos_hi_mv    : the same at vin = vdda - 0.25 V (top of the window)
*   vds_tail_lo_mv : V_DS of sector 0's NU tail at vin = 0.55 V (>= 150 mV)
*   tau_vavg_us  : vavg's time constant for an 8 mV step on vrcp0 at
*                  vin = 0.75 V (63 % of the final 1 mV), every gate on vavg
*                  loaded (eight fa_ota inputs, eight antibump v2 sides)
*   vos0_mv .. vos7_mv : stand-alone follower k, vout - vin at 0.75 V
*   vos_arr_mv   : the array's vavg - vin at 0.75 V, from the transient
* No measure is expected to fail.

.param ibg=1n
.include spice/fa_ota.sp

vdd vdda 0 {vdd}
ven enb 0 0

* --- emulated bias lines (bias interface): 10 nA into diode-connected units
ibnf vdda vbnf 10n
xbnf vbnf vbnf 0 0 sg13_lv_nmos w=1u l=2u
ibna vdda vbna 10n
xbna vbna vbna 0 0 sg13_lv_nmos w=1u l=2u
ibns vdda vbns 10n
xbns vbns vbns 0 0 sg13_lv_nmos w=1u l=2u
ibc  vdda vcas 10n
xbc1 vcas vcas nbc 0 sg13_lv_nmos w=0.5u l=40u
xbc2 nbc  nbc  0   0 sg13_lv_nmos w=1u l=2u

* --- the array: every vrcp at vin (node cm); vrcp0 carries the step
vcm  cm 0 0.75
vs0  vrcp0 cm 0 pulse(0 8m 5u 10n 10n 1 2)
vr1  vrcp1 cm 0
vr2  vrcp2 cm 0
vr3  vrcp3 cm 0
vr4  vrcp4 cm 0
vr5  vrcp5 cm 0
vr6  vrcp6 cm 0
vr7  vrcp7 cm 0
xarr vrcp0 vrcp1 vrcp2 vrcp3 vrcp4 vrcp5 vrcp6 vrcp7 vavg isa vbnf vbna vcas vdda 0 fa_ab_array
xmir isa iro enb vdda 0 mirror
viro iro 0 0.45

* --- eight stand-alone followers on cm (own outputs)
xs0 cm vo0 vbns vdda 0 fa_ota
xs1 cm vo1 vbns vdda 0 fa_ota
xs2 cm vo2 vbns vdda 0 fa_ota
xs3 cm vo3 vbns vdda 0 fa_ota
xs4 cm vo4 vbns vdda 0 fa_ota
xs5 cm vo5 vbns vdda 0 fa_ota
xs6 cm vo6 vbns vdda 0 fa_ota
xs7 cm vo7 vbns vdda 0 fa_ota

.control
save v(vavg) v(cm) v(vdda) v(xarr.xfa0.tail) v(vo0) v(vo1) v(vo2) v(vo3) v(vo4) v(vo5) v(vo6) v(vo7)
* window: vin swept 0.5 V to 1.1 V
dc vcm 0.5 1.1 5m
let vos = 1000*(v(vavg) - v(cm))
let vh = v(cm) - v(vdda) + 0.25
meas dc vos_sys_mv find vos at=0.75
meas dc vos_lo_mv find vos at=0.55
meas dc vos_hi_mv find vos when vh=0
meas dc vtl find v(xarr.xfa0.tail) at=0.55
let vds_tail_lo_mv = 1000*vtl
echo "vds_tail_lo_mv = $&vds_tail_lo_mv"
* step on vrcp0 at vin = 0.75 V, and the per-sector offsets before it
tran 20n 30u
let va = v(vavg)
meas tran va0 avg va from=4u to=5u
meas tran va1 avg va from=28u to=30u
let lvl = va0 + 0.632*(va1 - va0)
meas tran t63 when va=lvl rise=1
let tau_vavg_us = (t63 - 5u)*1e6
echo "tau_vavg_us = $&tau_vavg_us"
let vos_arr_mv = 1000*(va0 - 0.75)
echo "vos_arr_mv = $&vos_arr_mv"
meas tran o0 avg v(vo0) from=4u to=5u
meas tran o1 avg v(vo1) from=4u to=5u
meas tran o2 avg v(vo2) from=4u to=5u
meas tran o3 avg v(vo3) from=4u to=5u
meas tran o4 avg v(vo4) from=4u to=5u
meas tran o5 avg v(vo5) from=4u to=5u
meas tran o6 avg v(vo6) from=4u to=5u
meas tran o7 avg v(vo7) from=4u to=5u
let vos0_mv = 1000*(o0 - 0.75)
let vos1_mv = 1000*(o1 - 0.75)
let vos2_mv = 1000*(o2 - 0.75)
let vos3_mv = 1000*(o3 - 0.75)
let vos4_mv = 1000*(o4 - 0.75)
let vos5_mv = 1000*(o5 - 0.75)
let vos6_mv = 1000*(o6 - 0.75)
let vos7_mv = 1000*(o7 - 0.75)
echo "vos0_mv = $&vos0_mv"
echo "vos1_mv = $&vos1_mv"
echo "vos2_mv = $&vos2_mv"
echo "vos3_mv = $&vos3_mv"
echo "vos4_mv = $&vos4_mv"
echo "vos5_mv = $&vos5_mv"
echo "vos6_mv = $&vos6_mv"
echo "vos7_mv = $&vos7_mv"
.endc
.end
