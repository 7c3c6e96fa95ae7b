antibump bench: I_outer against dV, fitted alpha, common-mode step, array global rejection
* specring. Part 1: one antibump on emulated bias, dV = v1 - v2 swept +-150 mV
* around a 0.75 V common mode. Part 2: the fa_ab_array with the mirror, ideal
* vrcp sources: all eight +90 mV against one sector +90 mV.
*
* Figures (part 1, cm 0.75 V):
*   i_outer0_na, i_outer65_na : I_outer at dV = 0 and 65 mV (measured)
*   i_b_na                    : tail current (outer + middle) at dV = 0
*   alpha_fit                 : I_b/I_outer(0) - 1 (design 4)
*   ut_kappa_mv               : U_T/kappa of a replica outer device at 2 nA
*   i65_sech2_na              : I_b/(1 + 4*sech^2(kappa*dV/(2*U_T))) at 65 mV
*   i65_eq13_na               : I_b/(1 + 4/cosh^2(kappa*dV/U_T)), the source
*                               paper's eq. 1.3 form, at 65 mV
*   ut_kappa_fit_mv           : U_T/kappa that the sech^2 form with alpha_fit
*                               needs to pass through the 65 mV point
*   dv_centre_mv              : dV at the centre of the bump (pair offset)
*   dcm_pct                   : change of I_sum for a 0.70 -> 0.80 V common-mode
*                               step at dV = 0, percent of I_sum
*   vds_outer_mv, vds_sink_mv : isum - tail and the NU sink's V_DS at dV = 0
*   delta_pm_pos_mv,          : the sector offsets delta (vrcp_k - vavg, each sign)
*   delta_pm_neg_mv             at which the polarity ratio of a +-10 % step on
*                               that sector falls to 0.4 (R30), from the cell's
*                               I_outer(dV) and the log readout
* Figures (part 2, array at cm 0.75 V, mirror into iro held at 0.45 V):
*   gr_array                  : dI_sum(all eight +90 mV) / dI_sum(sector 0 +90 mV)
*   di_one_pct                : dI_sum for sector 0 +90 mV, percent of I_sum
*   mirror_gain               : I(iro)/I(isum) at dV = 0
* Measures that may fail: dv_centre_mv (its two crossings; a bump centre more
* than about 60 mV off).

.param ibg=1n
.include spice/antibump.sp

vdd vdda 0 {vdd}
ven enb 0 0

* --- emulated bias lines (bias interface): 10 nA into diode-connected units
ibn  vdda vbn  10n
xbn  vbn  vbn  0 0 sg13_lv_nmos w=1u l=2u
ibna vdda vbna 10n
xbna vbna vbna 0 0 sg13_lv_nmos w=1u l=2u
ibnf vdda vbnf 10n
xbnf vbnf vbnf 0 0 sg13_lv_nmos w=1u l=2u
* cascode line: 10 nA into a diode stack (NU under a weak diode) gives
* V_GS(NU) + 0.15-0.3 V over the corners
ibc  vdda vcas 10n
xbc1 vcas vcas nbc 0 sg13_lv_nmos w=0.5u l=40u
xbc2 nbc  nbc  0   0 sg13_lv_nmos w=1u l=2u

* --- part 1: one antibump; isum held at the level of the mirror's pFET
* diode carrying the nominal 16 nA sum (copied by an ideal VCVS)
ipd  vpd 0 16n
xpd  vpd vpd vdda vdda sg13_lv_pmos w=40u l=2u ng=2
eis  isx 0 vpd 0 1
vis  isx isum1 0
vmid vdda vmid1 0
vcm  cm 0 0.75
vdm  dm 0 0
e1   v1 cm dm 0 0.5
e2   v2 cm dm 0 -0.5
xab  v1 v2 isum1 vmid1 vbn vcas 0 antibump

* replica outer device (3 U in series, as in the cell) at 2 nA for kappa/U_T,
* source at 0.55 V (about the tail at cm 0.75 V)
vsk  sk 0 0.55
vdk  dk 0 1.0
vgk  gk 0 0.7
xk1  dk  gk k1 0 sg13_lv_nmos w=0.5u l=5u
xk2  k1  gk k2 0 sg13_lv_nmos w=0.5u l=5u
xk3  k2  gk sk 0 sg13_lv_nmos w=0.5u l=5u

* --- part 2: the array with the mirror
vca  cma 0 0.75
vs0  vrcp0 cma 0
vr1  vrcp1 cma 0
vr2  vrcp2 cma 0
vr3  vrcp3 cma 0
vr4  vrcp4 cma 0
vr5  vrcp5 cma 0
vr6  vrcp6 cma 0
vr7  vrcp7 cma 0
xarr vrcp0 vrcp1 vrcp2 vrcp3 vrcp4 vrcp5 vrcp6 vrcp7 vavg isa vbnf vbna vcas vdda 0 fa_ab_array
visa isa ism 0
xmir ism iro enb vdda 0 mirror
viro iro 0 0.45

.control
save i(vis) i(vmid) i(vdk) i(visa) i(viro) v(dm) v(cm) v(gk) v(isum1) v(xab.tail) v(xab.ncs) v(vs0) v(cma)
* part 1c first: replica kappa/U_T at 2 nA
dc vgk 0.5 1.1 1m
let lk = ln(-i(vdk))
let sk = deriv(lk)
meas dc s2n find sk when i(vdk)=-2n
set s2n = $&s2n
* part 1b: common-mode step at dV = 0
dc vcm 0.70 0.80 0.05
meas dc icm0 find i(vis) at=0.70
meas dc icm1 find i(vis) at=0.80
meas dc icmm find i(vis) at=0.75
let dcm_pct = 100*(icm1 - icm0)/icmm
echo "dcm_pct = $&dcm_pct"
* part 1a: dV sweep at cm 0.75 V
dc vdm -0.15 0.15 1m
let io = i(vis)
let ib = i(vis) + i(vmid)
meas dc io0 find io at=0
meas dc io65 find io at=0.065
meas dc ib0 find ib at=0
meas dc iol find io at=-0.149
meas dc ior find io at=0.149
meas dc vtail find v(xab.tail) at=0
meas dc vsink find v(xab.ncs) at=0
meas dc visum find v(isum1) at=0
let iomax = iol
if ior < iol
  let iomax = ior
end
let lvl = (io0 + iomax)/2
meas dc dvl find v(dm) when io=lvl cross=1
meas dc dvr find v(dm) when io=lvl cross=last
let i_outer0_na = io0*1e9
let i_outer65_na = io65*1e9
let i_b_na = ib0*1e9
let alpha_fit = ib0/io0 - 1
let dv_centre_mv = 1000*(dvl + dvr)/2
let vds_outer_mv = 1000*(visum - vtail)
let vds_sink_mv = 1000*vsink
let ut_kappa_mv = 1000/$s2n
let x65 = $s2n*0.065
let i65_sech2_na = i_b_na/(1 + 4/(cosh(x65/2)^2))
let i65_eq13_na = i_b_na/(1 + 4/(cosh(x65)^2))
* U_T/kappa that the sech^2 form with alpha_fit needs through the 65 mV point
let c2 = alpha_fit/(ib0/io65 - 1)
let ch = sqrt(c2)
let xf = 2*ln(ch + sqrt(ch^2 - 1))
let ut_kappa_fit_mv = 65/xf
echo "i_outer0_na = $&i_outer0_na"
echo "i_outer65_na = $&i_outer65_na"
echo "i_b_na = $&i_b_na"
echo "alpha_fit = $&alpha_fit"
echo "ut_kappa_mv = $&ut_kappa_mv"
echo "i65_sech2_na = $&i65_sech2_na"
echo "i65_eq13_na = $&i65_eq13_na"
echo "ut_kappa_fit_mv = $&ut_kappa_fit_mv"
echo "dv_centre_mv = $&dv_centre_mv"
echo "vds_outer_mv = $&vds_outer_mv"
echo "vds_sink_mv = $&vds_sink_mv"
* part 1d: polarity ratio against a sector's rest offset delta (R30). The
* sector's step is A1*(U_T/kappa)*ln(1.1) or ln(0.9) at vrcp, A1 = 34 (the
* receptor row's floor: a smaller step reaches less far into the flanks);
* vavg takes 1/8 of it, so dV moves by 7/8 and each other sector's by -1/8. At
* rest the sector sits at delta and the seven others at -delta/7 (vavg is the
* mean). The readout is logarithmic: its swing goes as ln(S/S0), S the summed
* outer current of the eight cells, read from this cell's I_outer(dV) on a
* 0.25 mV grid. The first delta of each sign at which the smaller swing over
* the larger falls under 0.4. Indices count 0.25 mV steps.
set utk = $&ut_kappa_mv
dc vdm -0.3 0.3 0.25m
let iw = i(vis)
let n0 = 1200
let a1 = 34
let sp = floor(4*a1*$utk*ln(1.1) + 0.5)
let sn = floor(4*a1*$utk*ln(0.9) + 0.5)
let spo = floor(7*sp/8 + 0.5)
let spe = floor(sp/8 + 0.5)
let sno = floor(7*sn/8 + 0.5)
let sne = floor(sn/8 + 0.5)
let delta_pm_pos_mv = 999
let delta_pm_neg_mv = -999
let sg = 1
repeat 2
  let d = 0
  let found = 0
  while found < 0.5
    let dd = sg*d
    let de = floor(-dd/7 + 0.5)
    let s0 = iw[n0 + dd] + 7*iw[n0 + de]
    let s1 = iw[n0 + dd + spo] + 7*iw[n0 + de - spe]
    let s2 = iw[n0 + dd + sno] + 7*iw[n0 + de - sne]
    let l1 = abs(ln(s1/s0))
    let l2 = abs(ln(s2/s0))
    let pm = l1/l2
    if l2 < l1
      let pm = l2/l1
    end
    if pm < 0.4
      let found = 1
      if sg > 0
        let delta_pm_pos_mv = dd/4
      else
        let delta_pm_neg_mv = dd/4
      end
    end
    let d = d + 1
    if d > 600
      let found = 1
    end
  end
  let sg = -1
end
let sp = sp/4
let sn = sn/4
echo "step_pos_mv = $&sp"
echo "step_neg_mv = $&sn"
echo "delta_pm_pos_mv = $&delta_pm_pos_mv"
echo "delta_pm_neg_mv = $&delta_pm_neg_mv"
* part 2: array, sector 0 alone +90 mV, then all eight +90 mV
dc vs0 0 0.09 0.09
meas dc ia0 find i(visa) at=0
meas dc ia1 find i(visa) at=0.09
meas dc iro0 find i(viro) at=0
let di_one = ia1 - ia0
let di_one_pct = 100*di_one/ia0
let mirror_gain = iro0/ia0
set di_one = $&di_one
echo "di_one_pct = $&di_one_pct"
echo "mirror_gain = $&mirror_gain"
dc vca 0.75 0.84 0.09
meas dc ib0a find i(visa) at=0.75
meas dc ib1a find i(visa) at=0.84
let gr_array = (ib1a - ib0a)/$di_one
echo "gr_array = $&gr_array"
.endc
.end
