* antibump: nFET bump-antibump cell (specring, x8 in fa_ab_array)
*
* Delbrueck's bump circuit ("Bump" circuits for computing similarity and
* dissimilarity of analog voltages, 1991): a differential pair (v1 side, v2
* side) and a middle correlator leg (v1 and v2 devices in series)
* share one cascoded tail. The outer legs both go to isum, the middle leg to
* vmid (vdda in the array). In weak inversion the series leg carries
* I_mid = S*I1*I2/(I1+I2), so
*   I_outer = I_b / (1 + alpha*sech^2(kappa*dV/(2*U_T))),  alpha = S/4,
* with dV = v1 - v2 (design review, R1: the source paper's eq. 1.3 drops the
* 1/2). Design alpha = 4: at dV = 0 the outer legs carry I_b/5 = 2 nA, the
* middle leg 8 nA.
*
* Unit device U = 0.5 u x 5 u (W/L 1/10). The kit's lv nFET current per
* square moves with W and L (narrow-width and short-channel effects), so the
* outer devices are built of U and the middle ones of 5 u long fingers:
* unequal geometries (1 u x 10 u against 3.2 u x 2 u) gave an alpha that
* drifted from 2.6 to 3.3 over the corners.
*   outer device  = 3 U in series (W/L 1/30, 7.5 um^2)
*   middle leg    = two series stacks in parallel, crossed (v1 under v2 and
*                   v2 under v1), each device 3 fingers of 0.4 u x 5 u
*                   (W/L 0.24): together a v1 device and a v2 device of W/L
*                   0.48 each, S = 14.4 drawn. The crossing makes the leg
*                   symmetric in v1 and v2: a plain stack put the bump centre
*                   5 mV off, because only its top device (drain near vdda)
*                   gains current by DIBL.
* The fitted alpha is 3.9-4.6 over the corners (DIBL of the top middle
* devices adds to S). Why three outer units: the lv nFET's output conductance
* is large at every length (about 5 %/100 mV in weak inversion), and a
* common-mode step changes both legs' V_DS. Four outer units in series left
* I_sum +0.4 % per 100 mV, two units -0.4 to -0.9 %; three balance the outer
* legs' drain sensitivity against the middle leg's.
* Offset: the bump centre moves by half the outer pair's dVt plus half the
* middle pair's: sigma = 0.5*3.9 mV.um*sqrt(1/7.5 + 1/12) um^-1 = 0.9 mV.
* Gate load on v2 (vavg): 19.5 um^2 a cell, about 33 fF in weak inversion
* (tau_vavg, design review R3).
* Headroom: the low W/L raises V_GS, keeping the tail low so that isum stays
* >= 0.3 V above it at slow_cold (cm 0.75 V).
* Tail: NU sink on vbn (10 nA) under an NU-type cascode on vcas, so the tail
* current does not follow the input common mode (R3: a 100 mV step moves
* I_sum by <= 0.3 %).
*
* ports: v1 (photoreceptor output vrcp_k), v2 (vavg), isum (outer drains, to
*        the mirror's pFET diode), vmid (middle drain, vdda in the array),
*        vbn (NU line), vcas (cascode line), vss
.subckt antibump v1 v2 isum vmid vbn vcas vss
* outer pair, v1 side (drain isum): three series U, gates on v1
xm1a isum v1 n1a  vss sg13_lv_nmos w=0.5u l=5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ^ outer v1, top unit (drain on isum): U
xm1b n1a  v1 n1b  vss sg13_lv_nmos w=0.5u l=5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ^ outer v1, unit 2 of 3: U
xm1c n1b  v1 tail vss sg13_lv_nmos w=0.5u l=5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ^ outer v1, bottom unit (source on the tail): U
* outer pair, v2 side: identical, separate instances
xm2a isum v2 n2a  vss sg13_lv_nmos w=0.5u l=5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ^ outer v2, top unit: U
xm2b n2a  v2 n2b  vss sg13_lv_nmos w=0.5u l=5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ^ outer v2, unit 2 of 3: U
xm2c n2b  v2 tail vss sg13_lv_nmos w=0.5u l=5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ^ outer v2, bottom unit: U
* middle correlator leg, stack a: v1 under v2
xm3a nma  v1 tail vss sg13_lv_nmos w=1.2u l=5u ng=3 ad=0.288p as=0.288p pd=3.04u ps=3.04u
* ^ middle a, bottom (v1): 3 fingers 0.4 u x 5 u, W/L 0.24
xm4a vmid v2 nma  vss sg13_lv_nmos w=1.2u l=5u ng=3 ad=0.288p as=0.288p pd=3.04u ps=3.04u
* ^ middle a, top (v2, drain on vmid): identical
* middle correlator leg, stack b: v2 under v1 (crossed for symmetry)
xm3b nmb  v2 tail vss sg13_lv_nmos w=1.2u l=5u ng=3 ad=0.288p as=0.288p pd=3.04u ps=3.04u
* ^ middle b, bottom (v2): identical
xm4b vmid v1 nmb  vss sg13_lv_nmos w=1.2u l=5u ng=3 ad=0.288p as=0.288p pd=3.04u ps=3.04u
* ^ middle b, top (v1, drain on vmid): identical
* cascoded tail
xm6 tail vcas ncs  vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ^ NU-type cascode on vcas: holds the sink's V_DS >= 150 mV, raises r_out
xm5 ncs  vbn  vss  vss sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ^ NU sink on vbn: 10 nA at every corner (bias interface)
.ends antibump
