* photoreceptor: adaptive logarithmic photoreceptor, one per ring sector
* (source paper, section 3.1; architecture, Blocks table, photoreceptor row).
*
* pd    photodiode cathode (the bench current source and 0.5 pF sit outside)
* vout  receptor output (vrcp): DC log receptor with transient gain A1
* rst   1: reset, adaptive element shorted (DC log mode, vout = vfb)
* rst_b rst inverted (on vdda)
* en    1: active; 0: power-down (pd clamped at vss, vout parked at vss)
* en_b  en inverted
* vbp   pFET bias line (PU: 10 nA), the amplifier load
* vcas  nFET cascode gate line
*
* Loop: Mfb (gate vfb) supplies the photocurrent into pd as a subthreshold
* source follower, so pd - vfb carries U_T/kappa per e-fold of light; the
* cascoded inverting amplifier Mn/Mc/Mp holds pd at the V_GS of Mn; the
* capacitive divider C_fb (vout-vfb) over C_in (vfb to pd and vss) makes a transient
* step at vout A1 = (C_fb+C_in)/C_fb times the DC log step; the adaptive
* element Ma between vout and vfb restores the DC over seconds.
.subckt photoreceptor pd vout rst rst_b en en_b vbp vcas vdda vss

* --- feedback transistor and its drain shield -------------------------------
* Mfb w=0.3u l=4u: subthreshold source follower into pd at 0.1-10 nA. Narrow
* W keeps its drain-gate overlap (the main tunnelling path into the floating
* vfb) small; W*L = 1.2 um2 gives 3.6 mV of V_T mismatch (3.9 mV*um).
xmfb y vfb pd vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.3u ps=1.3u
* Mdb w=2u l=0.5u, gate on vbp: drain shield. It holds the Mfb drain at about
* vbp - V_GS (0.6-0.8 V) instead of vdda, which cuts the overlap tunnelling
* into vfb several-fold (kit PSP gate current, design review R11).
xmdb yt vbp y vss sg13_lv_nmos w=2u l=0.5u
* Mde w=1u l=0.5u, gate on en: cuts the Mfb branch in power-down (vbp is at
* vdda then), so vfb may park anywhere with no branch conducting.
xmde vdda en yt vss sg13_lv_nmos w=1u l=0.5u

* --- inverting amplifier --------------------------------------------------
* Mn w=0.15u l=40u: input on pd. Long and narrow, near moderate inversion at
* 10 nA: its V_GS lifts pd and with it the vout DC; 6 um2 keeps its mismatch
* near 1.6 mV.
xmn nc pd vss vss sg13_lv_nmos w=0.15u l=40u
* Mc w=1u l=2u (an NU): cascode on vcas; holds Mn's V_DS >= 150 mV and
* multiplies the Mn-side output resistance by gm*r_o.
xmc vout vcas nc vss sg13_lv_nmos w=1u l=2u
* Mp w=1u l=2u (a PU, 10 nA) with Mp2 w=4u l=1u below it on the same gate:
* a self-cascode load; Mp2 keeps Mp's drain still, raising the load's output
* resistance so that A_amp >= 10*A1/kappa.
xmp pm vbp vdda vdda sg13_lv_pmos w=1u l=2u
xmp2 vout vbp pm vdda sg13_lv_pmos w=4u l=1u

* --- capacitive divider ---------------------------------------------------
* C_fb 6.4u x 6.4u = 61 fF (>= 60 fF: release kT/C and adaptation tau);
* top plate on the floating vfb, bottom plate on the driven vout.
xcfb vfb vout cap_cmim w=6.4u l=6.4u
* C_in = C_inp + C_ing = 2.03 pF: cap ratio (C_fb+C_in)/C_fb = 34.
* C_inp 30u x 20u = 0.90 pF from vfb to pd: it couples vfb into pd alongside
* Mfb, a zero near the pd pole (pd moves kappa*vfb through both paths), which
* damps the second slow pole of reset mode (R13) at every light level.
* Kept below full compensation (about 2.3 pF) because the input pole grows
* with it: (0.5 pF + C_inp)*U_T/I sets the wake settle tail (R4).
xcinp vfb pd cap_cmim w=30u l=20u
* C_ing 27.5u x 27.5u = 1.13 pF from vfb to vss.
xcing vfb vss cap_cmim w=27.5u l=27.5u

* --- adaptive element and reset switch ------------------------------------
* Ma w=0.15u l=4u pFET, well at vdda: between vout and vfb. Normal mode: its
* gate ga sits on vout (V_GS = 0, the body effect of the well at vdda keeps
* it far off): a pseudo-resistor of ~1e13 ohm at typ, the adaptive element.
* Reset: ga = vss, Ma conducts beside Mrs, vout = vfb. Its gate never
* stands far from vfb in normal mode, so no tunnelling into vfb from it.
xma vfb ga vout vdda sg13_lv_pmos w=0.15u l=4u ad=0.05p as=0.05p pd=0.9u ps=0.9u
* Mrs w=0.15u l=0.13u nFET: the reset switch proper (gate rst, ~100 kohm on),
* so that in reset vout = vfb through transients (Ma alone leaves the amp
* current across tens of Mohm). Minimum size: small off-state overlap
* tunnelling into vfb and the least release charge (l=1u quadrupled the
* release step at typ and did not save fast_hot).
xmrs vfb rst vout vss sg13_lv_nmos w=0.15u l=0.13u ad=0.04p as=0.04p pd=0.8u ps=0.8u
* Mg1 w=0.15u l=0.5u: pulls ga to vss while rst = 1.
xmg1 ga rst vss vss sg13_lv_nmos w=0.15u l=0.5u
* Mg2 w=0.15u l=0.5u nFET, gate rst_b: ties ga to vout while rst = 0.
xmg2 ga rst_b vout vss sg13_lv_nmos w=0.15u l=0.5u

* --- power-down -----------------------------------------------------------
* Mpk w=0.15u l=10u: parks vout at vss while en = 0. Long L keeps its
* V_GS = 0 leakage in active mode small against the 10 nA of Mp.
xmpk vout en_b vss vss sg13_lv_nmos w=0.15u l=10u
* Mcl w=0.15u l=4u: pd clamp to the parked vout (vss) while en = 0, light on.
* Active: its source is pd and its drain vout, gate at vss: V_GS = -V(pd),
* so its off-leakage is e^(-V(pd)/nU_T) below that of a grounded clamp.
xmcl vout en_b pd vss sg13_lv_nmos w=0.15u l=4u ad=0.05p as=0.05p pd=0.8u ps=0.8u
.ends photoreceptor
