* mirror: antibump current sum into the readout input (specring)
*
* isum (sunk by the eight antibumps' outer legs, 16 nA nominal, up to about
* 25 nA) enters a pFET diode (xp1), is copied 1:1 by xp2 into an nFET diode
* (xn1) and copied 1:1 again by xn2, which sinks I_sum from iro, the readout's
* input node (source paper, Discussion: a mirror between the antibump sum and
* the readout keeps the readout input near ground). Gain errors are trimmed
* out by the DAC; sizes keep them to a few percent.
*
* Sizes:
*  - xp1/xp2: W/L 20 (40 u x 2 u in two 20 u fingers; a single finger over
*    20 u shows a higher |V_T| in the kit). The wide diode keeps isum high:
*    V_SG at 16 nA is 0.28 V at slow_cold, so isum sits >= 0.3 V above the
*    antibump tails (architecture, mirror row). 80 um^2: sigma(dVt) 0.25 mV,
*    about 1 % in current.
*  - xn1/xn2: W/L 1/16 (1.5 u x 24 u). The lv nFET is near threshold at
*    fast_hot; the low W/L lifts the nFET diode's V_GS (= its V_DS) above
*    4 U_T there, so the diode and the output see the same saturation.
*    36 um^2: sigma(dVt) 0.65 mV, about 2 % in current. xn2 is saturated
*    from V(iro) = 0.15 V up (typ, 16 nA in: 16.0, 16.7, 17.9 nA out at
*    0.15, 0.25, 0.45 V). Above the knee the kit's lv nFET keeps an output
*    conductance of about 3.5 %/100 mV even at L = 24 u, so the gain is
*    1.10-1.19 at V(iro) = 0.45 V over the corners; the DAC trims it.
*  - Power-down (en_b = 1): xs1 and xs2, pFETs in the sources of xp1 and
*    xp2, open both branches, and xn1 holds nd at vss, so xn1 and xn2 are off.
*    xs1 also cuts the antibump outer legs' supply: with its gate at vss (the
*    first cut) their off-current flowed through xp1, 4 nA at fast_hot (the
*    antibump tail stacks at V_GS = 0). isum then sinks to the antibump tails
*    (a few mV); xp1 and xp2 have no source supply, so nothing conducts.
*    In active mode xs1 and xs2 are both on (gate at vss), with equal drops
*    (0.2 mV at 16 nA).
*
* ports: isum (pFET diode, from the antibump outer legs), iro (readout input,
*        sunk), en_b (1 = power-down, on vdda), vdda, vss
.subckt mirror isum iro en_b vdda vss
xs1 sp1  en_b vdda vdda sg13_lv_pmos w=1u l=0.5u
* ^ diode-side switch: opens xp1's branch in power-down; matches xs2's on-drop
xs2 sp2  en_b vdda vdda sg13_lv_pmos w=1u l=0.5u
* ^ enable switch: opens the copy branch when en_b = 1
xp1 isum isum sp1 vdda sg13_lv_pmos w=40u l=2u ng=2
* ^ pFET diode at isum: W/L 20 for a low V_SG (isum headroom), 80 um^2
xp2 nd   isum sp2 vdda sg13_lv_pmos w=40u l=2u ng=2
* ^ pFET copy into nd: identical to xp1
xn1 nd   nd   vss vss  sg13_lv_nmos w=1.5u l=24u
* ^ nFET diode: W/L 1/16 keeps V_GS > 4 U_T at fast_hot, 36 um^2
xn2 iro  nd   vss vss  sg13_lv_nmos w=1.5u l=24u
* ^ nFET output sinking I_sum from iro: identical to xn1
.ends mirror
