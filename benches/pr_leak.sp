photoreceptor leak balance: settled vout - vfb and the reset-mode DC level
* One photoreceptor in reset (DC log mode) on the bias emulation of the
* photoreceptor bench (mismatch off there: the eight receptors share the lines),
* with {ibg} on pd. Beside it, stand-ins for the four devices on vfb (Mfb, Ma,
* Msw, Man as drawn in spice/photoreceptor.sp) are driven from the receptor's
* own nodes: vfb, pd and y sit where normal mode holds them, vout' = vfb + vvo
* and vll' = vout' - (vout - vll). The settled vout - vfb of normal mode is the
* vvo at which their currents into vfb sum to zero. The receptor powers up in a
* transient (an operating point once converged to a state that breaks KCL),
* then vvo ramps from -6 to +6 mV over 1 s and back: the mean of the two zero
* crossings cancels the ramp's capacitive current. (A 10 s transient of the
* receptor itself gave answers that moved by several mV with the integration
* settings: design failures, photoreceptor.) The stand-ins carry their own
* mismatch draws, as the devices they stand for do.
.param ibg=1n

vdd vdda 0 {vdd}
vbias vbias 0 {vdd}
ven en 0 {vddd}
venb en_b 0 0
vrst rst 0 {vddd}
vrstb rst_b 0 0

* bias emulation as in the photoreceptor bench, en = 1
xpu vbp vbp vbias vbias sg13_lv_pmos w=1u l=2u mm_ok=0
ibp vbp 0 10n
xct vcas vcas cx 0 sg13_lv_nmos w=1u l=2u mm_ok=0
xck1 cx vcas ck1 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck2 ck1 vcas ck2 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck3 ck2 vcas ck3 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck4 ck3 vcas ck4 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck5 ck4 vcas ck5 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck6 ck5 vcas ck6 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
xck7 ck6 vcas 0 0 sg13_lv_nmos w=0.15u l=10u mm_ok=0
icb vbias vcas 10n

ipd pd 0 {ibg}
cpd pd 0 0.5p
cload vout 0 40f
xdut pd vout rst rst_b en en_b vbp vcas vdda 0 photoreceptor

* stand-ins; Msw's gate at vdda (reset open), on the supply itself: through
* a buffer of vdda its fA gate current was a branch the solver had to resolve
* to abstol, and it stopped there in a settled state (timestep too small)
efb fbc 0 xdut.vfb 0 1
vvo oc fbc pwl(0 -6m 3m -6m 1.003 6m 2.003 -6m)
bll llc 0 v = v(oc) - v(vout) + v(xdut.vll)
ey yc 0 xdut.y 0 1
vfbm fbc fbm 0
epd pdc 0 pd 0 1
xlfb yc fbm pdc 0 sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlma oc fbm oc oc sg13_lv_pmos w=1.4u l=1.4u ad=0.476p as=0.476p pd=3.48u ps=3.48u
xlsw fbm vdda oc oc sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xlan llc fbm oc oc sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* and a stand-in for the pd clamp Mcl, active (gate at 0) between the
* receptor's vout and pd: its off-current is what it would draw from pd
evo voc 0 vout 0 1
vclm pdq pdk 0
epq pdq 0 pd 0 1
xlcl voc 0 pdk 0 sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u

.include spice/photoreceptor.sp
* Currents of fA: abstol 0.1 fA (the default 1 pA would hide them), gmin
* 0.1 fS (no shunt near the adaptive element's 0.2-7 pS).
.option abstol=1e-16 gmin=1e-16

.control
* ---- level and leak balance ----
* The sector level after power-up; vout - vfb where the currents into vfb
* cancel, the conductance about it, and tau = C_fb/g (183 fF drawn and 30 fF
* of Ma's and Man's gates).
save v(vout) i(vfbm) v(vvo) i(vclm)
tran 10u 2.003 0 5m uic
meas tran vrst find v(vout) at=2.9m
meas tran icl find i(vclm) at=2.9m
let vout_rst_mv = 1e3*vrst
let i_clamp_pa = 1e12*icl
print vout_rst_mv i_clamp_pa
meas tran tz1 when i(vfbm)=0 cross=1 from=3m to=1.003
meas tran tz2 when i(vfbm)=0 cross=1 from=1.003 to=2.003
let voff_mv = 1e3*(-6m + 12m*((tz1 - 3m) + (2.003 - tz2))/2)
meas tran ia1 find i(vfbm) at=0.253
meas tran ib1 find i(vfbm) at=0.753
meas tran ia2 find i(vfbm) at=1.753
meas tran ib2 find i(vfbm) at=1.253
let g_adapt_ps = 1e12*((ia1 - ib1) + (ia2 - ib2))/2/6e-3
let tau_ss_s = 213e-15/(1e-12*g_adapt_ps)
print voff_mv g_adapt_ps tau_ss_s
.endc
.end
