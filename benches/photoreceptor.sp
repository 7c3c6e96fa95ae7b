photoreceptor bench: levels, wake, steps, flicker, adaptation, power-down
* One photoreceptor (spice/photoreceptor.sp). pd: bench current {ibg}*(1+step)
* in parallel with 0.5 pF; vout carries 40 fF (one fa_ota and one antibump
* input of the array and the route to them). Bias lines as the bias block
* makes them: vbp from 10 nA into a PU diode; vcas from the bias block's vcasn
* branch (an NU diode over seven 0.15u/10u in series) fed 10 nA; en = 0 pulls
* vbp to vdda and vcas to vss. The emulation runs from its own supply vbias,
* so i(vdd) is the block's own current, and its devices carry mm_ok=0: in the
* channel the eight receptors share these lines. The bias currents ramp over
* 20 us after en (the bias block's start).
.param ibg=1n
* timeline: en rises at ten; the reset opens at trel (the wake-up sequence's
* rst_pr fall: two SYNC and 16 WAKE cycles of 30.518 us after en); +10 %
* steps at tsn; ts scales the step times (x10 at 100 pA)
.param ts=1
.param ten=20u
.param trel={ten+18*30.518u}
.param tsn={1.5m*ts}
.param tsd={3m*ts}
* run selectors: en0 and rst0 before ten and trel, en1 and rst1 after
.param en0=0 en1=1 rst0=1 rst1=0
.param st=1 fl=0 lv=0

vdd vdda 0 {vdd}
vbias vbias 0 {vdd}
ven en 0 pwl(0 {en0*vddd} {ten} {en0*vddd} {ten+10n} {en1*vddd})
venb en_b 0 pwl(0 {(1-en0)*vdd} {ten} {(1-en0)*vdd} {ten+10n} {(1-en1)*vdd})
vrst rst 0 pwl(0 {rst0*vddd} {trel} {rst0*vddd} {trel+10n} {rst1*vddd})
vrstb rst_b 0 pwl(0 {(1-rst0)*vdd} {trel} {(1-rst0)*vdd} {trel+10n} {(1-rst1)*vdd})

* bias emulation: 10 nA per line while en = 1
xpu vbp vbp vbias vbias sg13_lv_pmos w=1u l=2u mm_ok=0
ibp vbp 0 pwl(0 {en0*10n} {ten} {en0*10n} {ten+20u} {en1*10n})
xct vcas vcas cx 0 sg13_lv_nmos w=1u l=2u mm_ok=0
xck1 cx vcas ck1 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck2 ck1 vcas ck2 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck3 ck2 vcas ck3 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck4 ck3 vcas ck4 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck5 ck4 vcas ck5 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck6 ck5 vcas ck6 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck7 ck6 vcas 0 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
icb vbias vcas pwl(0 {en0*10n} {ten} {en0*10n} {ten+20u} {en1*10n})
* power-down pulls, through 0 V sources that measure what the block's gates
* draw from the lines
* (1 uS while en_b is high, scaled by en_b so that the pull has no step)
vmpn vcas vcasp 0
bpdn vcasp 0 i = 1e-6*v(vcasp)*v(en_b)/vdd
vmpp vbias vbpp 0
bpdp vbpp vbp i = 1e-6*(v(vbpp)-v(vbp))*v(en_b)/vdd

* photodiode: +10 % at tsn, back at tsd
ipd pd 0 pwl(0 {ibg} {tsn} {ibg} {tsn+1u} {(1+0.1*st)*ibg} {tsd} {(1+0.1*st)*ibg} {tsd+1u} {ibg}) ac 1
* 100 Hz flicker of 10 % depth from 2 ms when fl = 1
ifl pd 0 sin(0 {fl*0.1*ibg} 100 2m)
* levels run (lv = 1, ibg = 0): 100 pA, 110 pA, 1 nA, 1.1 nA, 10 nA in turn
ilev pd 0 pwl(0 {lv*100p} 4m {lv*100p} 4.001m {lv*110p} 7m {lv*110p} 7.001m {lv*1n}
+ 9m {lv*1n} 9.001m {lv*1.1n} 11m {lv*1.1n} 11.001m {lv*10n})
cpd pd 0 0.5p
cload vout 0 40f

xdut pd vout rst rst_b en en_b vbp vcas vdda 0 photoreceptor

.include spice/photoreceptor.sp
* Gate currents of fA on a floating node: abstol 0.1 fA so that the solver
* resolves them (the default 1 pA would hide them), gmin 0.1 fS so that no
* shunt near the adaptive element's 0.2-7 pS is added.
.option abstol=1e-16 gmin=1e-16

.control
* ---- DC levels in reset ----
* A power-up transient through 100 pA, 110 pA, 1 nA, 1.1 nA and 10 nA (an
* operating point once converged to a state that breaks KCL); top and bot are
* the window left in the array's input range, 0.5 V to vdda - 0.25 V.
save v(vout) v(xdut.vfb) v(xdut.y) v(xdut.vll) i(vdd)
alterparam en0=1
alterparam rst0=1
alterparam rst1=1
alterparam ibg=0
alterparam lv=1
reset
tran 10u 12m 0 20u uic
meas tran vlo find v(vout) at=3.9m
meas tran flo find v(xdut.vfb) at=3.9m
meas tran vlo11 find v(vout) at=6.9m
meas tran v1n find v(vout) at=8.9m
meas tran f1n find v(xdut.vfb) at=8.9m
meas tran y1n find v(xdut.y) at=8.9m
meas tran l1n find v(xdut.vll) at=8.9m
meas tran i1n find i(vdd) at=8.9m
meas tran v11 find v(vout) at=10.9m
meas tran v10n find v(vout) at=11.9m
let vdv = v(vdda)[0]
let vout_dc_100p = vlo
let top_100p_mv = 1e3*(vdv - 0.25 - vlo)
let bot_100p_mv = 1e3*(vlo - 0.5)
print vout_dc_100p top_100p_mv bot_100p_mv
let vout_dc_10n = v10n
let top_10n_mv = 1e3*(vdv - 0.25 - v10n)
let bot_10n_mv = 1e3*(v10n - 0.5)
print vout_dc_10n top_10n_mv bot_10n_mv
let vout_dc_1n = v1n
let top_1n_mv = 1e3*(vdv - 0.25 - v1n)
let bot_1n_mv = 1e3*(v1n - 0.5)
let vdda_minus_vout = vdv - v1n
let dc_step_mv = 1e3*(v11 - v1n)
set dcstep = $&dc_step_mv
set vfbfin = $&f1n
let dc_step_lo_mv = 1e3*(vlo11 - vlo)
set dcsteplo = $&dc_step_lo_mv
set vfbfinlo = $&flo
print vout_dc_1n vdda_minus_vout top_1n_mv bot_1n_mv dc_step_mv dc_step_lo_mv
* Mfb's drain above its gate, Msw's gate above vfb, Man's drain below vfb
let vx_mv = 1e3*(y1n - f1n)
let vk_mv = 1e3*(vdv - f1n)
let va_mv = 1e3*(f1n - l1n)
let i_active_na = -1e9*i1n
print vx_mv vk_mv va_mv i_active_na
alterparam lv=0
alterparam ibg=1e-9

* ---- wake and steps, 1 nA ----
* Release at trel, +10 % at tsn, back at tsd. A step's size is taken 0.6 ms
* after it (seven rise times, before the adaptation takes 3 %), its overshoot
* is the peak above that.
save v(vout) v(xdut.vfb)
alterparam en0=0
alterparam rst0=1
alterparam rst1=0
reset
tran 0.5u 4.5m 0 5u uic
meas tran vfbr find v(xdut.vfb) at=569.324u
let vfb_err_mv = 1e3*(vfbr - $vfbfin)
print vfb_err_mv
meas tran q0 find v(vout) at=568.3u
meas tran q1 find v(vout) at=669.3u
let release_step_mv = 1e3*(q1 - q0)
print release_step_mv
meas tran n0 find v(vout) at=1.499m
meas tran n1 find v(vout) at=2.1m
meas tran npk max v(vout) from=1.5m to=2.1m
let a1_step_mv = 1e3*(n1 - n0)
let a1_eff = 1e3*(n1 - n0)/$dcstep
let overshoot_pct = 100*(npk - n1)/(n1 - n0)
meas tran t10 when v(vout)=n0+0.1*(n1-n0) cross=1 from=1.5m
meas tran t90 when v(vout)=n0+0.9*(n1-n0) cross=1 from=1.5m
let rise_us = (t90 - t10)*1e6
print a1_step_mv a1_eff overshoot_pct rise_us
meas tran d0 find v(vout) at=2.999m
meas tran d1 find v(vout) at=3.6m
meas tran dmn min v(vout) from=3m to=3.6m
let a1_eff_down = 1e3*(d0 - d1)/$dcstep
let overshoot_down_pct = 100*(d1 - dmn)/(d0 - d1)
print a1_eff_down overshoot_down_pct
* window needed at 1 nA: the +10 % step and the frozen flicker offset
* A1*(U_T/kappa)*ln(1/0.9) on top of each other
let swing_mv = a1_eff*$dcstep*(1 + ln(1/0.9)/ln(1.1))
print swing_mv

* ---- 100 Hz flicker ----
* 10 % depth at 1 nA after the release: the receptor's own ripple.
alterparam fl=1
alterparam tsn=40m
alterparam tsd=50m
reset
tran 5u 30m 0 20u uic
meas tran fmax max v(vout) from=20m to=30m
meas tran fmin min v(vout) from=20m to=30m
let ripple_100hz_mv = 1e3*(fmax - fmin)
print ripple_100hz_mv

* ---- wake and step, 100 pA ----
* vfb at the rst_pr fall against its final value; then, released at 5 ms,
* +10 % at 15 ms, its size taken 3 ms after it.
alterparam fl=0
alterparam ibg=1e-10
alterparam rst0=1
alterparam en0=0
alterparam rst1=0
alterparam trel=5m
alterparam tsn=15m
alterparam tsd=30m
reset
tran 5u 18.5m 0 50u uic
meas tran lvfbr find v(xdut.vfb) at=569.324u
let vfb_err_100p_mv = 1e3*(lvfbr - $vfbfinlo)
* the time from en after which vfb stays within 0.1 mV of its final value
let lwerr = abs(v(xdut.vfb) - $vfbfinlo) - 1e-4
meas tran lwk when lwerr=0 fall=last from=20u to=4.99m
let wake_100p_us = 1e6*(lwk - 20u)
print wake_100p_us
meas tran ln0 find v(vout) at=14.99m
meas tran ln1 find v(vout) at=18m
meas tran lnpk max v(vout) from=15m to=18m
let a1_eff_lo = 1e3*(ln1 - ln0)/$dcsteplo
let overshoot_lo_pct = 100*(lnpk - ln1)/(ln1 - ln0)
meas tran lt10 when v(vout)=ln0+0.1*(ln1-ln0) cross=1 from=15m
meas tran lt90 when v(vout)=ln0+0.9*(ln1-ln0) cross=1 from=15m
let rise_lo_us = (lt90 - lt10)*1e6
print vfb_err_100p_mv a1_eff_lo overshoot_lo_pct rise_lo_us

* ---- adaptation time constant ----
* A +10 % step at 5 s: its excess over the new DC level decays with tau.
alterparam ibg=1e-9
alterparam trel=569.324u
alterparam tsn=5
alterparam tsd=30
reset
tran 100u 6.1 0 10m uic
meas tran m0 find v(vout) at=4.99
let vinf = m0 + 1e-3*$dcstep
meas tran e1 find v(vout) at=5.002
meas tran e2 find v(vout) at=5.02
meas tran e3 find v(vout) at=6.0
let x1 = abs(e1 - vinf)
let x2 = abs(e2 - vinf) + 1e-6
let x3 = abs(e3 - vinf) + 1e-6
if x3/x1 > 0.05
  let tau_adapt_s = 0.998/ln(x1/x3)
else
  let tau_adapt_s = 0.018/ln(x1/x2)
end
* no decay seen (the excess grew): 999
if x3 >= x1
  let tau_adapt_s = 999
end
print tau_adapt_s

* ---- power-down share ----
* Photocurrent off: the block's vdda current, and apart what its gates draw
* from en, en_b, rst, rst_b and the pulled bias lines; then the pd clamp at
* 10 nA of light.
alterparam en0=0
alterparam en1=0
alterparam rst0=1
alterparam rst1=1
alterparam tsn=1.5m
alterparam tsd=3m
alterparam ibg=0
reset
save i(vdd) i(ven) i(venb) i(vrst) i(vrstb) i(vmpn) i(vmpp) v(pd)
tran 1u 0.5m 0 10u uic
meas tran ipdn avg i(vdd) from=0.3m to=0.5m
meas tran ien avg i(ven) from=0.3m to=0.5m
meas tran ienb avg i(venb) from=0.3m to=0.5m
meas tran irst avg i(vrst) from=0.3m to=0.5m
meas tran irstb avg i(vrstb) from=0.3m to=0.5m
meas tran ivc avg i(vmpn) from=0.3m to=0.5m
meas tran ivb avg i(vmpp) from=0.3m to=0.5m
let i_pd_na = -1e9*ipdn
let i_pd_ctl_na = 1e9*(abs(ien) + abs(ienb) + abs(irst) + abs(irstb))
let i_pd_lines_na = 1e9*(abs(ivc) + abs(ivb))
let i_pd_share_na = i_pd_na + i_pd_ctl_na + i_pd_lines_na
print i_pd_na i_pd_ctl_na i_pd_lines_na i_pd_share_na
alterparam ibg=1e-8
reset
tran 1u 0.5m 0 10u uic
meas tran vpd_pd avg v(pd) from=0.3m to=0.5m
let pd_clamp_mv = 1e3*vpd_pd
print pd_clamp_mv

* ---- divider ratio ----
* (C_fb + C_in)/C_fb from the drawn sizes (1.5 fF/um2 and 0.04 fF/um of
* edge, as in the kit's cmim card)
let cfb = 1.5*11*11 + 0.04*4*11
let cin = 1.5*(20*20 + 65*65) + 0.04*4*(20 + 65)
let cap_ratio = (cfb + cin)/cfb
print cap_ratio
.endc
.end
