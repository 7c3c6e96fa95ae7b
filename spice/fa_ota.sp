* fa_ota: one follower of the follower-aggregator (specring, x8 in fa_ab_array)
*
* Five-transistor follower: nFET input pair, pFET mirror load, output tied to
* the inverting input. The eight outputs are tied at vavg, so each follower
* drives gm*(vin - vavg) into the shared node and vavg settles at the mean of
* the eight vin (architecture, "Blocks": fa_ota).
*
* Operating point (typ): tail 10 nA from one NU on vbn, 5 nA a side, all
* devices in weak inversion (gm = kappa*5n/U_T, about 0.15 uS a follower).
*
* Each of the four pair and mirror transistors is a self-cascoded composite:
* a long lower device that sets current and matching, and a short, wide upper
* device on the same gate that holds the lower one's drain a few U_T above its
* source. Why: the kit's lv devices have a large output conductance in weak
* inversion at every length (about 5 %/100 mV, halo implants), and in a
* follower the two sides see different drain voltages (xm1 at a pFET diode
* below vdda, xm2 at vavg; xm3 at V_SG, xm4 at vdda - vavg). With plain
* devices the systematic offset was 1.9 mV at typ and 5.0 mV at fast_hot
* (vin = 0.75 V), up to 7.4 mV at the bottom of the window; the composites
* bring it under 1 mV over the window at every corner (design review, R9).
* Still a 5-transistor follower in function; the upper devices add no node
* that a bias line drives.
*
* Sizes:
*  - Lower nFETs W/L = 1/48 (0.75 u x 36 u). xm2 is diode-connected by the
*    loop (its V_DS equals its V_GS), and the lv nFET sits only 40-60 mV above
*    threshold at 10 nA at fast_hot: the low W/L lifts V_GS so the composite
*    stays saturated, and still leaves the NU tail >= 150 mV at vin = 0.5 V.
*    27 um^2: sigma(dVt) = 3.9 mV.um / sqrt(27) = 0.75 mV for the pair.
*  - Upper nFETs 8 u x 1 u (W/L 8, 384 x the lower): the lower device's V_DS
*    is about U_T*ln(385), near 4 U_T.
*  - Lower pFETs W/L = 1/12 (1.25 u x 15 u): 18.75 um^2, sigma 0.51 mV,
*    input-referred about 1:1 in weak inversion. Not larger: the gates on nd
*    make the mirror pole, which at 1.5 u x 18 u came within a factor of one
*    of the vavg pole and slowed the step response.
*  - Upper pFETs 5 u x 1 u (W/L 5, 60 x the lower).
*  Measured (fa_ota bench, 20 samples at typ): sigma 1.27 mV a follower
*  (R9: <= 1.5 mV), 0.46 mV for the array's mean.
* Gate load on vavg from this cell: xm2 and xm2c (35 um^2, weak inversion),
* which with the antibump v2 gates sets tau_vavg (0.8 us, design review R3).
*
* Window: vin from about 0.5 V (tail V_DS >= 150 mV at slow_cold) to
* vdda - 0.25 V; see the fa_ota bench.
*
* ports: vin (photoreceptor output, + input), vavg (output = - input, shared),
*        vbn (NU gate line from the bias block), vdda, vss
.subckt fa_ota vin vavg vbn vdda vss
* input pair, matched: separate instances (separate mismatch draws)
xm1  x1   vin  tail vss sg13_lv_nmos w=0.75u l=36u ad=0.255p as=0.255p pd=2.18u ps=2.18u
* ^ + input, lower: W/L 1/48 keeps V_GS >= 4 U_T + 50 mV at fast_hot; 27 um^2
xm1c nd   vin  x1   vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* ^ + input, upper (self-cascode): W/L 8 holds x1 near 4 U_T above the tail
xm2  x2   vavg tail vss sg13_lv_nmos w=0.75u l=36u ad=0.255p as=0.255p pd=2.18u ps=2.18u
* ^ - input, lower, diode-connected by the loop: identical to xm1
xm2c vavg vavg x2   vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* ^ - input, upper: identical to xm1c
* pFET mirror load
xm3  x3   nd   vdda vdda sg13_lv_pmos w=1.25u l=15u ad=0.425p as=0.425p pd=3.18u ps=3.18u
* ^ mirror diode, lower: 18.75 um^2 for 0.51 mV sigma
xm3c nd   nd   x3   vdda sg13_lv_pmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u
* ^ mirror diode, upper (self-cascode): W/L 5
xm4  x4   nd   vdda vdda sg13_lv_pmos w=1.25u l=15u ad=0.425p as=0.425p pd=3.18u ps=3.18u
* ^ mirror output, lower: identical to xm3
xm4c vavg nd   x4   vdda sg13_lv_pmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u
* ^ mirror output, upper, into vavg: identical to xm3c
* tail
xm5  tail vbn  vss  vss  sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ^ one NU on vbn: 10 nA at every corner (bias interface)
.ends fa_ota
