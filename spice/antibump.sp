.subckt antibump v1 v2 isum vmid vbn vcas vss
* nFET bump-antibump cell (x8 in fa_ab_array; Delbrueck, "Bump" circuits for
* computing similarity and dissimilarity of analog voltages, 1991): outer pair
* (v1, v2) into isum, crossed middle correlator leg (two series devices, each S
* times an outer) to vmid, one cascoded tail. In weak inversion
*   I_outer = I_b / (1 + alpha*sech^2(kappa*dV/(2*U_T))),  alpha = S/4,
* dV = v1 - v2; design alpha 4 (2 nA outer, 8 nA middle at dV = 0). Outer and
* middle devices are built of the same 5 um lengths because the lv nFET's
* current per square moves with W and L; three outer units in series balance
* the outer legs' drain sensitivity against the middle leg's for a common-mode
* step. Bump-centre sigma 0.9 mV (half the outer pair's dVt and half the
* middle pair's).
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
