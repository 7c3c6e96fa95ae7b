* readout: adaptive logarithmic transimpedance amplifier with capacitive gain
* on the summed antibump current, and its DC replica vref (source paper,
* section 3.3; architecture, Blocks table, readout row).
*
* iro   input node: the mirror sinks I_sum (nominal I_T = 16 nA) from it and
*       the trim DAC a net (code-128)*I_T/256
* vout  output (1 pF load and the comparator input outside): rises when the
*       input current rises
* vref  DC replica output: the log level of I_T, decoupled by 0.6 pF
* rst   1: reset, adaptive element shorted (DC log mode, vout = vfb2)
* rst_b rst inverted (on vdda)
* en    1: active; 0: power-down (iro clamped at vss, vout and vref parked)
* en_b  en inverted
* vbp   pFET bias line (vbp_ro; PU 10 nA): the amplifier loads
* vcas  nFET cascode gate line
* vbn   nFET bias line (vbn_ro; NU 10 nA): the replica's input sink
*
* The photoreceptor loop on iro: Mfb2 (gate vfb2) supplies I_in into iro as a
* subthreshold follower, the cascoded amplifier Mn2/Mc2/Mp2 holds iro, the
* divider C_fb2 (vout-vfb2) over C_in2 (vfb2-vss) sets A2 = 18, the adaptive
* element Ma2 restores the DC. The input node carries only drain capacitance
* (no photodiode), so its pole is far above the output pole and the loop is
* damped in both modes without the photoreceptor's pd coupling capacitor.
*
* Scaling of the replica (same current densities, stated for the lead): main
* log follower 8 unit fingers at I_T = 16 nA (2 nA each), replica 5 fingers
* at 10 nA (one NU on vbn); main amplifier 2 PU (20 nA) into 8 Mn fingers,
* replica 1 PU (10 nA) into 4 fingers (2.5 nA each). So vref = vout exactly
* when I_in = I_T = 16 nA = 10 nA * 8/5, and trimming vout to vref forces it.
.subckt readout iro vout vref rst rst_b en en_b vbp vcas vbn vdda vss
* --- main log follower: 8 fingers w=0.3u l=4u (as the photoreceptor's Mfb:
* narrow W for little overlap tunnelling into vfb2), separate instances so the
* replica matches them sample by sample
xmfb0 y vfb2 iro vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xmfb1 y vfb2 iro vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xmfb2 y vfb2 iro vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xmfb3 y vfb2 iro vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xmfb4 y vfb2 iro vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xmfb5 y vfb2 iro vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xmfb6 y vfb2 iro vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xmfb7 y vfb2 iro vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.3u ps=1.3u
* Mdb w=4u l=0.5u (gate vbp) and Mde w=2u l=0.5u (gate en): drain shield of the
* follower (overlap tunnelling into vfb2, design review R11) and its cut-off
* in power-down; twice the photoreceptor's widths for 16 nA.
xmdb yt vbp y vss sg13_lv_nmos w=4u l=0.5u
xmde vdda en yt vss sg13_lv_nmos w=2u l=0.5u
* --- amplifier: 8 Mn fingers w=0.15u l=40u on iro (2.5 nA each, as in the
* replica), cascode Mc2 w=2u l=2u on vcas (two NU widths for 20 nA), load
* 2 PU w=1u l=2u with a self-cascode w=8u l=1u (A_amp >= 10*A2/kappa)
xmn0 nc iro vss vss sg13_lv_nmos w=0.15u l=40u
xmn1 nc iro vss vss sg13_lv_nmos w=0.15u l=40u
xmn2 nc iro vss vss sg13_lv_nmos w=0.15u l=40u
xmn3 nc iro vss vss sg13_lv_nmos w=0.15u l=40u
xmn4 nc iro vss vss sg13_lv_nmos w=0.15u l=40u
xmn5 nc iro vss vss sg13_lv_nmos w=0.15u l=40u
xmn6 nc iro vss vss sg13_lv_nmos w=0.15u l=40u
xmn7 nc iro vss vss sg13_lv_nmos w=0.15u l=40u
xmc vout vcas nc vss sg13_lv_nmos w=2u l=2u
xmp0 pm vbp vdda vdda sg13_lv_pmos w=1u l=2u
xmp1 pm vbp vdda vdda sg13_lv_pmos w=1u l=2u
xmps vout vbp pm vdda sg13_lv_pmos w=8u l=1u
* --- divider: C_fb2 10u x 10u = 152 fF (release step q/C_fb2 <= 1 mV, R5);
* C_in2 41.4u x 41.4u = 2.58 pF: ratio (C_fb2+C_in2)/C_fb2 = 18
xcfb vfb2 vout cap_cmim w=10u l=10u
xcin vfb2 vss cap_cmim w=41.4u l=41.4u
* --- adaptive element and reset switch, as in the photoreceptor:
* Ma2 w=0.15u l=4u pFET (gate ga: vout in normal mode, vss in reset; well at
* vdda), Mrs2 w=0.15u l=1u nFET reset switch, Mg1/Mg2 the gate drive of Ma2
xma vfb2 ga vout vdda sg13_lv_pmos w=0.15u l=4u ad=0.05p as=0.05p pd=0.9u ps=0.9u
xmrs vfb2 rst vout vss sg13_lv_nmos w=0.15u l=1u ad=0.04p as=0.04p pd=0.8u ps=0.8u
xmg1 ga rst vss vss sg13_lv_nmos w=0.15u l=0.5u
xmg2 ga rst_b vout vss sg13_lv_nmos w=0.15u l=0.5u
* --- power-down: Mpk w=0.15u l=10u parks vout; Mcl w=0.15u l=4u clamps iro to
* the parked vout (active: V_GS = -V(iro), little off-leakage)
xmpk vout en_b vss vss sg13_lv_nmos w=0.15u l=10u
xmcl vout en_b iro vss sg13_lv_nmos w=0.15u l=4u

* --- DC replica (reset closed: vref is its own feedback node; no C_fb, C_in)
* 5 follower fingers at 10 nA, 4 Mn fingers at 10 nA, one PU load
xrfb0 ry vref rin vss sg13_lv_nmos w=0.3u l=4u
xrfb1 ry vref rin vss sg13_lv_nmos w=0.3u l=4u
xrfb2 ry vref rin vss sg13_lv_nmos w=0.3u l=4u
xrfb3 ry vref rin vss sg13_lv_nmos w=0.3u l=4u
xrfb4 ry vref rin vss sg13_lv_nmos w=0.3u l=4u
xrdb ryt vbp ry vss sg13_lv_nmos w=2.5u l=0.5u
xrde vdda en ryt vss sg13_lv_nmos w=1.25u l=0.5u
xrn0 rnc rin vss vss sg13_lv_nmos w=0.15u l=40u
xrn1 rnc rin vss vss sg13_lv_nmos w=0.15u l=40u
xrn2 rnc rin vss vss sg13_lv_nmos w=0.15u l=40u
xrn3 rnc rin vss vss sg13_lv_nmos w=0.15u l=40u
xrc vref vcas rnc vss sg13_lv_nmos w=1u l=2u
xrp rpm vbp vdda vdda sg13_lv_pmos w=1u l=2u
xrps vref vbp rpm vdda sg13_lv_pmos w=4u l=1u
* Rs w=1u l=2u: one NU on vbn, the replica's input sink of 10 nA (I_T*5/8)
xrs rin vbn vss vss sg13_lv_nmos w=1u l=2u
* vref decoupling 20u x 20u = 0.6 pF (>= 0.5 pF): the comparator kicks it
xcref vref vss cap_cmim w=20u l=20u
* replica power-down: park vref, clamp rin
xrpk vref en_b vss vss sg13_lv_nmos w=0.15u l=10u
xrcl vref en_b rin vss sg13_lv_nmos w=0.15u l=4u
.ends readout
