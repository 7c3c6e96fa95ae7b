.subckt photoreceptor pd vout rst rst_b en en_b vbp vcas vdda vss
* rst and en are not used inside: rst_b (vdda levels) drives the reset switch and
* en_b the enables. The level chain vout = vfb = vdda - V_SG(Mpi) + V_GS(Nf)
* - V_SG(Pin) + V_GS(Mfb) holds two pFET and two nFET drops, so vout tracks
* vdda over corners while every device runs in weak inversion (R14).

* --- feedback follower and its drain --------------------------------------
xmfb y vfb pd vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Mfb: log element; 4 um2 gives 2 mV of V_T spread (R14). W = 2u with L = 2u
* keeps its gate current, which grows with W at the overlaps, near its least.
xmys y vbp vdda vdda sg13_lv_pmos w=1.5u l=2u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* Mys: 15 nA into y, so that Mpy still carries 5 nA at 10 nA of light.
xmpy vss pd y y sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Mpy: holds Mfb's drain at pd + V_SG, about V_GS(Mfb) above vfb, where
* Mfb's source- and drain-side gate currents cancel (R15); wide, so its
* V_SG follows V_GS(Mfb) over corners; it takes what Mfb leaves of 11 nA.

* --- input level chain: Pin (pFET follower up), Nf (nFET follower down) ----
xmp1 s1 vbp vdda vdda sg13_lv_pmos w=2.4u l=8u ad=0.816p as=0.816p pd=5.48u ps=5.48u
* Mp1: 6 nA for Pin; 19 um2 keeps its current within 1.5 % (0.5 mV at s1).
xmpin vss pd s1 vdda sg13_lv_pmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Pin: senses pd with no current drawn from it; 10 um2 (0.7 mV).
xmnf pn s1 s2 vss sg13_lv_nmos w=2.8u l=4.2u ad=0.952p as=0.952p pd=6.28u ps=6.28u
* Nf: wide, so V_GS(Nf) is a weak-inversion drop like Mfb's; 6 um2.
xmpn pn en_b vdda vdda sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmn2 s2 nbl vss vss sg13_lv_nmos w=1.5u l=30u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* Mn2: 5 nA for Nf, a copy of the load diode Mbd.

* --- inverting amplifier, 15 nA -------------------------------------------
xmpe ps en_b vdda vdda sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Mpe: enable; off in power-down with its gate at vdda (V_GS = 0).
xmpi pim s2 ps vdda sg13_lv_pmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Mpi: weak inversion (V_SG moves n*U_T per e-fold of load current, not V_ov/2,
* R14); 16 um2 (0.55 mV).
xmpi2 vout s2 pim vdda sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Mpi2: self-cascode over Mpi for the pFET side's output resistance.
xmbp nbl vbp vdda vdda sg13_lv_pmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Mbp: half a PU (5 nA) into the local diode; 16 um2 keeps its current within
* 1.6 %.
xmbd nbl nbl vss vss sg13_lv_nmos w=1.5u l=30u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmnl1 nc nbl vss vss sg13_lv_nmos w=1.5u l=30u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmnl2 nc nbl vss vss sg13_lv_nmos w=1.5u l=30u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmnl3 nc nbl vss vss sg13_lv_nmos w=1.5u l=30u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* Mbd, Mnl1-3: 1:3 mirror (15 nA load) of long devices, 20 um2 each and near
* moderate inversion: about 2 % of load-current spread, 0.8 mV at vout.
xmc vout vcas nc vss sg13_lv_nmos w=3u l=4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* Mc: cascode on vcas, holds the sinks' V_DS near 170 mV.

* --- capacitive divider ---------------------------------------------------
xcfb vfb vout cap_cmim w=11u l=11u
* C_fb 183 fF: carries the gate currents on vfb at tau >= 20 ms and V_off <=
* 5 mV (R15, R29); kT/C at release 1.0 mV.
xcinp vfb pd cap_cmim w=20u l=20u
* C_inp 0.6 pF of C_in to pd: a zero that damps the reset-mode loop (R26).
xcing vfb vss cap_cmim w=65u l=65u
* C_ing 5.8 pF: C_in = 6.4 pF, ratio (C_fb + C_in)/C_fb = 36 for A1_eff >= 34.

* --- adaptive element, reset switch, anti-leak device ---------------------
xma vout vfb vout vout sg13_lv_pmos w=1.4u l=1.4u ad=0.476p as=0.476p pd=3.48u ps=3.48u
* Ma: gate-oxide conductance between vout and vfb, about 0.7 pS/um2 at typ;
* 2 um2 sets tau_adapt >= 20 ms at fast_hot with C_fb.
xmsw vfb rst_b vout vout sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* Msw: reset switch. Its gate at vdda when open keeps it off through output
* swings of 0.25 V at fast_hot (L = 2u); its vfb-side gate overlap pushes
* current into vfb (about 17 fA at typ), which Man cancels.
xman vll vfb vout vout sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* Man: the same overlap, gate on vfb over a drain held as far below vfb (at
* vll) as Msw's gate sits above it, so it pulls out what Msw pushes in.
xmus u vbp vdda vdda sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnu u u vout vss sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmpl vll vll u vdda sg13_lv_pmos w=0.15u l=150u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmnl4 vll nbl vlm vss sg13_lv_nmos w=1.5u l=30u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmnl5 vlm nbl vln vss sg13_lv_nmos w=1.5u l=30u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmnl6 vln nbl vlo vss sg13_lv_nmos w=1.5u l=30u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmnl7 vlo nbl vss vss sg13_lv_nmos w=1.5u l=30u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* vll = vout + V_GS(Mnu) - V_SG(Mpl): a weak nFET up and a strong pFET down,
* which track as vdda - vout does (4 nA in, 1.7 nA through Mpl).

* --- power-down -----------------------------------------------------------
xmpk1 vout en_b pk1 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmpk2 pk1 en_b pk2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmpk3 pk2 en_b pk3 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmpk4 pk3 en_b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* Mpk: parks vout at vss; 0.075 um2 of gate at vdda in power-down.
xmcl vout en_b pd vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* Mcl: clamps pd to the parked vout with light on; active, V_GS = -0.6 V or
* less and V_DS = V_GS(Mfb).

* --- estimated wire loads (schematic block, R31) --------------------------
cwvfb vfb vss 3f
* vfb: 30 um of metal from C_fb to Mfb, Ma, Msw, Man at 0.1 fF/um
cwvout vout vss 5f
* vout: 50 um inside the cell; the route to the array is the bench's load
cwpd pd vss 3f
cwy y vss 2f
cws1 s1 vss 2f
cws2 s2 vss 3f
cwnb nbl vss 3f
cwu u vss 1f
cwvll vll vss 2f
* internal nets: 10-30 um each at 0.1 fF/um
.ends photoreceptor
