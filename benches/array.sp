fa_ab_array alone: common-mode share of I_sum, follower offset, vavg step
.param ibg=1n

vdd vdda 0 {vdd}

* emulated bias lines (bias interface): 10 nA into diode-connected units
ibnf vdda vbnf 10n
xbnf vbnf vbnf 0 0 sg13_lv_nmos w=1u l=2u
ibna vdda vbna 10n
xbna vbna vbna 0 0 sg13_lv_nmos w=1u l=2u
ibc  vdda vcas 10n
xbc1 vcas vcas nbc 0 sg13_lv_nmos w=0.5u l=40u
xbc2 nbc  nbc  0   0 sg13_lv_nmos w=1u l=2u

* isum into a pFET diode of the mirror's input size (bench load)
xpd  vpd vpd vdda vdda sg13_lv_pmos w=40u l=2u ng=2
vis  vpd isum 0

* eight inputs on one common mode; vrcp0 carries the step
vcm  cm 0 0.75
vs0  vrcp0 cm 0 pulse(0 8m 5u 10n 10n 1 2)
vr1  vrcp1 cm 0
vr2  vrcp2 cm 0
vr3  vrcp3 cm 0
vr4  vrcp4 cm 0
vr5  vrcp5 cm 0
vr6  vrcp6 cm 0
vr7  vrcp7 cm 0
xarr vrcp0 vrcp1 vrcp2 vrcp3 vrcp4 vrcp5 vrcp6 vrcp7 vavg isum vbnf vbna vcas vdda 0 fa_ab_array

.control
save i(vis) v(vavg) v(cm) v(isum)
* common-mode step
dc vcm 0.70 0.80 0.05
meas dc icm0 find i(vis) at=0.70
meas dc icm1 find i(vis) at=0.80
meas dc icmm find i(vis) at=0.75
meas dc vam find v(vavg) at=0.75
meas dc vism find v(isum) at=0.75
let dcm_pct = 100*(icm1 - icm0)/icmm
let isum_na = 1e9*icmm
let vos_mean_mv = 1000*(vam - 0.75)
let visum_mv = 1000*vism
echo "dcm_pct = $&dcm_pct"
echo "isum_na = $&isum_na"
echo "vos_mean_mv = $&vos_mean_mv"
echo "visum_mv = $&visum_mv"
* step on vrcp0
tran 20n 30u
let va = v(vavg)
meas tran va0 avg va from=4u to=5u
meas tran va1 avg va from=28u to=30u
let lvl = va0 + 0.632*(va1 - va0)
meas tran t63 when va=lvl rise=1
let tau_vavg_us = (t63 - 5u)*1e6
echo "tau_vavg_us = $&tau_vavg_us"
meas tran vamax max va from=5u to=30u
let ov_vavg_pct = 100*(vamax - va1)/(va1 - va0)
echo "ov_vavg_pct = $&ov_vavg_pct"
.endc
.end
