.subckt fa_ota vin vavg vbn vdda vss
* One follower of the follower-aggregator (x8 in fa_ab_array): nFET pair, pFET
* mirror, output tied to the inverting input; the eight outputs tied at vavg
* settle at the mean of the eight vin. Tail 10 nA, all in weak inversion
* (gm about 0.15 uS a follower). Each pair and mirror device is a long lower
* device (current, matching) under a short wide upper one on the same gate
* (self-cascode): the lv devices' output conductance would otherwise turn the
* two sides' unequal drain voltages into a systematic offset. Input window:
* about 0.5 V (tail headroom at slow_cold) to vdda - 0.25 V.
* input pair, matched: separate instances (separate mismatch draws)
xm1  x1   vin  tail vss sg13_lv_nmos w=0.75u l=36u ad=0.255p as=0.255p pd=2.18u ps=2.18u
* ^ + input, lower: the low W/L lifts V_GS so that xm2, diode-connected by the
*   loop, stays saturated at fast_hot; 27 um2 for 0.75 mV of pair sigma
xm1c nd   vin  x1   vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* ^ + input, upper: 384 times the lower's W/L holds x1 near 4 U_T above the tail
xm2  x2   vavg tail vss sg13_lv_nmos w=0.75u l=36u ad=0.255p as=0.255p pd=2.18u ps=2.18u
* ^ - input, lower, diode-connected by the loop: identical to xm1
xm2c vavg vavg x2   vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* ^ - input, upper: identical to xm1c
* pFET mirror load
xm3  x3   nd   vdda vdda sg13_lv_pmos w=1.25u l=15u ad=0.425p as=0.425p pd=3.18u ps=3.18u
* ^ mirror diode, lower: 18.75 um2 for 0.51 mV sigma; larger gates on nd move
*   the mirror pole towards the vavg pole
xm3c nd   nd   x3   vdda sg13_lv_pmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u
* ^ mirror diode, upper: 60 times the lower's W/L
xm4  x4   nd   vdda vdda sg13_lv_pmos w=1.25u l=15u ad=0.425p as=0.425p pd=3.18u ps=3.18u
* ^ mirror output, lower: identical to xm3
xm4c vavg nd   x4   vdda sg13_lv_pmos w=5u l=1u ad=1.7p as=1.7p pd=10.68u ps=10.68u
* ^ mirror output, upper, into vavg: identical to xm3c
* tail
xm5  tail vbn  vss  vss  sg13_lv_nmos w=1u l=2u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ^ one NU on vbn: 10 nA at every corner (bias interface)
.ends fa_ota
