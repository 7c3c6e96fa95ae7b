* photoreceptor: adaptive logarithmic photoreceptor, one per ring sector
* (source paper, section 3.1; architecture, Blocks table, photoreceptor row).
*
* pd    photodiode cathode (the bench current source and 0.5 pF sit outside)
* vout  receptor output (vrcp): DC log receptor with transient gain A1
* rst   1: reset, adaptive element shorted (DC log mode, vout = vfb)
* rst_b rst inverted (on vdda)
* en    1: active; 0: power-down (pd clamped at vss, vout parked at vss)
* en_b  en inverted
* vbp   pFET bias line (PU: 10 nA): the amplifier's current, through a local mirror
* vcas  nFET cascode gate line
*
* Loop: Mfb (gate vfb) supplies the photocurrent into pd as a subthreshold
* source follower, so vfb - pd carries U_T/kappa per e-fold of light; the
* inverting amplifier (pFET input Mpi on pd) holds pd at vdda - V_SG(Mpi); the
* capacitive divider C_fb (vout-vfb) over C_in (vfb to pd and vss) makes a
* transient step at vout A1 = (C_fb+C_in)/C_fb times the DC log step; the
* adaptive element Ma between vout and vfb restores the DC over seconds.
* Second round: the pFET input references pd to vdda, so vout = vfb =
* vdda - V_SG(Mpi) + V_GS(Mfb): the pFET and nFET thresholds move together
* over process and temperature and vout tracks vdda (about vdda - 0.41 V at
* 1 nA at every corner), where the nMOS-input first cut fell to 0.10 V at
* fast_hot and starved its cascode.
.subckt photoreceptor pd vout rst rst_b en en_b vbp vcas vdda vss

* --- feedback transistor ---------------------------------------------------
* Mfb w=0.3u l=4u: subthreshold source follower into pd at 0.1-10 nA; W*L =
* 1.2 um2 gives 3.6 mV of V_T mismatch (3.9 mV*um). Of the sizes tried (1/1,
* 0.3/0.5, 0.15/2) it is among the least gate current into the floating vfb
* that keeps the mismatch low (design review R11).
xmfb y vfb pd vss sg13_lv_nmos w=0.3u l=4u ad=0.3p as=0.3p pd=2.6u ps=2.6u
* Mde w=0.5u l=0.5u pFET, gate en_b: the Mfb drain at vdda while active (an
* nFET on en would leave it a V_GS below vddd, too near pd); opens the
* branch in power-down.
xmde y en_b vdda vdda sg13_lv_pmos w=0.5u l=0.5u

* --- inverting amplifier, 5 nA --------------------------------------------
* Mpe w=0.5u l=0.5u pFET, gate en_b: amplifier enable, a few mV at 5 nA.
xmpe ps en_b vdda vdda sg13_lv_pmos w=0.5u l=0.5u
* Mpi w=0.15u l=80u: input on pd. Long and narrow (moderate inversion at
* 5 nA): its V_SG (0.45-0.6 V) sets pd and with it the vout DC at
* vdda - 0.38 to vdda - 0.61 V over 100 pA-10 nA; l=40u left vout(10 nA)
* above vdda - 0.35 V. 12 um2 keeps its mismatch near 1.1 mV (pFET 2.2 mV*um).
xmpi pim pd ps vdda sg13_lv_pmos w=0.15u l=80u
* Mpi2 w=1u l=1u, gate pd: self-cascode over Mpi (a wide top device in
* saturation), raising the pFET side's output resistance.
xmpi2 vout pd pim vdda sg13_lv_pmos w=1u l=1u
* nFET load, 5 nA. Mbp w=1u l=4u on vbp: half a PU (5 nA) into the local
* diode Mbd (an NU); Mnl (an NU) mirrors it 1:1; Mc (an NU) on vcas cascodes
* it, so that A_amp >= 10*A1/kappa. The diode branch is the price of an nFET
* load with only a pFET line at the ports: 5 + 5 nA, as the first cut's 10.
xmbp nbl vbp vdda vdda sg13_lv_pmos w=1u l=4u
xmbd nbl nbl vss vss sg13_lv_nmos w=1u l=2u
xmnl nc nbl vss vss sg13_lv_nmos w=1u l=2u
xmc vout vcas nc vss sg13_lv_nmos w=1u l=2u

* --- capacitive divider ---------------------------------------------------
* C_fb 6.4u x 6.4u = 61 fF (>= 60 fF: release kT/C and adaptation tau);
* top plate on the floating vfb, bottom plate on the driven vout.
xcfb vfb vout cap_cmim w=6.4u l=6.4u
* C_in = C_inp + C_ing = 2.03 pF: cap ratio (C_fb+C_in)/C_fb = 34.
* C_inp 15u x 20u = 0.45 pF from vfb to pd: it couples vfb into pd beside
* Mfb, a zero near the pd pole that damps the second slow pole of reset
* mode (R13); halved from the first cut because reset-mode overshoot stayed
* under 6 % and the pd pole, (0.5 pF + C_inp)*U_T/I, sets the wake tail (R4).
xcinp vfb pd cap_cmim w=15u l=20u
* C_ing 32.5u x 32.5u = 1.58 pF from vfb to vss.
xcing vfb vss cap_cmim w=32.5u l=32.5u

* --- adaptive element and reset switch ------------------------------------
* Ma w=0.15u l=0.4u pFET: gate on vfb, source, drain and well on vout. Its
* gate-oxide tunnelling conductance (kit PSP gate current; about 0.05 pS at
* typ, 0.3 pS at fast_hot, nearly linear about zero bias and only about 6x
* apart over the corners, where subthreshold pseudo-resistors spread 100x)
* carries the net gate leakage on vfb in either direction (R11).
xma vout vfb vout vout sg13_lv_pmos w=0.15u l=0.4u ad=0.05p as=0.05p pd=0.9u ps=0.9u
* Reset switch: complementary pair w=0.15u l=0.13u, pFET gate rst_b (well
* on vout, no body effect), nFET gate rst. Their channel charges cancel at
* release (step 0.3 mV at typ against 5.7 mV for the nFET alone), and with
* vout near vdda - 0.4 V both are off by 0.4 V or more when open, at every
* corner and light level.
xmrs vfb rst_b vout vout sg13_lv_pmos w=0.15u l=0.13u ad=0.04p as=0.04p pd=0.8u ps=0.8u
xmrn vfb rst vout vss sg13_lv_nmos w=0.15u l=0.13u ad=0.04p as=0.04p pd=0.8u ps=0.8u

* --- power-down -----------------------------------------------------------
* Mpk w=0.15u l=10u: parks vout at vss while en = 0 (Mpe, Mde and the vbp
* mirror have cut every branch from vdda). Long L keeps its V_GS = 0 leakage
* in active mode small against the 5 nA load.
xmpk vout en_b vss vss sg13_lv_nmos w=0.15u l=10u
* Mcl w=0.15u l=4u: pd clamp to the parked vout (vss) while en = 0, light on.
* Active: source pd, gate at vss, V_GS = -V(pd) (about -0.6 V): far off.
xmcl vout en_b pd vss sg13_lv_nmos w=0.15u l=4u ad=0.05p as=0.05p pd=0.8u ps=0.8u
.ends photoreceptor
