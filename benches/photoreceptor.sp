photoreceptor bench: transient gain, overshoot in both modes, leakage, wake
* One photoreceptor (spice/photoreceptor.sp). pd: bench current {ibg}*(1+step)
* in parallel with 0.5 pF. Bias lines emulated as the bias block makes them:
* vbp from 10 nA into a diode-connected PU, vcas from 10 nA into a diode
* stack (NU below, w=1u l=8u above: V_GS(NU) + 0.15-0.2 V); en = 0 pulls vbp
* to vdda and vcas to vss. The emulation runs from its own supply vbias so
* the block's own current is i(vdd).
*
* Runs, in the control block:
*  1. op in reset at 100 pA, 1 nA, 1.1 nA, 10 nA: vout DC levels, DC log step.
*  2. tran at 1 nA, then at 100 pA with times x5: wake from power-down with
*     rst = 1, reset-mode +10 % step, rst release, normal-mode +10 % step.
*  3. tran for 12 s at 1 nA, released at 1 ms: settled vout - vfb (gate
*     leakage on vfb carried by the adaptive element) at 10 s, and the
*     adaptation time constant after a +10 % step at 10 s.
*  4. tran in power-down with light on: pd clamp and block supply current.
.param ibg=1n
.param ts=1
* timeline (times ts): en rises at ten, reset-mode step at tsr, rst release
* at trel, normal-mode step at tsn
.param ten=20u
.param tsr={1.5m*ts}
.param trel={4m*ts}
.param tsn={5m*ts}
* run selectors: en0/rst0 the levels at t = 0, en1/rst1 after ten/trel
.param en0=0 en1=1 rst0=1 rst1=0

vdd vdda 0 {vdd}
vbias vbias 0 {vdd}
ven en 0 pwl(0 {en0*vddd} {ten} {en0*vddd} {ten+10n} {en1*vddd})
venb en_b 0 pwl(0 {(1-en0)*vdd} {ten} {(1-en0)*vdd} {ten+10n} {(1-en1)*vdd})
vrst rst 0 pwl(0 {rst0*vddd} {trel} {rst0*vddd} {trel+10n} {rst1*vddd})
vrstb rst_b 0 pwl(0 {(1-rst0)*vdd} {trel} {(1-rst0)*vdd} {trel+10n} {(1-rst1)*vdd})

* bias emulation: 10 nA per line while en = 1
xpu vbp vbp vbias vbias sg13_lv_pmos w=1u l=2u
ibp vbp 0 pwl(0 {en0*10n} {ten} {en0*10n} {ten+1u} {en1*10n})
xcb1 vcas vcas vc1 0 sg13_lv_nmos w=1u l=8u
xcb2 vc1 vc1 0 0 sg13_lv_nmos w=1u l=2u
icb vbias vcas pwl(0 {en0*10n} {ten} {en0*10n} {ten+1u} {en1*10n})
bpdn vcas 0 i = v(en_b) > 0.5*vdd ? 1e-6*v(vcas) : 0
bpdp vbias vbp i = v(en_b) > 0.5*vdd ? 1e-6*(v(vbias)-v(vbp)) : 0

* photodiode: +10 % at tsr, +10 % again at tsn
ipd pd 0 pwl(0 {ibg} {tsr} {ibg} {tsr+1u} {1.1*ibg} {tsn} {1.1*ibg} {tsn+1u} {1.21*ibg})
cpd pd 0 0.5p

xdut pd vout rst rst_b en en_b vbp vcas vdda 0 photoreceptor

.include spice/photoreceptor.sp

.control
* ---- 1. DC levels in reset (DC log mode), active from t = 0 ----
save v(vout)
alterparam en0=1
alterparam rst0=1
alterparam rst1=1
alterparam ibg=1e-10
reset
op
let vout_dc_100p = v(vout)
print vout_dc_100p
alterparam ibg=1e-8
reset
op
let vout_dc_10n = v(vout)
print vout_dc_10n
alterparam ibg=1.1e-9
reset
op
let v11 = v(vout)
set vdc11 = $&v11
alterparam ibg=1e-9
reset
op
let vout_dc_1n = v(vout)
print vout_dc_1n
let dc_step_mv = 1e3*($vdc11 - vout_dc_1n)
set dcstep = $&dc_step_mv
print dc_step_mv

* ---- 2. transient at ibg: wake from power-down, reset step, release,
* normal step ----
save v(vout) v(xdut.vfb) i(vdd)
alterparam en0=0
alterparam rst1=0
alterparam ts=1
reset
tran 0.5u 9m 0 5u uic
meas tran vfbw find v(xdut.vfb) at=1.49m
let werr = abs(v(xdut.vfb) - vfbw) - 1e-4
meas tran twake when werr=0 fall=last from=20u to=1.49m
let wake_us = (twake - 20u)*1e6
print wake_us
* reset-mode step: DC log step and overshoot
meas tran r0 find v(vout) at=1.49m
meas tran r1 find v(vout) at=3.99m
meas tran rpk max v(vout) from=1.5m to=3.99m
let dcr_mv = 1e3*(r1 - r0)
let overshoot_rst_pct = 100*(rpk - r1)/(r1 - r0)
print dcr_mv overshoot_rst_pct
* release step
meas tran q1 find v(vout) at=4.12m
let release_step_mv = 1e3*(q1 - r1)
print release_step_mv
* normal-mode step (+10 % again)
meas tran n0 find v(vout) at=4.99m
meas tran n1 find v(vout) at=8.99m
meas tran npk max v(vout) from=5m to=8.99m
let a1_step_mv = 1e3*(n1 - n0)
let a1_eff = (n1 - n0)/(r1 - r0)
let overshoot_pct = 100*(npk - n1)/(n1 - n0)
meas tran t10 when v(vout)=n0+0.1*(n1-n0) cross=1 from=5m
meas tran t90 when v(vout)=n0+0.9*(n1-n0) cross=1 from=5m
let rise_us = (t90 - t10)*1e6
print a1_step_mv a1_eff overshoot_pct rise_us
meas tran iact avg i(vdd) from=3.5m to=3.99m
let i_active_na = -1e9*iact
print i_active_na

* ---- 2b. the same at 0.1*ibg, times x5 ----
alterparam ibg=1e-10
alterparam ts=5
reset
tran 2u 45m 0 25u uic
meas tran lr0 find v(vout) at=7.49m
meas tran lr1 find v(vout) at=19.99m
meas tran lrpk max v(vout) from=7.5m to=19.99m
let overshoot_rst_lo_pct = 100*(lrpk - lr1)/(lr1 - lr0)
meas tran ln0 find v(vout) at=24.99m
meas tran ln1 find v(vout) at=44.99m
meas tran lnpk max v(vout) from=25m to=44.99m
let a1_eff_lo = (ln1 - ln0)/(lr1 - lr0)
let overshoot_lo_pct = 100*(lnpk - ln1)/(ln1 - ln0)
meas tran lt10 when v(vout)=ln0+0.1*(ln1-ln0) cross=1 from=25m
meas tran lt90 when v(vout)=ln0+0.9*(ln1-ln0) cross=1 from=25m
let rise_lo_us = (lt90 - lt10)*1e6
print a1_eff_lo overshoot_rst_lo_pct overshoot_lo_pct rise_lo_us

* ---- 3. long run at ibg: wake, release at 1 ms, 10 s in normal mode ----
* The leakage on vfb settles through the adaptive element; at 10 s a +10 %
* step, whose excess over the new DC level decays with tau_adapt.
alterparam ibg=1e-9
alterparam ts=1
alterparam en0=0
alterparam en1=1
alterparam rst0=1
alterparam rst1=0
alterparam trel=1m
alterparam tsr=9.99
alterparam tsn=30
reset
tran 100u 12 0 10m uic
meas tran m0 find v(vout) at=9.98
meas tran f0 find v(xdut.vfb) at=9.98
meas tran mh find v(vout) at=5
meas tran fh find v(xdut.vfb) at=5
let vout_vfb_mv = 1e3*(m0 - f0)
let vout_vfb_5s_mv = 1e3*(mh - fh)
print vout_vfb_mv vout_vfb_5s_mv
* excess over the new DC level (run 1's DC step) after the step
meas tran e1 find v(vout) at=10.0
meas tran e2 find v(vout) at=10.02
meas tran e3 find v(vout) at=11.0
let vinf = m0 + 1e-3*$dcstep
let x1 = abs(e1 - vinf)
let x2 = abs(e2 - vinf) + 1e-6
let x3 = abs(e3 - vinf) + 1e-6
if x3/x1 > 0.05
  let tau_adapt_s = 1.0/ln(x1/x3)
else
  let tau_adapt_s = 0.02/ln(x1/x2)
end
* sentinel: no decay seen (the excess grew: leakage drift outruns the
* adaptation over the 1 s window, tau well above 1 s or undefined) prints 999
if x3 >= x1
  let tau_adapt_s = 999
end
print tau_adapt_s

* ---- 4. power-down, light on ----
alterparam en0=0
alterparam en1=0
alterparam rst0=1
alterparam rst1=1
alterparam trel=4m
alterparam tsr=1.5m
alterparam tsn=5m
reset
save v(pd) i(vdd)
tran 1u 1m 0 10u uic
meas tran vpd_pd avg v(pd) from=0.5m to=1m
meas tran ipdn avg i(vdd) from=0.5m to=1m
let pd_clamp_mv = 1e3*vpd_pd
let i_pd_na = -1e9*ipdn
print pd_clamp_mv i_pd_na

* capacitor ratio (C_fb+C_in)/C_fb from the drawn sizes (C_fb 6.4u square,
* C_in 15u x 20u and 32.5u square; area 1.5 fF/um2 and edge 0.04 fF/um as in
* the kit's cmim card)
let cfb = 1.5*6.4*6.4 + 0.04*4*6.4
let cin = 1.5*(15*20 + 32.5*32.5) + 0.04*(70 + 4*32.5)
let cap_ratio = (cfb + cin)/cfb
print cap_ratio
.endc
.end
