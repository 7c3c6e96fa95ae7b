.subckt trim_dac iro code0 code1 code2 code3 code4 code5 code6 code7 vbn vbp vcas en_b vdda vss
* Net current sunk from iro: (code-128)*I_LSB, I_LSB = 105 pA (13.5 nA/128), +-0.8
* of I_T = 15 nA or more at every corner (design review R25). Every sink runs all
* the time and is steered to iro or to vdda (R19), so no off switch at V_GS = 0
* leaks into iro. Unit cell U: two series nFETs on vbn (the bias block's vbn_dac),
* 16 LSB. Bits 4..7: 1, 2, 4, 8 U in parallel; bits 3..0: 2, 4, 8, 16 U in series (a
* series stack on one gate is one device of the summed length in weak inversion).
* Each bit sits under its own cascode on vcas, W/L in proportion to its current, so
* every cell sees the V_DS of the bias block's reference cells at every corner and
* code. One device per instance (no m=): each has its own mismatch draw. The code
* complements come from inverters on vdda whose supply is cut in power-down.
xpse psrc en_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* enable: on, it drops microvolts at 13.5 nA
xpo iro vbp psrc vdda sg13_lv_pmos w=1.35u l=2u ad=0.459p as=0.459p pd=3.38u ps=3.38u
* offset source on the hub: 128 I_LSB, the same copy as the bias block's vbn_dac
* feed, so it follows bit 7 over the corners
xden vdi en_b vdda vdda sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* inverter supply switch: in power-down the off nFETs below see no supply
xip0 cb0 code0 vdi vdda sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xin0 cb0 code0 vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xip1 cb1 code1 vdi vdda sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xin1 cb1 code1 vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xip2 cb2 code2 vdi vdda sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xin2 cb2 code2 vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xip3 cb3 code3 vdi vdda sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xin3 cb3 code3 vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xip4 cb4 code4 vdi vdda sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xin4 cb4 code4 vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xip5 cb5 code5 vdi vdda sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xin5 cb5 code5 vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xip6 cb6 code6 vdi vdda sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xin6 cb6 code6 vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xip7 cb7 code7 vdi vdda sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xin7 cb7 code7 vss vss sg13_lv_nmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* inverters: code complements on vdda; long devices keep the off leak under
* 1 nA at fast_hot (and a pFET at 0.1 V of V_SG, vddd below vdda, under 0.3 nA)
* --- bit 0: 16 U in series, 1 LSB
xb0u0 c0 vbn b0s1 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u1 b0s1 vbn b0s2 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u2 b0s2 vbn b0s3 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u3 b0s3 vbn b0s4 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u4 b0s4 vbn b0s5 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u5 b0s5 vbn b0s6 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u6 b0s6 vbn b0s7 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u7 b0s7 vbn b0s8 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u8 b0s8 vbn b0s9 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u9 b0s9 vbn b0s10 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u10 b0s10 vbn b0s11 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u11 b0s11 vbn b0s12 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u12 b0s12 vbn b0s13 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u13 b0s13 vbn b0s14 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u14 b0s14 vbn b0s15 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u15 b0s15 vbn b0s16 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u16 b0s16 vbn b0s17 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u17 b0s17 vbn b0s18 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u18 b0s18 vbn b0s19 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u19 b0s19 vbn b0s20 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u20 b0s20 vbn b0s21 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u21 b0s21 vbn b0s22 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u22 b0s22 vbn b0s23 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u23 b0s23 vbn b0s24 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u24 b0s24 vbn b0s25 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u25 b0s25 vbn b0s26 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u26 b0s26 vbn b0s27 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u27 b0s27 vbn b0s28 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u28 b0s28 vbn b0s29 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u29 b0s29 vbn b0s30 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u30 b0s30 vbn b0s31 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb0u31 b0s31 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc0 m0 vcas c0 vss sg13_lv_nmos w=0.15u l=32u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs0n iro code0 m0 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs0f vdda cb0 m0 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* --- bit 1: 8 U in series, 2 LSB
xb1u0 c1 vbn b1s1 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb1u1 b1s1 vbn b1s2 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb1u2 b1s2 vbn b1s3 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb1u3 b1s3 vbn b1s4 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb1u4 b1s4 vbn b1s5 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb1u5 b1s5 vbn b1s6 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb1u6 b1s6 vbn b1s7 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb1u7 b1s7 vbn b1s8 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb1u8 b1s8 vbn b1s9 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb1u9 b1s9 vbn b1s10 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb1u10 b1s10 vbn b1s11 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb1u11 b1s11 vbn b1s12 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb1u12 b1s12 vbn b1s13 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb1u13 b1s13 vbn b1s14 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb1u14 b1s14 vbn b1s15 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb1u15 b1s15 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc1 m1 vcas c1 vss sg13_lv_nmos w=0.15u l=16u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs1n iro code1 m1 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs1f vdda cb1 m1 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* --- bit 2: 4 U in series, 4 LSB
xb2u0 c2 vbn b2s1 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb2u1 b2s1 vbn b2s2 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb2u2 b2s2 vbn b2s3 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb2u3 b2s3 vbn b2s4 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb2u4 b2s4 vbn b2s5 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb2u5 b2s5 vbn b2s6 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb2u6 b2s6 vbn b2s7 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb2u7 b2s7 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc2 m2 vcas c2 vss sg13_lv_nmos w=0.15u l=8u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs2n iro code2 m2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs2f vdda cb2 m2 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* --- bit 3: 2 U in series, 8 LSB
xb3u0 c3 vbn b3s1 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb3u1 b3s1 vbn b3s2 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb3u2 b3s2 vbn b3s3 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb3u3 b3s3 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc3 m3 vcas c3 vss sg13_lv_nmos w=0.15u l=4u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs3n iro code3 m3 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs3f vdda cb3 m3 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* --- bit 4: 1 U, 16 LSB
xb4p0a c4 vbn b4p0 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb4p0b b4p0 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc4 m4 vcas c4 vss sg13_lv_nmos w=0.15u l=2u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs4n iro code4 m4 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs4f vdda cb4 m4 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* --- bit 5: 2 U in parallel, 32 LSB
xb5p0a c5 vbn b5p0 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb5p0b b5p0 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb5p1a c5 vbn b5p1 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb5p1b b5p1 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc5 m5 vcas c5 vss sg13_lv_nmos w=0.3u l=2u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs5n iro code5 m5 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
xs5f vdda cb5 m5 vss sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* --- bit 6: 4 U in parallel, 64 LSB
xb6p0a c6 vbn b6p0 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb6p0b b6p0 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb6p1a c6 vbn b6p1 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb6p1b b6p1 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb6p2a c6 vbn b6p2 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb6p2b b6p2 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb6p3a c6 vbn b6p3 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb6p3b b6p3 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc6 m6 vcas c6 vss sg13_lv_nmos w=0.6u l=2u ad=0.204p as=0.204p pd=1.88u ps=1.88u
xs6n iro code6 m6 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs6f vdda cb6 m6 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* --- bit 7: 8 U in parallel, 128 LSB
xb7p0a c7 vbn b7p0 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb7p0b b7p0 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb7p1a c7 vbn b7p1 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb7p1b b7p1 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb7p2a c7 vbn b7p2 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb7p2b b7p2 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb7p3a c7 vbn b7p3 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb7p3b b7p3 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb7p4a c7 vbn b7p4 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb7p4b b7p4 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb7p5a c7 vbn b7p5 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb7p5b b7p5 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb7p6a c7 vbn b7p6 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb7p6b b7p6 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb7p7a c7 vbn b7p7 vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xb7p7b b7p7 vbn vss vss sg13_lv_nmos w=0.3u l=10u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xc7 m7 vcas c7 vss sg13_lv_nmos w=1.35u l=2u ad=0.459p as=0.459p pd=3.38u ps=3.38u
xs7n iro code7 m7 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
xs7f vdda cb7 m7 vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* cascodes: W/L in proportion to the bit current, so all sit at one V_GS; steering
* switches: the smallest widths that carry the bit (their gate current
* on iro is then 1-3 pA at fast_hot, under 0.03 LSB a switch)
* --- wire loads (schematic estimate, 0.1 fF/um of minimum metal: the iro bus
* through the 8 bits, 80 um; vbn and each code line, 60 um; each bit's steering
* node, 10 um)
cw1 iro vss 8f
cw2 vbn vss 6f
cwc0 code0 vss 6f
cwc1 code1 vss 6f
cwc2 code2 vss 6f
cwc3 code3 vss 6f
cwc4 code4 vss 6f
cwc5 code5 vss 6f
cwc6 code6 vss 6f
cwc7 code7 vss 6f
cwm0 m0 vss 1f
cwm1 m1 vss 1f
cwm2 m2 vss 1f
cwm3 m3 vss 1f
cwm4 m4 vss 1f
cwm5 m5 vss 1f
cwm6 m6 vss 1f
cwm7 m7 vss 1f
.ends trim_dac
