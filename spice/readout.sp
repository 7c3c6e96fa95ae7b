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
* subthreshold follower, the amplifier (pFET input Mpi on iro, self-cascoded;
* nFET load: NU sinks on vbn, cascoded on vcas) holds iro, the
* divider C_fb2 (vout-vfb2) over C_in2 (vfb2-vss) sets A2 = 18, the adaptive
* element Ma2 restores the DC. The input node carries only drain capacitance
* (no photodiode), so its pole is far above the output pole and the loop is
* damped in both modes without the photoreceptor's pd coupling capacitor.
*
* Scaling of the replica (same current densities, stated for the lead): main
* log follower 8 unit fingers at I_T = 16 nA (2 nA each), replica 5 fingers
* at 10 nA (one NU on vbn); main amplifier 4 NU loads (40 nA) through 8 Mpi
* fingers w=0.15u l=120u (5 nA each, the photoreceptor's current),
* replica 1 NU (10 nA) through 2 fingers (5 nA each). So vref = vout exactly
* when I_in = I_T = 16 nA = 10 nA * 8/5, and trimming vout to vref forces it.
* The amplifier is the photoreceptor's (second round): pFET input referenced to
* vdda, so that iro = vdda - V_SG(Mpi) and vout = vfb2 = iro + V_GS(Mfb2) track
* vdda across corners (the nFET and pFET thresholds move together): vout sits
* near vdda - 0.4 V at every corner, with room for the nFET cascode below.
.subckt readout iro vout vref rst rst_b en en_b vbp vcas vbn vdda vss
* --- main log follower: 8 fingers w=0.3u l=4u, 2 nA each at I_T (separate
* instances so the replica matches them sample by sample); drains at vdda
* through Mde (pFET, gate en_b: cut in power-down)
xmfb0 y vfb2 iro vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xmfb1 y vfb2 iro vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xmfb2 y vfb2 iro vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xmfb3 y vfb2 iro vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xmfb4 y vfb2 iro vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xmfb5 y vfb2 iro vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xmfb6 y vfb2 iro vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.3u ps=1.3u
xmfb7 y vfb2 iro vss sg13_lv_nmos w=0.3u l=4u ad=0.1p as=0.1p pd=1.3u ps=1.3u
* Mde w=1u l=0.5u pFET: on (gate en_b = 0) with a few mV drop at 16 nA
xmde y en_b vdda vdda sg13_lv_pmos w=1u l=0.5u
* --- amplifier: Mpe w=1u l=0.5u pFET enable (gate en_b); 8 Mpi fingers
* w=0.15u l=120u on iro (5 nA each, as in the photoreceptor: V_SG sets iro);
* self-cascode Mpi2 w=8u l=1u (gate iro) raises the pFET side's output
* resistance; load: 4 NU sinks on vbn (40 nA) under a cascode Mc w=4u l=2u on
* vcas (A_amp >= 10*A2/kappa). 40 nA, not 20: in reset the output drives
* C_in2 + C_fb2, and each SAR bit leaves the readout one cycle (30.5 us) to
* settle after a code change: with 20 nA and 2.7 pF it took 62 us to 90 %,
* with 40 nA and 1.36 pF 16 us (the plan's SAR bit budget: 25 us).
xmpe ps en_b vdda vdda sg13_lv_pmos w=1u l=0.5u
xmpi0 pim iro ps vdda sg13_lv_pmos w=0.15u l=120u
xmpi1 pim iro ps vdda sg13_lv_pmos w=0.15u l=120u
xmpi2 pim iro ps vdda sg13_lv_pmos w=0.15u l=120u
xmpi3 pim iro ps vdda sg13_lv_pmos w=0.15u l=120u
xmpi4 pim iro ps vdda sg13_lv_pmos w=0.15u l=120u
xmpi5 pim iro ps vdda sg13_lv_pmos w=0.15u l=120u
xmpi6 pim iro ps vdda sg13_lv_pmos w=0.15u l=120u
xmpi7 pim iro ps vdda sg13_lv_pmos w=0.15u l=120u
xmps vout iro pim vdda sg13_lv_pmos w=8u l=1u
xmnl0 nc vbn vss vss sg13_lv_nmos w=1u l=2u
xmnl1 nc vbn vss vss sg13_lv_nmos w=1u l=2u
xmnl2 nc vbn vss vss sg13_lv_nmos w=1u l=2u
xmnl3 nc vbn vss vss sg13_lv_nmos w=1u l=2u
xmc vout vcas nc vss sg13_lv_nmos w=4u l=2u
* --- divider: C_fb2 7.07u x 7.07u = 75 fF (release step q/C_fb2 0.1 mV,
* within 1 mV, R5; kT/C at release sqrt(kT*A2/C_fb2) = 1.0 mV);
* C_in2 29.3u x 29.3u = 1.29 pF: ratio (C_fb2+C_in2)/C_fb2 = 18. Half the
* first cut's 152 fF / 2.58 pF, for the reset-mode settling above.
xcfb vfb2 vout cap_cmim w=7.07u l=7.07u
xcin vfb2 vss cap_cmim w=29.3u l=29.3u
* --- adaptive element: Ma w=0.15u l=0.4u pFET, gate on vfb2, source, drain
* and well on vout: its gate-oxide tunnelling conductance (about 0.05 pS at
* typ, 0.3 pS at fast_hot; weakly temperature dependent) carries the net gate
* leakage on vfb2 in either direction (design review R11)
xma vout vfb2 vout vout sg13_lv_pmos w=0.15u l=0.4u ad=0.05p as=0.05p pd=0.9u ps=0.9u
* --- reset switch: complementary pair w=0.15u l=0.13u (pFET gate rst_b, well
* on vout; nFET gate rst): opposite channel charges cancel at release, and
* with vout near vdda - 0.4 V both are off by 0.4 V or more when open
xmrs vfb2 rst_b vout vout sg13_lv_pmos w=0.15u l=0.13u ad=0.04p as=0.04p pd=0.8u ps=0.8u
xmrn vfb2 rst vout vss sg13_lv_nmos w=0.15u l=0.13u ad=0.04p as=0.04p pd=0.8u ps=0.8u
* --- power-down: Mpk w=0.15u l=10u parks vout at vss (Mpe and Mde have cut
* every branch from vdda); Mcl w=0.15u l=4u clamps iro to the parked vout
* (active: V_GS = -V(iro), far off)
xmpk vout en_b vss vss sg13_lv_nmos w=0.15u l=10u
xmcl vout en_b iro vss sg13_lv_nmos w=0.15u l=4u

* --- DC replica (reset closed: vref is its own feedback node; no C_fb, C_in)
* 5 follower fingers at 10 nA (2 nA each), 2 Mpi fingers at 10 nA (5 nA
* each), one NU load on vbn, one NU cascode on vcas
xrfb0 ry vref rin vss sg13_lv_nmos w=0.3u l=4u
xrfb1 ry vref rin vss sg13_lv_nmos w=0.3u l=4u
xrfb2 ry vref rin vss sg13_lv_nmos w=0.3u l=4u
xrfb3 ry vref rin vss sg13_lv_nmos w=0.3u l=4u
xrfb4 ry vref rin vss sg13_lv_nmos w=0.3u l=4u
xrde ry en_b vdda vdda sg13_lv_pmos w=1u l=0.5u
xrpe rps en_b vdda vdda sg13_lv_pmos w=1u l=0.5u
xrpi0 rpim rin rps vdda sg13_lv_pmos w=0.15u l=120u
xrpi1 rpim rin rps vdda sg13_lv_pmos w=0.15u l=120u
xrps vref rin rpim vdda sg13_lv_pmos w=2u l=1u
xrnl rnc vbn vss vss sg13_lv_nmos w=1u l=2u
xrc vref vcas rnc vss sg13_lv_nmos w=1u l=2u
* Rs w=1u l=2u: one NU on vbn, the replica's input sink of 10 nA (I_T*5/8),
* under an NU cascode Rsc on vcas: bare, at V_DS = V(rin) (0.6-0.9 V) it sank
* about 20 % more than the bias block's diode and put vref 7-17 mV above vout
xrsc rin vcas rsc vss sg13_lv_nmos w=1u l=2u
xrs rsc vbn vss vss sg13_lv_nmos w=1u l=2u
* vref decoupling 20u x 20u = 0.6 pF (>= 0.5 pF): the comparator kicks it
xcref vref vss cap_cmim w=20u l=20u
* replica power-down: park vref, clamp rin
xrpk vref en_b vss vss sg13_lv_nmos w=0.15u l=10u
xrcl vref en_b rin vss sg13_lv_nmos w=0.15u l=4u
.ends readout
