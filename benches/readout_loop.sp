readout_loop bench: readout gain, stability, release step, replica offset
* The readout (spice/readout.sp) driven on iro by an ideal input current sink
* I_in = I_T*(1+steps), I_T = 16 nA; vout loaded with 1 pF. Bias lines
* emulated as the bias block makes them: vbp from 10 nA into a diode PU, vcas
* from 10 nA into a diode stack (NU below, w=1u l=8u above), vbn from 10 nA
* into a diode NU; en = 0 pulls vbp to vdda, vcas and vbn to vss. The
* emulation runs from its own supply vbias.
*
* Runs, in the control block:
*  1. op in reset at I_T and 1.1*I_T: vout - vref at I_in = I_T, DC log step,
*     output DC and the swing left to the amplifier's rails.
*  2. tran: wake from power-down with rst = 1, +10 % step in reset, rst
*     release (release step), +10 % step in normal mode (A2_eff, overshoot,
*     rise), then -20 % (swing down). The stability figure is the phase
*     margin of the second-order loop whose step overshoot this is (from the
*     step overshoot, not an .ac loop gain: vfb2 floats).
.param ibg=1n
.param it=16n
.param ten=20u
.param trs=0.5m
.param trel=1.5m
.param tsn=2m
.param tdn=4m
.param en0=0 rst1=0

vdd vdda 0 {vdd}
vbias vbias 0 {vdd}
ven en 0 pwl(0 {en0*vddd} {ten} {en0*vddd} {ten+10n} {vddd})
venb en_b 0 pwl(0 {(1-en0)*vdd} {ten} {(1-en0)*vdd} {ten+10n} 0)
vrst rst 0 pwl(0 {vddd} {trel} {vddd} {trel+10n} {rst1*vddd})
vrstb rst_b 0 pwl(0 0 {trel} 0 {trel+10n} {(1-rst1)*vdd})

* bias emulation: 10 nA per line while en = 1
xpu vbp vbp vbias vbias sg13_lv_pmos w=1u l=2u
ibp vbp 0 pwl(0 {en0*10n} {ten} {en0*10n} {ten+1u} 10n)
xcb1 vcas vcas vc1 0 sg13_lv_nmos w=1u l=8u
xcb2 vc1 vc1 0 0 sg13_lv_nmos w=1u l=2u
icb vbias vcas pwl(0 {en0*10n} {ten} {en0*10n} {ten+1u} 10n)
xnu vbn vbn 0 0 sg13_lv_nmos w=1u l=2u
ibn vbias vbn pwl(0 {en0*10n} {ten} {en0*10n} {ten+1u} 10n)
bpdn vcas 0 i = v(en_b) > 0.5*vdd ? 1e-6*v(vcas) : 0
bpdb vbn 0 i = v(en_b) > 0.5*vdd ? 1e-6*v(vbn) : 0
bpdp vbias vbp i = v(en_b) > 0.5*vdd ? 1e-6*(v(vbias)-v(vbp)) : 0

* input: the mirror and DAC emulated by one ideal sink; +10 % at trs (reset),
* +10 % at tsn (normal), -20 % at tdn
iin iro 0 pwl(0 {it} {trs} {it} {trs+1u} {1.1*it} {tsn} {1.1*it} {tsn+1u} {1.21*it}
+ {tdn} {1.21*it} {tdn+1u} {0.968*it})
cload vout 0 1p

xdut iro vout vref rst rst_b en en_b vbp vcas vbn vdda 0 readout

.include spice/readout.sp

.control
* ---- 1. reset-mode DC ----
save v(vout) v(vref) v(xdut.nc) v(xdut.pim)
alterparam en0=1
alterparam rst1=1
alterparam it=17.6n
reset
op
let v11 = v(vout)
set vdc11 = $&v11
alterparam it=16n
reset
op
let vout_dc = v(vout)
let vref_dc = v(vref)
let vout_vref_mv = 1e3*(v(vout) - v(vref))
let dc_step2_mv = 1e3*($vdc11 - v(vout))
* swing left: up to the self-cascode node pim less 150 mV (V_SD of Mps), down to the cascode's
* source plus 150 mV
let swing_up_mv = 1e3*(v(xdut.pim) - 0.15 - v(vout))
let swing_dn_mv = 1e3*(v(vout) - v(xdut.nc) - 0.15)
print vout_dc vref_dc vout_vref_mv dc_step2_mv swing_up_mv swing_dn_mv

* ---- 2. transient ----
save v(vout) v(vref) i(vdd)
alterparam en0=0
alterparam rst1=0
reset
tran 0.2u 5m 0 2u uic
meas tran r0 find v(vout) at=0.49m
meas tran r1 find v(vout) at=1.49m
meas tran rpk max v(vout) from=0.5m to=1.49m
let overshoot_rst_pct = 100*(rpk - r1)/(r1 - r0)
meas tran tr90 when v(vout)=r0+0.9*(r1-r0) cross=1 from=0.5m
let settle_rst_us = (tr90 - 0.5m)*1e6
print overshoot_rst_pct settle_rst_us
meas tran q1 find v(vout) at=1.56m
let release_step_mv = 1e3*(q1 - r1)
print release_step_mv
meas tran n0 find v(vout) at=1.99m
meas tran n1 find v(vout) at=3.99m
meas tran npk max v(vout) from=2m to=3.99m
let a2_eff = (n1 - n0)/(r1 - r0)
let overshoot_pct = 100*(npk - n1)/(n1 - n0)
meas tran t10 when v(vout)=n0+0.1*(n1-n0) cross=1 from=2m
meas tran t90 when v(vout)=n0+0.9*(n1-n0) cross=1 from=2m
let rise_us = (t90 - t10)*1e6
print a2_eff overshoot_pct rise_us
* phase margin of the equivalent second-order loop, from the overshoot
* (an overshoot under 0.1 % is taken as 0.1 %: PM >= 76 deg)
let os = overshoot_pct/100
if os < 1e-3
  let os = 1e-3
end
let zeta = -ln(os)/sqrt(3.14159265*3.14159265 + ln(os)*ln(os))
let pm_deg = 180/3.14159265*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
print pm_deg
meas tran vmin min v(vout) from=4m to=5m
meas tran vmx max v(vout) from=2m to=4m
let swing_step_mv = 1e3*(vmx - vmin)
print swing_step_mv
meas tran iact avg i(vdd) from=1.3m to=1.49m
let i_active_na = -1e9*iact
print i_active_na
* capacitor ratio (C_fb2+C_in2)/C_fb2 from the drawn sizes (10u and 41.4u
* squares; 1.5 fF/um2 and 0.04 fF/um as in the kit's cmim card)
let cfb2 = 1.5*10*10 + 0.04*40
let cin2 = 1.5*41.4*41.4 + 0.04*4*41.4
let cap_ratio2 = (cfb2 + cin2)/cfb2
print cap_ratio2
.endc
.end
