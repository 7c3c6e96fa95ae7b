.subckt readout iro vout vref rst_b en_b vcas vbn vdda vss
* Log transimpedance readout on iro with its DC replica vref (architecture, Blocks
* table). rst_b = 0: reset (vout = vfb2); en_b = 1: power-down; vbn is the tails'
* line, so the replica's sink I_T follows I_sum (R16). vfb2 floats: each device on
* it is sized for its leakage (R15; architecture, Revision 2, Leakage).
* --- follower: four fingers at 3.75 nA each (I_in = I_T = 15 nA); drains on vt
xmf0 vt vfb2 iro vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmf1 vt vfb2 iro vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmf2 vt vfb2 iro vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmf3 vt vfb2 iro vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* separate instances, matched by the replica's five: 4 um2 of gate (1.95 mV sigma
* of V_T) for a few fA of gate current
* --- amplifier: pFET input on iro, self-cascoded, into cascoded NU loads
xmpe ps en_b vdda vdda sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* enable: opens the amplifier's supply in power-down
xmpi0 vout iro ps vdda sg13_lv_pmos w=0.15u l=36u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmpi1 vout iro ps vdda sg13_lv_pmos w=0.15u l=36u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmpi2 vout iro ps vdda sg13_lv_pmos w=0.15u l=36u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmpi3 vout iro ps vdda sg13_lv_pmos w=0.15u l=36u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmpi4 vout iro ps vdda sg13_lv_pmos w=0.15u l=36u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xmpi5 vout iro ps vdda sg13_lv_pmos w=0.15u l=36u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* input: strongly inverted at 27 nA a finger, so its V_SG (0.6-0.75 V) follows the
* follower's V_GS over the corners and vout sits about vdda - 0.52 V everywhere;
* short fingers at high current keep the gate capacitance on iro small
xmnl0 nc0 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc0 vout vcas nc0 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnl1 nc1 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc1 vout vcas nc1 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnl2 nc2 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc2 vout vcas nc2 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnl3 nc3 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc3 vout vcas nc3 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnl4 nc4 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc4 vout vcas nc4 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnl5 nc5 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc5 vout vcas nc5 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnl6 nc6 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc6 vout vcas nc6 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnl7 nc7 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc7 vout vcas nc7 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnl8 nc8 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc8 vout vcas nc8 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnl9 nc9 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc9 vout vcas nc9 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnl10 nc10 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc10 vout vcas nc10 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnl11 nc11 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc11 vout vcas nc11 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnl12 nc12 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc12 vout vcas nc12 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnl13 nc13 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc13 vout vcas nc13 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnl14 nc14 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc14 vout vcas nc14 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnl15 nc15 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmc15 vout vcas nc15 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* loads: 16 NU under NU cascodes (10 nA each): the amplifier current sets the
* reset-mode settling after a code step (C_in2 and the 1 pF load on vout) within
* a SAR bit
* --- divider
xcfb vfb2 vout cap_cmim w=14.1u l=14.1u
* C_fb2, 0.3 pF (top plate on vfb2): V_off/tau_adapt = I_leak/C_fb2, so with tau >=
* 20 ms and V_off <= 2 mV the leakage budget is 30 fA; release step q/C_fb2 and
* kT/C (1 mV) shrink with it
xcin0 vfb2 vss cap_cmim w=35.5u l=35.5u
xcin1 vfb2 vss cap_cmim w=35.5u l=35.5u
xcin2 vfb2 vss cap_cmim w=35.5u l=35.5u
* C_in2 in three squares: ratio 19, for A2_eff >= 15 with the amplifier's finite gain
xma vout vfb2 vout vout sg13_lv_pmos w=2.1u l=2.1u ad=0.714p as=0.714p pd=4.88u ps=4.88u
* adaptive element: a pFET's gate-oxide conductance, gate on vfb2, channel and well
* on vout; sized for tau_adapt >= 20 ms at fast_hot, where it conducts most
xsw vfb2 sg vout vss sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
* reset switch: one nFET, its gate at vdda in reset (vout is low enough for it to
* conduct at slow_cold) and at soff, about 0.15-0.45 V below vfb2, when open: lower
* leaves its gate-overlap current large, higher lets its channel conduct at fast_hot.
* A pFET on vfb2 leaks tens of fA through its overlap at fast_hot at any off level
xdrp sg rst_b vdda vdda sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdrn sg rst_b soff vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* switch driver: minimum inverter between vdda and soff
xsf vdda vref soff vss sg13_lv_nmos w=0.15u l=30u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xsfi soff vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* soff: a follower from vref (vfb2's DC level) on a small sink, long so that its V_GS
* stays above 0.1 V at fast_hot
xpk vout en_b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* park: vout to vss in power-down; minimum size, 67 pA of gate current at fast_hot
* --- DC replica at 5/4 of the main's currents: vref = rin + V_GS(Mfb_r) at I_r
xrf0 vt vref rin vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrf1 vt vref rin vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrf2 vt vref rin vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrf3 vt vref rin vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrf4 vt vref rin vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* five fingers equal to Mfb2's, drains on vt too
xrpe rps en_b vdda vdda sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrpi0 vt rin rps vdda sg13_lv_pmos w=0.15u l=36u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xrpi1 vt rin rps vdda sg13_lv_pmos w=0.15u l=36u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* replica amplifier: two input fingers at the main's 27 nA a finger. It drives vt,
* the followers' drain node, and supplies I_r + I_d + I_in (54 nA at I_in = I_T),
* so its input's V_SG also follows I_in: vout - vref moves by about 75 mV per
* e-fold of I_in in reset (twice the log step), halving the effect of any offset
xdd0 vt vt vref vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdd1 vt vt vref vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdd2 vt vt vref vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdd3 vt vt vref vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdd4 vt vt vref vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdd5 vt vt vref vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdd6 vt vt vref vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdd7 vt vt vref vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdd8 vt vt vref vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdd9 vt vt vref vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* vt = vref + V_GS(Dd): 10 diode fingers at 2 nA each put the followers' drains
* about their own V_GS above their gates, where their gate-channel and drain-overlap
* currents nearly cancel; the finger count sets the balance at the three corners
xdsc0 vref vcas ds0 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xds0 ds0 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdsc1 vref vcas ds1 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xds1 ds1 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* I_d: two cascoded NU (20 nA) through the Dd diodes into vref
xrsc0 rin vcas rs0 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrs0 rs0 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrsc1 rin vcas rs1 vss sg13_lv_nmos w=0.88u l=2u ad=0.299p as=0.299p pd=2.44u ps=2.44u
xrs1 rs1 vbn vss vss sg13_lv_nmos w=0.88u l=2u ad=0.299p as=0.299p pd=2.44u ps=2.44u
* I_r: a tail's stack and a 0.88-wide one (NU under NU cascode) on the tails' own line,
* 18.8 nA = 5/4 I_T, I_T = 15 nA: the array's I_sum at rest (alpha about 4.3)
xcref vref vss cap_cmim w=20u l=20u
* vref decoupling, 0.6 pF (>= 0.5 pF): the comparator's kick
xrpk vref en_b vss vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* park: vref to vss in power-down
* --- wire loads (schematic estimate, 0.1 fF/um of minimum metal over a 70 x 120 um
* block): vout and vref leave the block to the comparator (100 um each); vfb2 and
* iro are short local nets (40 um); vt runs between the main and the replica (80 um)
cw1 vout vss 10f
cw2 vref vss 10f
cw3 vfb2 vss 4f
cw4 iro vss 4f
cw5 vt vss 8f
cw6 rin vss 3f
.ends readout
