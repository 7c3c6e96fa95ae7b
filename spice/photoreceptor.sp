.subckt photoreceptor pd vout rst rst_b en en_b vbp vcas vdda vss
* rst and en are unused inside: rst_b (vdda levels) drives the reset switch,
* en_b the enables. Level: vout = vfb = vdda - V_SG(Mpi) + V_GS(Nf) - V_SG(Pin)
* + V_GS(Mfb), two pFET and two nFET drops in weak inversion, so it tracks vdda
* (vdda - 0.36 to 0.45 V at 1 nA over the three corners; 0.30 V at ff, 1.32 V,
* 0 C and 0.51 V at ss, 1.08 V, 70 C) and no drop moves by more than n*U_T per
* e-fold of a bias current (R14). The drops' densities leave vdda - vout rising
* about 0.9 mV/K, so vout sits lowest at the slow process, the low supply and
* the hot end; the level and the vll generator below are set for that corner.

* --- feedback follower and its drain --------------------------------------
xmfb y vfb pd vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Mfb: 4 um2 for 2 mV of V_T spread (R14); its gate current grows with W at
* the overlaps and with inversion in long devices, so W = L = 2u.
xmys y vbp vdda vdda sg13_lv_pmos w=1.5u l=2u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* Mys: 14 nA into y, above the brightest supported photocurrent (10 nA).
xmpy m pd y y sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Mpy: holds Mfb's drain at pd + V_SG(Mpy), 90-140 mV above vfb at 1 nA, near
* where Mfb's source-side and drain-side gate currents cancel (R15); at 10 nA
* of light still 80 mV above pd (fast_hot). Its drain current (Mys's 14 nA
* less what Mfb takes) runs through Mm to the wake clamp's comparator.

* --- wake clamp (reset mode only) -----------------------------------------
* At wake the amplifier raises vout far above the level at which Mfb carries
* the photocurrent while pd is still low; Mfb then charges pd above its set
* point, and only the photocurrent takes that charge back (0.17 V/ms at
* 100 pA; design review R26). When Mfb takes more than 0.9 of Mys's current
* (Mpy's share below Mcs's), c rises, d falls and Mk pulls vout down: vout
* stays near the level at which Mfb and Mpy share Mys, and pd is not
* overcharged.
xmm m m vss vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmm2 c m vss vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* Mm, Mm2: 1:1 mirror of Mpy's current; long, as a short lv nFET at
* V_GS = 0 conducts nA at fast_hot and would hide the threshold.
xmcs cs vbp vdda vdda sg13_lv_pmos w=0.3u l=4u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* Mcs: a tenth of Mys (threshold 1.4 nA of Mpy's current): at 10 nA of light
* Mpy keeps about 4 nA, so the clamp stays off at the brightest level;
* 1.2 um2 for a few % of threshold spread.
xmrs c rst_b cs vdda sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* Mrs: the comparator's supply only in reset (rst_b low); in normal mode c
* sits at vss, d at vdda and the clamp is off. Below Mcs, so that no node
* floats when it is open.
xccc c vss cap_cmim w=4u l=4u
* C_c 24 fF: slows c, so that the clamp regulates vout instead of slamming
* it to vss and kicking vbp through Mcs.
xmip d c pe vdda sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmin d c vss vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* Mip, Min: inverter c -> d for the pFET clamp; long, so that its through
* current stays small while c crosses in reset. In normal mode Min at
* V_GS = 0 leaks about 1 nA (fast_hot) from vdda while Mip holds d at the rail.
xmie pe en_b vdda vdda sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* Mie: the inverter's supply, cut in power-down so that Min's leak draws
* nothing there; d then falls to vss on Min's leak and Mk meets the parked
* vout.
xmk vss d vout vdda sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* Mk: the clamp, an lv pFET off with its gate at vdda: V_SG = vout - vdda
* (about -0.4 V) holds its leak below a pA, the same in reset and in normal
* mode, so it neither loads vout nor steps it at release (an lv nFET at
* V_GS = 0 conducts nA at fast_hot). Weak and long, so that the slow_cold
* wake does not slam vout and stall the solver.

* --- input level chain: Pin (pFET follower up), Nf (nFET follower down) ----
xmp1 s1 vbp vdda vdda sg13_lv_pmos w=2.4u l=8u ad=0.816p as=0.816p pd=5.48u ps=5.48u
* Mp1: 6 nA for Pin; 19 um2 holds it within 1.5 % (0.5 mV at s1).
xmpin vss pd s1 vdda sg13_lv_pmos w=0.5u l=20u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Pin: senses pd without drawing from it; long for its drop; 10 um2 (0.7 mV);
* not larger, as its gate loads pd.
xmnf pn s1 s2 vss sg13_lv_nmos w=2u l=4.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Nf: its W/L sets the level (vdda - vout); 8.4 um2 (1.3 mV). W/L 0.48: as
* high as vout goes (0.57 V at ss, 1.08 V, 70 C, where the vll generator
* below runs short) while at ff, 1.32 V, 70 C it stays 0.36 V under vdda, the
* amplifier's headroom for A1_eff 34 (0.29 V there gave 32.4).
xmpn pn en_b vdda vdda sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Mpn: Nf's drain cut in power-down, where Mn2 at V_GS = 0 leaks 1 nA at
* fast_hot; apart from Mpe, as a shared enable stalled the slow_cold start.
xmn2 s2 nbl vss vss sg13_lv_nmos w=1.5u l=30u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* Mn2: 6.5 nA for Nf, one unit of the local mirror.

* --- inverting amplifier, 16 nA -------------------------------------------
xmpe ps en_b vdda vdda sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* Mpe: enable, a few mV at 16 nA.
xmpi pim s2 ps vdda sg13_lv_pmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Mpi: weak inversion, so its V_SG moves n*U_T per e-fold of load current
* and not V_ov/2 (R14); 16 um2 (0.55 mV).
xmpi2 vout s2 pim vdda sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Mpi2: self-cascode over Mpi.
xmbp nbl vbp vdda vdda sg13_lv_pmos w=2u l=8u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* Mbp: half a PU (5 nA) into the local diode; 16 um2 holds it within 1.6 %.
xmbd nbl nbl vss vss sg13_lv_nmos w=1.5u l=30u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmnl1 nc nbl vss vss sg13_lv_nmos w=1.5u l=30u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmnl2 nc nbl vss vss sg13_lv_nmos w=1.5u l=30u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmnl3 nc nbl vss vss sg13_lv_nmos w=1.5u l=30u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* Mbd, Mnl1-3: 1:3 mirror from one unit (45 um2, near moderate inversion;
* 16 nA at every corner): about 2.5 % of load-current spread, 0.9 mV at vout.
* Equal units: a 2u/40u diode under 1u/20u copies gave 11 nA at typ and
* 8.5-14 nA over corners.
xmc vout vcas nc vss sg13_lv_nmos w=3u l=4u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* Mc: cascode on vcas (sinks' V_DS near 170 mV); long for the output
* resistance, as A_amp (about 600) sets the loss of A1.

* --- capacitive divider ---------------------------------------------------
xcfb vfb vout cap_cmim w=11u l=11u
* C_fb 183 fF (213 fF with Ma's and Man's gates): holds tau_adapt >= 20 ms
* with the conductance that carries the gate currents on vfb (R15, R29);
* kT/C at release 0.8 mV.
xcinp vfb pd cap_cmim w=20u l=20u
* C_inp 0.6 pF of C_in to pd: a zero that damps the reset-mode loop, and it
* pulls pd down after a start-up overshoot (R26).
xcing vfb vss cap_cmim w=65u l=65u
* C_ing 6.4 pF: ratio (C_fb + C_in)/C_fb = 39 drawn, about 37 with the gates,
* for A1_eff >= 34.

* --- adaptive element, reset switch, anti-leak device ---------------------
xma vout vfb vout vout sg13_lv_pmos w=1.4u l=1.4u ad=0.476p as=0.476p pd=3.48u ps=3.48u
* Ma: gate-oxide conductance vout-vfb, 0.24-6.6 pS over the corners; 2 um2
* puts tau_adapt at 27 ms at fast_hot, and its 0.24 pS at slow_cold still
* holds the residual gate currents on vfb within a few mV.
xmsw vfb rst_b vout vout sg13_lv_pmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* Msw: reset switch. Its gate at vdda when open keeps it off
* through output swings of 0.25 V at fast_hot (L = 2u); its vfb-side gate
* overlap pushes 17 fA (typ) to 95 fA (fast_hot) into vfb, which Man cancels.
* No nFET beside it: off with its gate at vss it pulled 39-236 fA from vfb.
xman vll vfb vout vout sg13_lv_pmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* Man: the same overlap, gate on vfb over a drain held as far below vfb (vll)
* as Msw's gate sits above it, so it pulls out what Msw pushes in (equal to
* 0.2 % when the two voltages match; 3 % per 10 mV apart). Long, so its
* channel draws no more than pA from vout.
xmus u vbp vdda vdda sg13_lv_pmos w=1u l=10u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnu u u vout vss sg13_lv_nmos w=6u l=1u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xmpl vll vll u vdda sg13_lv_pmos w=0.15u l=120u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmnl4 vll nbl vlm vss sg13_lv_nmos w=1.5u l=30u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmnl5 vlm nbl vln vss sg13_lv_nmos w=1.5u l=30u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmnl6 vln nbl vlo vss sg13_lv_nmos w=1.5u l=30u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xmnl7 vlo nbl vss vss sg13_lv_nmos w=1.5u l=30u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* vll = vout + V_GS(Mnu) - V_SG(Mpl): a weak nFET up and a strong pFET down
* track vdda - vout over corners (vfb - vll within 60 mV of vdda - vfb at
* 1 nA); at fixed currents they do not follow the light level. Mus 2.3 nA in,
* 1.3 nA through Mpl to four mirror units in series; Mus long, as its output
* resistance loads vout. The sink stack needs about 4 U_T under vll: below
* that it leaves saturation, Mpl's current then follows vll, and Mnu turns
* the difference into a conductance on vout that takes the amplifier's gain
* (at ss, 1.08 V, 70 C vll must be 13 mV). Mpl's 120u and Nf's level hold
* vll at 51 mV there (A1_eff 25.4, still under 34), and the collapse starts
* where it limits how far vout falls after a flicker release (R28): a
* generator that could not load vout let vrcp leave the array's window (design
* failures, photoreceptor, single-sector peak at ss, 1.08 V, 70 C).

* --- power-down -----------------------------------------------------------
xmpk1 vout en_b pk1 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmpk2 pk1 en_b pk2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmpk3 pk2 en_b pk3 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmpk4 pk3 en_b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* Mpk1-4: park vout at vss; 0.08 um2 of gate at vdda in power-down, and the
* stack's leakage at V_GS = 0 no longer loads vout at fast_hot (one 0.15u/0.5u
* halved A_amp there).
xmcl vout en_b pd vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* Mcl: clamps pd to the parked vout with light on; active, V_GS <= -0.6 V and
* V_DS = V_GS(Mfb), so it draws no pA from pd.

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
cwc c vss 1f
cwd d vss 1f
* internal nets: 10-30 um each at 0.1 fF/um
cwpk1 pk1 vss 0.2f
cwpk2 pk2 vss 0.2f
cwpk3 pk3 vss 0.2f
* between the park devices: contacted diffusion and its strap, 2 um of metal.
* The en_b fall leaves the devices' channel charge there (0.17-0.24 V below
* vss at ss_cold_hiv); on their junctions alone these nodes would move in
* picoseconds as vout rises and stall the wake transient.
.ends photoreceptor
