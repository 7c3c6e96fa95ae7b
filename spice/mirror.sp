.subckt mirror isum iro en_b vdda vss
* I_sum from isum, copied 1:1 by a pFET pair and 1:1 by a cascoded nFET pair that
* sinks it from iro (architecture, Blocks table); gain error budget 3 % (R16). At
* fast_hot an lv nFET diode sits in triode at these currents, so both nFETs sit
* under equal cascodes at one V_DS, and a follower from the reference side's drain
* drives their common gate, as in the bias block's references.
xs1 sp1 en_b vdda vdda sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* diode-side switch: opens the isum branch in power-down (the antibump outer legs'
* off current then has no supply); long and narrow for its off leakage at fast_hot,
* still under 1 mV of drop at 24 nA
xs2 sp2 en_b vdda vdda sg13_lv_pmos w=0.5u l=1u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* copy-side switch, equal to xs1 so both sources see the same drop
xp1a isum isum sp1 vdda sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.7u ps=40.7u
xp1b isum isum sp1 vdda sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.7u ps=40.7u
* pFET diode at isum, two 20 um fingers (a single finger over 20 um shows a higher
* |V_T| in the kit): W/L 20 keeps V_SG low, so isum stays >= 0.3 V above the
* antibump tails at slow_cold; 80 um2 for about 1 % of current mismatch
xp2a pcx isum sp2 vdda sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.7u ps=40.7u
xp2b pcx isum sp2 vdda sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.7u ps=40.7u
* pFET copy, equal to the diode
xpca ny vpc pcx vdda sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.7u ps=40.7u
xpcb ny vpc pcx vdda sg13_lv_pmos w=20u l=2u ad=6.8p as=6.8p pd=40.7u ps=40.7u
* pFET cascode: holds the copy's drain near isum, so the copy sees its diode's own
* V_SD (at fast_hot the diode's V_SG is 0.1 V, 3.4 U_T, not quite saturated)
xpd1 pb1 pb1 sp2 vdda sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.7u ps=20.7u
xpd2 vpc vpc pb1 vdda sg13_lv_pmos w=10u l=2u ad=3.4p as=3.4p pd=20.7u ps=20.7u
* cascode bias: two pFET diodes at the pair's current density (a quarter width at a
* quarter current), so the cascode's source sits at the diode's own V_SG
xc3 vpc vcb x3 vss sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xn3 x3 nd vss vss sg13_lv_nmos w=0.5u l=16u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* their sink: a quarter copy of xn1 under a quarter cascode, so it is I_sum/4 at
* every corner whatever its drain voltage
* start-up: from power-down, xn3 and the copy held a zero state at slow_cold (copy
* off while vpc is high, vpc high while nd is low). xsu pulls vpc down while st is
* high; st is an I_sum/16 copy (xp4) against xstn, a copy of xn1 that sinks up to
* I_sum/4 once nd is up, so st falls to a few U_T and xsu is off while running
xp4 st isum sp1 vdda sg13_lv_pmos w=2.5u l=2u ad=0.85p as=0.85p pd=5.7u ps=5.7u
xstn st nd vss vss sg13_lv_nmos w=0.5u l=16u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xsu vpc st cbx vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* its source on cbx, the cascode-bias stack's top (0.15 V or more, sunk from the
* input side, so it conducts at start-up): running, V_GS is about -0.15 V. With
* its source at vss (V_GS = 0) it leaked nA at fast_hot and moved the gain by 2 %
xp3 nb isum sp2 vdda sg13_lv_pmos w=5u l=2u ad=1.7p as=1.7p pd=10.7u ps=10.7u
* quarter copy for the cascode bias
xc1 ny vcb x1 vss sg13_lv_nmos w=16u l=8u ad=5.44p as=5.44p pd=32.7u ps=32.7u
* diode-side cascode: long, so its drain-voltage dependence (DIBL) leaves the two
* cascodes' sources within a few mV though their drains differ by up to 0.5 V
xn1 x1 nd vss vss sg13_lv_nmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* reference device: its low W/L keeps it above 4 U_T at fast_hot and under 0.4 V at
* slow_cold; 32 um2 for about 2 % of current mismatch
xc2 iro vcb x2 vss sg13_lv_nmos w=16u l=8u ad=5.44p as=5.44p pd=32.7u ps=32.7u
* output cascode, equal to xc1
xn2 x2 nd vss vss sg13_lv_nmos w=2u l=16u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* output device, equal to xn1
xf fd ny nd vss sg13_lv_nmos w=0.15u l=100u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* follower: its V_GS keeps ny above the cascode source at every corner
xfs fd en_b vdda vdda sg13_lv_pmos w=0.3u l=1u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* follower supply switch
xld nd nd vss vss sg13_lv_nmos w=0.5u l=16u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* load diode, a quarter of xn1 (4 nA): pulls nd down in power-down
xcny ny vss cap_cmim w=18u l=18u
* 0.5 pF: the dominant pole of the follower loop
* cascode bias: the quarter copy into a replica of the cascodes over a triode stack
* (as the bias block's vcasn): the cascodes' sources sit at U_T*ln(1+k), 0.15-0.17 V
xcb vcb vcb cbx vss sg13_lv_nmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* replica of the cascodes at their current density (a quarter of their width at a
* quarter of the current)
xcs1 cbx vcb cbs1 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs2 cbs1 vcb cbs2 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs3 cbs2 vcb cbs3 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs4 cbs3 vcb cbs4 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs5 cbs4 vcb cbs5 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs6 cbs5 vcb cbs6 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs7 cbs6 vcb cbs7 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs8 cbs7 vcb cbs8 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs9 cbs8 vcb cbs9 vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcs10 cbs9 vcb vss vss sg13_lv_nmos w=0.15u l=10u ad=0.051p as=0.051p pd=0.98u ps=0.98u
vnb nb vcb 0
* wire loads (schematic estimate, 0.1 fF/um of minimum metal): isum is the spine
* from the array, about 100 um; iro about 50 um to the readout and DAC
cw1 isum vss 10f
cw2 iro vss 5f
cw3 ny vss 3f
.ends mirror
