readout_loop bench: reset-mode settling, release step, A2_eff, overshoot, replica offset
* The readout on the real bias block's lines (vbn_ab, vcasn). Its input is one ideal
* sink standing for the mirror and the DAC: I_in = 1.5 x the current of a tail's stack
* (NU under NU cascode on vbn_ab, drain at 0.5 V), i.e. the nominal I_sum = I_T, times
* a step pattern. vout carries the channel's 1 pF.
*  op, reset:  vout - vref at I_in = I_T (the replica's systematic offset), the DC log
*              step for +10 %, the levels and the vt and iro headroom
*  tran:       wake from power-down (en at 20 us, reset), +45 % at 0.5 ms in reset (a
*              SAR step of 64 LSB) and back at 0.8 ms, release at 1.5 ms, +10 % at 2 ms
*              in normal mode, -20 % at 3 ms
*  tran, pd:   en = 0 throughout: the readout's own vdda current (its supply is apart
*              from the bias block's) and the current its gates draw from en_b and rst_b
*              (each from its own source), at fast_hot the power-down share (R18, R24)
.param ibg=1n
.param ten=20u en0=0 rst1=1 stp=1
vdd vdda 0 {vdd}
vddr vddr 0 {vdd}
vhost vhost 0 {vdd}
iib vhost ibias dc 20n
ven en 0 pwl(0 {en0*vddd} {ten} {en0*vddd} {ten+10n} {vddd})
vrstb rst_b 0 pwl(0 0 1.5m 0 {1.5m+10n} {(1-rst1)*vdd})
xb ibias en en_b vbn_fa vbn_ab vcasn vbp_pr vbn_dac vbp_dac vdda 0 bias
* I_T copy: a tail's stack; its current scales the input sink
vmeas im 0 0.5
xic1 im vcasn ic1 0 sg13_lv_nmos w=1u l=2u
xic2 ic1 vbn_ab 0 0 sg13_lv_nmos w=1u l=2u
vst st 0 pwl(0 {stp} 0.5m {stp} {0.5m+1u} 1.45 0.8m 1.45 {0.8m+1u} 1 2m 1 {2m+1u} 1.1
+ 3m 1.1 {3m+1u} 0.88)
bin iro 0 i = -1.5*i(vmeas)*v(st)
cload vout 0 1p
venbr enbr 0 pwl(0 {(1-en0)*vdd} {ten} {(1-en0)*vdd} {ten+10n} 0)
xdut iro vout vref rst_b enbr vcasn vbn_ab vddr 0 readout

.control
* ---- reset-mode DC at I_T and at 1.1 I_T ----
save v(vout) v(vref) v(iro) v(xdut.vt) v(xdut.rin) i(vddr) i(vmeas) i(venbr) i(vrstb)
alterparam en0=1
alterparam rst1=1
alterparam stp=1.1
reset
op
let v11 = v(vout)
set s_v11 = $&v11
alterparam stp=1
reset
op
let vout_dc = v(vout)
let vref_dc = v(vref)
let vout_vref_mv = 1e3*(v(vout) - v(vref))
let dc_step10_mv = 1e3*($s_v11 - v(vout))
let iro_dc = v(iro)
let vt_headroom_mv = 1e3*(v(vdda) - v(xdut.vt))
let i_t_na = -1.5e9*i(vmeas)
print vout_dc vref_dc vout_vref_mv dc_step10_mv iro_dc vt_headroom_mv i_t_na
set s_dc10 = $&dc_step10_mv
* ---- transient ----
alterparam en0=0
alterparam rst1=0
reset
tran 0.2u 3.5m 0 2u uic
meas tran r0 find v(vout) at=0.49m
meas tran r1 find v(vout) at=0.79m
meas tran rpk max v(vout) from=0.5m to=0.79m
let overshoot_rst_pct = 100*(rpk - r1)/(r1 - r0)
let e90 = abs(v(vout) - r1)/abs(r1 - r0)
meas tran t90 when e90=0.1 fall=last from=0.5m to=0.79m
let settle_rst_us = (t90 - 0.5m)*1e6
* within one LSB-equivalent at vout in reset (the DC log step of 1 LSB, 0.7 % of I_T)
let lsb_mv = 1e3*(r1 - r0)*0.007/0.372
let e1 = abs(v(vout) - r1)
meas tran t1l when e1=lsb_mv*1e-3 fall=last from=0.5m to=0.79m
let settle_lsb_us = (t1l - 0.5m)*1e6
print overshoot_rst_pct settle_rst_us settle_lsb_us
meas tran q0 find v(vout) at=1.49m
meas tran q1 find v(vout) at=1.56m
let release_step_mv = 1e3*(q1 - q0)
print release_step_mv
meas tran n0 find v(vout) at=1.99m
meas tran n1 find v(vout) at=2.99m
meas tran npk max v(vout) from=2m to=2.99m
let a2_eff = 1e3*(n1 - n0)/$s_dc10
let overshoot_pct = 100*(npk - n1)/(n1 - n0)
meas tran t10 when v(vout)=n0+0.1*(n1-n0) cross=1 from=2m
meas tran t90n when v(vout)=n0+0.9*(n1-n0) cross=1 from=2m
let rise_us = (t90n - t10)*1e6
print a2_eff overshoot_pct rise_us
* phase margin of the equivalent second-order loop from the overshoot (the
* large-signal check beside the loop-gain bench; under 0.1 % counts as 0.1 %)
let os = overshoot_pct/100
if os < 1e-3
  let os = 1e-3
end
let zeta = -ln(os)/sqrt(3.14159265*3.14159265 + ln(os)*ln(os))
let pm_deg = 180/3.14159265*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
print pm_deg
meas tran vmin min v(vout) from=3m to=3.5m
let swing_dn_mv = 1e3*(n1 - vmin)
meas tran iact avg i(vddr) from=1.3m to=1.49m
let i_active_na = -1e9*iact
print swing_dn_mv i_active_na
* ---- power-down: en = 0 (the en0 = 0 PWLs stay low), reset held (rst_b = 0) ----
alterparam ten=1
alterparam rst1=1
reset
tran 1u 200u 0 2u uic
meas tran ipdv avg i(vddr) from=100u to=200u
meas tran ipdb avg i(venbr) from=100u to=200u
meas tran ipdr avg i(vrstb) from=100u to=200u
let i_pd_na = -1e9*ipdv
let i_pd_enb_na = -1e9*ipdb
let i_pd_rstb_na = -1e9*ipdr
let i_pd_share_na = i_pd_na + abs(i_pd_enb_na) + abs(i_pd_rstb_na)
print i_pd_na i_pd_enb_na i_pd_rstb_na i_pd_share_na
.endc
.end
