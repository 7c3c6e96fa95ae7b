* strongarm bench: input offset by bisection (14 evaluations, +-20 mV down to 2.4 uV; with
* --samples its spread), decision time at 0.5 mV overdrive beyond the offset, idle supply
* current in both idle states, and the gate current drawn from the inputs while clk = 1

.param ibg=1n
.param vcm=0.75
.param vpre=0 vd=0
.param ta=1u
vdd vdda 0 {vdd}
* differential input vpre until 20 us, vd after
vinp inp 0 pwl(0 {vcm+vpre/2} 20u {vcm+vpre/2} 20.1u {vcm+vd/2})
vinn inn 0 pwl(0 {vcm-vpre/2} 20u {vcm-vpre/2} 20.1u {vcm-vd/2})
* clk, the sum of two sources: an evaluation at 5..15 us (used by the decision run only)
* and one from ta for 30.5 us (one cal_fsm cycle)
vclka c1 0 pwl(0 0 5u 0 5.001u {vddd} 15u {vddd} 15.001u 0)
vclkb clk c1 pwl(0 0 {ta} 0 {ta+1n} {vddd} {ta+30.5u} {vddd} {ta+30.5u+1n} 0)
xsa inp inn clk outp outn vdda 0 strongarm
* the load of the cal_fsm cmp input: one stdcell inverter on vddd
vdl vddl 0 {vddd}
xld cmpb outp vddl 0 sg13g2_inv_1

.save v(vdda) v(outp) v(clk) i(vdd) i(vinp) i(vinn)
.control
* --- bisection of the trip point: outp = 1 means vd above the offset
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
* --- decision time at vos + 0.5 mV, from a decided-low state: a first evaluation 5 mV
* below the offset sets outp = 0, then precharge, then the timed evaluation at 40 us
let vdt = vos + 0.5e-3
let vpt = vos - 5e-3
set s_vdt = $&vdt
set s_vpt = $&vpt
alterparam vd = $s_vdt
alterparam vpre = $s_vpt
alterparam ta = 40u
reset
tran 20n 75u
meas tran vsup find v(vdda) at=10u
let vhalf = vsup/2
meas tran tclk when v(clk)=$&vhalf rise=1 from=39u
meas tran tout when v(outp)=$&vhalf rise=1 from=39u
let t_decide_ns = (tout - tclk)*1e9
* idle currents: decided with clk still high, and precharged (clk = 0)
meas tran ihi avg i(vdd) from=50u to=70u
meas tran ilo avg i(vdd) from=20u to=34u
meas tran iga avg i(vinp) from=50u to=70u
meas tran igb avg i(vinn) from=50u to=70u
let i_idle_hi_na = -ihi*1e9
let i_idle_lo_na = -ilo*1e9
let i_gate_inp_pa = -iga*1e12
let i_gate_inn_pa = -igb*1e12
print t_decide_ns i_idle_hi_na i_idle_lo_na i_gate_inp_pa i_gate_inn_pa
.endc
.end
