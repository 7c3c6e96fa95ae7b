.subckt strongarm inp inn clk outp outn vdda vss
* StrongARM latch, pFET input: clk = 1 evaluates and holds the decision, clk =
* 0 precharges; outp = 1 when inp > inn, valid while clk stays 1. inp =
* vout, inn = vref, both near vdda - 0.4 V: the pFET pair runs at V_SG of
* about 0.4 V, in weak inversion, and after the decision neither pair device
* conducts or sees more than that across its oxide. Wire loads: 1 fF on each
* inner node (about 10 um of Metal1-2 at 0.1 fF/um), the same on both sides.

* --- clock inverter
xcp clkb clk vdda vdda sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcn clkb clk cm vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcn2 cm clk vss vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* drives only the tail and the precharge gates; the nFET side is a stack of
* two 0.15/2: off through every power-down with vdda across it, where a single
* 0.15/0.5 leaks about 3 nA at fast_hot

* --- tail
xt tail clkb vdda vdda sg13_lv_pmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* about 1 uA: weak enough that the pair stays in weak inversion (highest gm/I,
* so the latch's mismatch reaches the input divided by the integration gain);
* a pFET at V_SG = 0 leaks tens of pA in precharge

* --- input pair
xi1 dp inp tail vdda sg13_lv_pmos w=24u l=1u ng=4 ad=4.56p as=6.36p pd=26.28u ps=27.04u
xi2 dn inn tail vdda sg13_lv_pmos w=24u l=1u ng=4 ad=4.56p as=6.36p pd=26.28u ps=27.04u
* 24 um2 each, separate instances: sigma(dVt) 0.45 mV for the pair, the
* largest term of the offset; four 6 um fingers

* --- cross-coupled latch
xlp1 xp xn dp vdda sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlp2 xn xp dn vdda sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* pass the pair's current into xp/xn once dp/dn pass |V_Tp|; matched, their
* offset divided by the integration gain
xln1 xp xn vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xln2 xn xp vss vss sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* regenerate and hold the loser at vss; L = 1 um for the leakage with vdda
* across the off one

* --- precharge (clk = 0): xp, xn, dp, dn to vss, so no node remembers the last
* decision
xr1 xp clkb vss vss sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xr2 xn clkb vss vss sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xr3 dp clkb vss vss sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xr4 dn clkb vss vss sg13_lv_nmos w=0.15u l=0.15u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* least gate area: on with vdda across their oxide through every power-down
* (clk_cmp = 0); a few fF discharged within tens of ns

* --- outputs: one inverter a side, read straight from the latch while clk is
* still 1 (cal_fsm samples cmp at the edge that ends the evaluation cycle,
* before clk_cmp falls), so no SR latch is needed; in precharge both read 1
xop outp xp vdda vdda sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xon1 outp xp om1 vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xon2 om1 xp vss vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnp outn xn vdda vdda sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnn1 outn xn nm1 vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnn2 nm1 xn vss vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* equal, small loads on xp and xn; the nFET side a stack of two 0.15/2, as
* the clock inverter's: off with vdda across it through every power-down
* (about 1.3 nA at fast_hot, where one 0.15/0.5 leaks 3 nA)

* --- wire loads (estimates, see the header)
cwt tail vss 1f
cwdp dp vss 1f
cwdn dn vss 1f
cwxp xp vss 1f
cwxn xn vss 1f
.ends strongarm
