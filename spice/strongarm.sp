.subckt strongarm inp inn clk rst_ro rst_pr_b vbn outp outn vdda vss
* Comparator: a static nFET preamplifier into a pFET StrongARM latch. clk = 1
* evaluates and holds the decision, clk = 0 precharges; outp = 1 when inp > inn,
* valid while clk stays 1 (cal_fsm samples it at the edge that ends the cycle).
* inp = vout and inn = vref sit near vdda - 0.4 V behind megohm sources: the
* preamplifier keeps the latch's kickback off them (a StrongARM on them directly
* moved its trip point by 6 mV with their unequal loads) and draws 20 nA only
* while rst_ro = 1 and rst_pr = 0 (SETTLE, SAR, HOLD); otherwise nothing but
* leakage. Wire loads: 1 fF on each inner node (about 10 um of Metal1-2 at
* 0.1 fF/um), the same on both sides.

* --- preamplifier, 20 nA
xpt1 pt1 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt2 pt1 vbn vss vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* two NUs of the bias line: 20 nA
xpe1 pe2 rst_ro pt1 vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpe2 pe rst_pr_b pe2 vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* enable: both on only while rst_ro = 1 and rst_pr = 0 (rst_pr_b high)
xpa pa inp pe vss sg13_lv_nmos w=12u l=4u ng=2 ad=2.28p as=4.08p pd=13.14u ps=16.28u
xpb pb inn pe vss sg13_lv_nmos w=12u l=4u ng=2 ad=2.28p as=4.08p pd=13.14u ps=16.28u
* input pair, weak inversion at 10 nA a side: 48 um2 each for 0.56 mV of sigma;
* V_GS about 0.3 V and the drains above the gates: almost no gate current
xda pa pa vdda vdda sg13_lv_pmos w=6u l=8u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xdb pb pb vdda vdda sg13_lv_pmos w=6u l=8u ad=2.04p as=2.04p pd=12.68u ps=12.68u
xxa pa pb vdda vdda sg13_lv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xxb pb pa vdda vdda sg13_lv_pmos w=4u l=8u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* loads: pFET diodes with a cross-coupled pair of two thirds their strength, a
* gain of about three; 48 and 32 um2 keep their share of the offset near 0.4
* mV; outputs at about vdda - 0.3 V, where the latch's pFET
* pair below runs in weak inversion

* --- latch tail
xt tail clkb vdda vdda sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* evaluation switch; the current is what the pair's weak-inversion V_SG passes
xcp clkb clk vdda vdda sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xcn1 clkb clk cm1 vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcn2 cm1 clk cm2 vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xcn3 cm2 clk vss vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* clock inverter; its nFET side a stack of three 0.15/2, off with vdda across
* it through every power-down (a lone lv nFET leaks about 3 nA there at
* fast_hot whatever its length; the stack's inner nodes rise and cut it)

* --- latch input pair, on the preamplifier's outputs
xi1 dp pa tail vdda sg13_lv_pmos w=24u l=1u ng=4 ad=4.56p as=6.36p pd=26.28u ps=27.04u
xi2 dn pb tail vdda sg13_lv_pmos w=24u l=1u ng=4 ad=4.56p as=6.36p pd=26.28u ps=27.04u
* at the loads' V_SG the pair runs in weak inversion at about 30 times their
* density: a high integration gain ahead of the latch, and a current that
* follows the preamplifier's over the corners; 24 um2 each

* --- cross-coupled latch
xlp1 xp xn dp vdda sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xlp2 xn xp dn vdda sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* pass the pair's current into xp/xn once dp/dn pass |V_Tp|; matched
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

* --- outputs: one inverter a side; xp wins when inp > inn (the preamplifier
* pulls pa lower, so side p of the latch pair conducts more): outp = not xn
xop outp xn vdda vdda sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xon1 outp xn om1 vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xon2 om1 xn om2 vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xon3 om2 xn vss vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnp outn xp vdda vdda sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xnn1 outn xp nm1 vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnn2 nm1 xp nm2 vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xnn3 nm2 xp vss vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* equal, small loads on xp and xn; each nFET side a stack of three 0.15/2, as
* the clock inverter's;
* precharged, both outputs read 1

* --- wire loads (estimates, see the header)
cwpa pa vss 1f
cwpb pb vss 1f
cwt tail vss 1f
cwdp dp vss 1f
cwdn dn vss 1f
cwxp xp vss 1f
cwxn xn vss 1f
.ends strongarm
