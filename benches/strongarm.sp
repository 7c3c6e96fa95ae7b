strongarm bench: offset, decision time, idle and input currents
* common mode at vdda - 0.4 V, where the readout's vout and vref sit

.param ibg=1n
.param vcm={vdd-0.4}
.param vpre=0 vd=0
.param ta=1u
vdd vdda 0 {vdd}
* differential input vpre until 20 us, vd after, through the output
* impedances and loads of the readout (about 2.3 MOhm in reset at 16 nA, 1 pF
* load) and of its replica (about 3.7 MOhm at 10 nA, 0.6 pF decoupling), so
* that kickback into unequal sources shows in the offset
vinp sp 0 pwl(0 {vcm+vpre/2} 20u {vcm+vpre/2} 20.1u {vcm+vd/2})
vinn sn 0 pwl(0 {vcm-vpre/2} 20u {vcm-vpre/2} 20.1u {vcm-vd/2})
rsp sp inp 2.3meg
csp inp 0 1p
rsn sn inn 3.7meg
csn inn 0 0.6p
* preamplifier on (rst_ro = 1, rst_pr_b = vdda: rst_pr = 0); its bias line from
* 10 nA into an NU, fed from its own supply so that i(vdd) is the comparator's
.param pre=1
vrr rst_ro 0 {vddd}
vrpb rst_pr_b 0 {pre*vdd}
vbs vbs 0 {vdd}
ibn vbs vbn {pre*10n}
xbn vbn vbn 0 0 sg13_lv_nmos w=1u l=2u
* clk, the sum of two sources: an evaluation at 5..15 us (used by the decision run only)
* and one from ta for 30.5 us (one cal_fsm cycle)
vclka c1 0 pwl(0 0 5u 0 5.001u {vddd} 15u {vddd} 15.001u 0)
vclkb clk c1 pwl(0 0 {ta} 0 {ta+1n} {vddd} {ta+30.5u} {vddd} {ta+30.5u+1n} 0)
xsa inp inn clk rst_ro rst_pr_b vbn outp outn vdda 0 strongarm
* the load of the cal_fsm cmp input: one stdcell inverter on vddd
vdl vddl 0 {vddd}
xld cmpb outp vddl 0 sg13g2_inv_1

.save v(vdda) v(outp) v(outn) v(clk) i(vdd) i(vinp) i(vinn)
.control
* offset by bisection
* 14 evaluations, +-20 mV down to 2.4 uV; outp = 1: vd above the offset
set s_lo = -20e-3
set s_hi = 20e-3
let it = 0
while it < 14
  let lo = $s_lo
  let hi = $s_hi
  let mid = (lo + hi)/2
  set s_mid = $&mid
  alterparam vpre = $s_mid
  reset
  tran 5n 3u
  meas tran vo find v(outp) at=2.9u
  meas tran vsup find v(vdda) at=2.9u
  if vo > vsup/2
    set s_hi = $s_mid
  else
    set s_lo = $s_mid
  end
  let it = $&it + 1
end
let vos = ($s_lo + $s_hi)/2
let offset_mv = vos*1e3
set s_vos = $&vos
print offset_mv
* decision time
* 0.5 mV beyond the offset, either sign: the evaluation at 5 us with inp above
* (outn falls from its precharge 1), the one at 40 us with inp below (outp falls)
let vdp = vos + 0.5e-3
let vdn = vos - 0.5e-3
set s_vdp = $&vdp
set s_vdn = $&vdn
alterparam vpre = $s_vdp
alterparam vd = $s_vdn
alterparam ta = 40u
reset
tran 20n 75u
meas tran vsup find v(vdda) at=10u
let vhalf = vsup/2
meas tran tclk1 when v(clk)=$&vhalf rise=1 from=4u
meas tran tout1 when v(outn)=$&vhalf fall=1 from=4u
meas tran tclk2 when v(clk)=$&vhalf rise=1 from=39u
meas tran tout2 when v(outp)=$&vhalf fall=1 from=39u
let t_decide_ns = (tout1 - tclk1)*1e9
if (tout2 - tclk2)*1e9 > t_decide_ns
  let t_decide_ns = (tout2 - tclk2)*1e9
end
* supply currents
* decided with clk still high and precharged (clk = 0), the preamplifier on;
* then precharged with it off and the inputs at vss, as in power-down (vout and
* vref parked, the bias line at vss)
meas tran ihi avg i(vdd) from=50u to=70u
meas tran ilo avg i(vdd) from=20u to=34u
meas tran iga avg i(vinp) from=50u to=70u
meas tran igb avg i(vinn) from=50u to=70u
let i_idle_hi_na = -ihi*1e9
let i_idle_lo_na = -ilo*1e9
let i_gate_inp_pa = -iga*1e12
let i_gate_inn_pa = -igb*1e12
print t_decide_ns i_idle_hi_na i_idle_lo_na i_gate_inp_pa i_gate_inn_pa
alterparam pre = 0
alterparam vcm = 0
alterparam ta = 1
reset
tran 1u 25u
meas tran ipd avg i(vdd) from=18u to=25u
let i_pd_na = -ipd*1e9
print i_pd_na
.endc
.end
