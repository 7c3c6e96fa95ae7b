.subckt bias ibias en en_b vbn_fa vbn_ab vcasn vbp_pr vbn_dac vbp_dac vdda vss
* Every bias line from the host's 20 nA on ibias. vbn_ab is made from ibias itself;
* the antibump tails, the readout's I_T and (through vbp_dac) the DAC's I_LSB hang
* on it or on its copies (design review R16). NU, PU: the unit nFET and pFET, 10 nA.

* --- enable: en_b (port, on vdda) and en_a (en on vdda levels, internal)
xi1p en_b en vdda vdda sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* only has to beat the nFET stack below
xi1n en_b en i1m vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xi1n2 i1m en vss vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* a long stack: its off-leakage in power-down (en_b = vdda) stays in the pA
xi2p en_a en_b vdda vdda sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi2n en_a en_b i2m vss sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xi2n2 i2m en_b vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* gates at full bias in power-down: 0.09 um2 in all, so about 0.3 nA at fast_hot
xcenb en_b vss cap_cmim w=26u l=26u
* 1 pF on en_b: the line reaches every block's enables and its pull-down is weak (for
* its off-leakage in power-down); the cap absorbs the kicks of the gates on it

* --- vbn_ab: ibias into two NU under two NU cascodes on vcasn; a weak follower
* from ibias sets the gate line, so each NU carries 10 nA at the tails' own V_DS
* (about 190 mV, every corner), where an NU diode sits under 4 U_T at fast_hot
xgc1 ibias vcasn gx1 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgr1 gx1 vbn_ab vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgc2 ibias vcasn gx2 vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgr2 gx2 vbn_ab vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* reference pair: NU cascode over NU, the antibump tail's own stack, twice
xgf gfd ibias vbn_ab vss sg13_lv_nmos w=0.15u l=100u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* follower, long and narrow: its V_GS lifts ibias far enough above the reference's
* cascode source for the tails to match the reference within 2.5 % at fast_hot,
* while ibias stays under vdda - 0.4 V at slow_cold
xgfs gfd en_b vdda vdda sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* follower supply switch: opens in power-down
xgl vbn_ab vbn_ab vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* NU load diode: gives the line a low impedance and pulls it to vss in power-down
xgcc ibias vss cap_cmim w=18u l=18u
* 0.49 pF on ibias: the loop's dominant pole, far below the line's own; it also
* holds ibias against kicks through the reference cascodes' overlaps
xgpd ibias en_b gpm vss sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xgpd2 gpm en_b vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* power-down path for the host's 20 nA (ibias is kept in power-down): a stack, so
* that in active mode it takes pA of ibias at fast_hot, not nA; 0.3 nA of en_b gate
* current at fast_hot

* --- vcasn feed: an NU stack on vbn_ab, not cascoded by vcasn (so the start-up
* cannot lock with vcasn at 0), into a PU diode
xcfe cfd en_b cfe vdda sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* opens the stack from cfd in power-down: an nFET stack with vdda across it at
* V_GS = 0 leaks 1.7 nA at fast_hot, an off pFET in series 0.06 nA
xcf1 cfe vbn_ab cfm vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcf0 cfm vbn_ab vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* two NU in series (5 nA), for the same leakage
xcf2 cfd cfd vdda vdda sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xcfu cfd en_a vdda vdda sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* pull-up: cfd to vdda in power-down
xcs1 vcasn cfd vdda vdda sg13_lv_pmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* twice the feed (its V_DS is high, about 11 nA): vcasn sits U_T*ln(1.1), 2 mV,
* above its value at 10 nA
* vcasn: an NU replica diode over a triode stack whose gates are on vcasn; an NU
* cascode on vcasn over an NU sink then holds the sink at V_x = U_T*ln(1+k):
* about 190 mV at every corner, tracking the 4 U_T + 50 mV headroom
xct vcasn vcasn cx vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xck1 cx vcasn ck1 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xck2 ck1 vcasn ck2 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xck3 ck2 vcasn ck3 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xck4 ck3 vcasn ck4 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xck5 ck4 vcasn ck5 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xck6 ck5 vcasn ck6 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xck7 ck6 vcasn vss vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* the stack's length sets k, so V_x clears 4 U_T + 50 mV at fast_hot with margin

* --- pFET lines: each its own PU diode fed by its own cascoded NU copy on vbn_ab
* (exactly a tail's 10 nA), so a kick on one line reaches no other
xpr1 vbp_pr vbp_pr vdda vdda sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpre vbp_pr en_b pre vdda sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpr2 pre vcasn prc vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpr3 prc vbn_ab vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpr4 vbp_pr en_a vdda vdda sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* vbp_pr: the photoreceptors' line; the pFET switch opens the copy in power-down
* (as for cfd), the small pFET pulls the line to vdda
xhd vbp_dac vbp_dac vdda vdda sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhe vbp_dac en_b hce vdda sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhc hce vcasn hcx vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhm hcx vbn_ab vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xhu vbp_dac en_a vdda vdda sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* vbp_dac: the hub (I_LSB's line, the DAC's offset source, vbn_fa and vbn_dac)

* --- vbn_fa: the followers' tails, a second reference of the vbn_ab kind fed by
* a PU copy of the hub (10 nA)
xfs1 fny vbp_dac vdda vdda sg13_lv_pmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfc fny vcasn fnx vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfr fnx vbn_fa vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xff ffd fny vbn_fa vss sg13_lv_nmos w=0.15u l=100u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xffs ffd en_b vdda vdda sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xfl vbn_fa vbn_fa vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfcc fny vss cap_cmim w=8u l=8u
* 0.1 pF: dominant pole of this reference's loop
xfpd fny en_b fpm vss sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xfpd2 fpm en_b vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* holds fny at vss in power-down, so the follower cannot lift the line

* --- vbn_dac: the trim DAC's unit-cell line, made like vbn_ab: 1.35 PU from the
* hub (13.5 nA) into eight DAC unit cells under one cascode on vcasn, a follower
* from the feed node onto the line. The DAC's cells sit under cascodes of the same
* density, so each carries 1.69 nA = 16 I_LSB; the DAC's offset source is the same
* 1.35 PU copy of the hub, so it equals bit 7. I_LSB = 105 pA = 1.8*I_T/256 at
* I_T = 15 nA: the trim reaches +-0.8 I_T at every corner (R25)
xdp dny vbp_dac vdda vdda sg13_lv_pmos w=1.35u l=2u ad=0.459p as=0.459p pd=3.38u ps=3.38u
xdc dny vcasn dnx vss sg13_lv_nmos w=1.35u l=2u ad=0.459p as=0.459p pd=3.38u ps=3.38u
* cascode: the density of the DAC's bit cascodes
xd1a dnx vbn_dac d1 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd1b d1 vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd2a dnx vbn_dac d2 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd2b d2 vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd3a dnx vbn_dac d3 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd3b d3 vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd4a dnx vbn_dac d4 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd4b d4 vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd5a dnx vbn_dac d5 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd5b d5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd6a dnx vbn_dac d6 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd6b d6 vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd7a dnx vbn_dac d7 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd7b d7 vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd8a dnx vbn_dac d8 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xd8b d8 vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* eight cells, separate instances (no m=), so their mismatch averages as in the DAC
xdf dfd dny vbn_dac vss sg13_lv_nmos w=0.15u l=100u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdfs dfd en_b vdda vdda sg13_lv_pmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* follower as for vbn_ab, with its supply switch
xdla vbn_dac vbn_dac dl vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdlb dl vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* load: one cell as a diode; pulls the line down in power-down
xdcc dny vss cap_cmim w=14u l=14u
* 0.29 pF: dominant pole of this reference's loop
xdpd dny en_b dpm vss sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xdpd2 dpm en_b vss vss sg13_lv_nmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* --- wire loads (schematic estimate: 0.1 fF/um of minimum metal, routes as placed
* in a 60 x 60 um block; every line leaves the block, so its run to the blocks it
* feeds is counted at the receiving block's edge, 100 um)
cw1 vbn_ab vss 15f
cw2 vbn_fa vss 15f
cw3 vcasn vss 20f
cw4 vbp_pr vss 15f
cw5 vbp_dac vss 10f
cw6 vbn_dac vss 10f
cw7 en_b vss 25f
cw8 ibias vss 5f
.ends bias
