* trim_dac -- specring 8-bit offset-binary trim current DAC on the readout input node.
*
* Net current sunk from iro: (code - 128) * I_LSB, I_LSB = I_T/256 = 62.5 pA with
* I_T = 16 nA (architecture, "Blocks": trim_dac); range -8 nA .. +7.94 nA, +-50 % of I_T.
*
* Sinks. Every weight is built from one unit cell U: two series nFETs w=0.3u l=10u with
* their gates on vbn (vbn_dac of the bias block, where one U sinks 1 nA = 16 LSB).
* Bits 4..7 are 1, 2, 4, 8 U in parallel; bits 3..0 are 2, 4, 8, 16 U in series (a series
* stack of equal devices with a common gate is one device of the summed length, exactly
* in the charge-sheet picture, so the halving holds in weak inversion). Every device is
* its own instance (no m=), so each carries its own mismatch draw. The 2-device cell
* keeps the current within about 6 % over V(iro) 0.3 .. 0.6 V where a single l=10u
* device moves 11 % (the lv nFET's drain-voltage dependence). Why this density: one U
* at 1 nA runs 3.3x denser than the NU, so vbn stays above 4 U_T even at fast_hot.
*
* Switches. Each bit is switched at its foot (source side) by an nFET whose gate is
* code_k (vddd levels). There its thin-oxide gate current, up to 0.1 nA at fast_hot and
* so more than an LSB, drains to vss and never reaches iro; on the drain side it
* would. A common foot switch on en cuts every sink's leakage in power-down.
*
* Offset source. One pFET w=0.8u l=2u on vbp (vbp_dac, the bias hub: 10 nA per PU)
* sources 8 nA = 128 I_LSB into iro; the bias block feeds vbn_dac from the same hub, so
* source and bit 7 follow one current. Its pFET switch at the source side
* (gate en_b) opens it in power-down; its gate current comes from vdda, not iro.
*
* Supply current from vdda: 8 nA (the offset source).

.subckt trim_dac iro code0 code1 code2 code3 code4 code5 code6 code7 vbn vbp en en_b vdda vss

* --- offset source: 128 I_LSB into iro
xps psrc en_b vdda vdda sg13_lv_pmos w=0.5u l=0.13u
* pFET switch 0.5/0.13: on (en_b = 0) it drops microvolts at 8 nA
xpo iro vbp psrc vdda sg13_lv_pmos w=0.8u l=2u ad=0.3p as=0.3p pd=2.3u ps=2.3u
* offset pFET 0.8/2 on the hub: 8 nA, flat within 1 % over V(iro)

* --- common foot switch on en: in power-down every sink is open at its foot
xen foot en vss vss sg13_lv_nmos w=1u l=0.13u
* 1/0.13: carries up to 16 nA with under 0.1 mV drop

* --- bit 0: 16 unit cells in series (32 devices 0.3/10), 1 LSB = 62.5 pA
xb0u1a iro vbn b0u1m vss sg13_lv_nmos w=0.3u l=10u
xb0u1b b0u1m vbn b0n1 vss sg13_lv_nmos w=0.3u l=10u
xb0u2a b0n1 vbn b0u2m vss sg13_lv_nmos w=0.3u l=10u
xb0u2b b0u2m vbn b0n2 vss sg13_lv_nmos w=0.3u l=10u
xb0u3a b0n2 vbn b0u3m vss sg13_lv_nmos w=0.3u l=10u
xb0u3b b0u3m vbn b0n3 vss sg13_lv_nmos w=0.3u l=10u
xb0u4a b0n3 vbn b0u4m vss sg13_lv_nmos w=0.3u l=10u
xb0u4b b0u4m vbn b0n4 vss sg13_lv_nmos w=0.3u l=10u
xb0u5a b0n4 vbn b0u5m vss sg13_lv_nmos w=0.3u l=10u
xb0u5b b0u5m vbn b0n5 vss sg13_lv_nmos w=0.3u l=10u
xb0u6a b0n5 vbn b0u6m vss sg13_lv_nmos w=0.3u l=10u
xb0u6b b0u6m vbn b0n6 vss sg13_lv_nmos w=0.3u l=10u
xb0u7a b0n6 vbn b0u7m vss sg13_lv_nmos w=0.3u l=10u
xb0u7b b0u7m vbn b0n7 vss sg13_lv_nmos w=0.3u l=10u
xb0u8a b0n7 vbn b0u8m vss sg13_lv_nmos w=0.3u l=10u
xb0u8b b0u8m vbn b0n8 vss sg13_lv_nmos w=0.3u l=10u
xb0u9a b0n8 vbn b0u9m vss sg13_lv_nmos w=0.3u l=10u
xb0u9b b0u9m vbn b0n9 vss sg13_lv_nmos w=0.3u l=10u
xb0u10a b0n9 vbn b0u10m vss sg13_lv_nmos w=0.3u l=10u
xb0u10b b0u10m vbn b0n10 vss sg13_lv_nmos w=0.3u l=10u
xb0u11a b0n10 vbn b0u11m vss sg13_lv_nmos w=0.3u l=10u
xb0u11b b0u11m vbn b0n11 vss sg13_lv_nmos w=0.3u l=10u
xb0u12a b0n11 vbn b0u12m vss sg13_lv_nmos w=0.3u l=10u
xb0u12b b0u12m vbn b0n12 vss sg13_lv_nmos w=0.3u l=10u
xb0u13a b0n12 vbn b0u13m vss sg13_lv_nmos w=0.3u l=10u
xb0u13b b0u13m vbn b0n13 vss sg13_lv_nmos w=0.3u l=10u
xb0u14a b0n13 vbn b0u14m vss sg13_lv_nmos w=0.3u l=10u
xb0u14b b0u14m vbn b0n14 vss sg13_lv_nmos w=0.3u l=10u
xb0u15a b0n14 vbn b0u15m vss sg13_lv_nmos w=0.3u l=10u
xb0u15b b0u15m vbn b0n15 vss sg13_lv_nmos w=0.3u l=10u
xb0u16a b0n15 vbn b0u16m vss sg13_lv_nmos w=0.3u l=10u
xb0u16b b0u16m vbn b0f vss sg13_lv_nmos w=0.3u l=10u
xb0s b0f code0 foot vss sg13_lv_nmos w=0.3u l=0.13u
* switch 0.3/0.13 at the foot, gate code0

* --- bit 1: 8 unit cells in series (16 devices 0.3/10), 2 LSB = 125 pA
xb1u1a iro vbn b1u1m vss sg13_lv_nmos w=0.3u l=10u
xb1u1b b1u1m vbn b1n1 vss sg13_lv_nmos w=0.3u l=10u
xb1u2a b1n1 vbn b1u2m vss sg13_lv_nmos w=0.3u l=10u
xb1u2b b1u2m vbn b1n2 vss sg13_lv_nmos w=0.3u l=10u
xb1u3a b1n2 vbn b1u3m vss sg13_lv_nmos w=0.3u l=10u
xb1u3b b1u3m vbn b1n3 vss sg13_lv_nmos w=0.3u l=10u
xb1u4a b1n3 vbn b1u4m vss sg13_lv_nmos w=0.3u l=10u
xb1u4b b1u4m vbn b1n4 vss sg13_lv_nmos w=0.3u l=10u
xb1u5a b1n4 vbn b1u5m vss sg13_lv_nmos w=0.3u l=10u
xb1u5b b1u5m vbn b1n5 vss sg13_lv_nmos w=0.3u l=10u
xb1u6a b1n5 vbn b1u6m vss sg13_lv_nmos w=0.3u l=10u
xb1u6b b1u6m vbn b1n6 vss sg13_lv_nmos w=0.3u l=10u
xb1u7a b1n6 vbn b1u7m vss sg13_lv_nmos w=0.3u l=10u
xb1u7b b1u7m vbn b1n7 vss sg13_lv_nmos w=0.3u l=10u
xb1u8a b1n7 vbn b1u8m vss sg13_lv_nmos w=0.3u l=10u
xb1u8b b1u8m vbn b1f vss sg13_lv_nmos w=0.3u l=10u
xb1s b1f code1 foot vss sg13_lv_nmos w=0.3u l=0.13u
* switch 0.3/0.13 at the foot, gate code1

* --- bit 2: 4 unit cells in series (8 devices 0.3/10), 4 LSB = 250 pA
xb2u1a iro vbn b2u1m vss sg13_lv_nmos w=0.3u l=10u
xb2u1b b2u1m vbn b2n1 vss sg13_lv_nmos w=0.3u l=10u
xb2u2a b2n1 vbn b2u2m vss sg13_lv_nmos w=0.3u l=10u
xb2u2b b2u2m vbn b2n2 vss sg13_lv_nmos w=0.3u l=10u
xb2u3a b2n2 vbn b2u3m vss sg13_lv_nmos w=0.3u l=10u
xb2u3b b2u3m vbn b2n3 vss sg13_lv_nmos w=0.3u l=10u
xb2u4a b2n3 vbn b2u4m vss sg13_lv_nmos w=0.3u l=10u
xb2u4b b2u4m vbn b2f vss sg13_lv_nmos w=0.3u l=10u
xb2s b2f code2 foot vss sg13_lv_nmos w=0.3u l=0.13u
* switch 0.3/0.13 at the foot, gate code2

* --- bit 3: 2 unit cells in series (4 devices 0.3/10), 8 LSB = 500 pA
xb3u1a iro vbn b3u1m vss sg13_lv_nmos w=0.3u l=10u
xb3u1b b3u1m vbn b3n1 vss sg13_lv_nmos w=0.3u l=10u
xb3u2a b3n1 vbn b3u2m vss sg13_lv_nmos w=0.3u l=10u
xb3u2b b3u2m vbn b3f vss sg13_lv_nmos w=0.3u l=10u
xb3s b3f code3 foot vss sg13_lv_nmos w=0.3u l=0.13u
* switch 0.3/0.13 at the foot, gate code3

* --- bit 4: 1 unit cell in parallel, 16 LSB = 1 nA
xb4u1a iro vbn b4u1m vss sg13_lv_nmos w=0.3u l=10u
xb4u1b b4u1m vbn b4f vss sg13_lv_nmos w=0.3u l=10u
xb4s b4f code4 foot vss sg13_lv_nmos w=0.3u l=0.13u
* switch 0.3/0.13 at the foot, gate code4

* --- bit 5: 2 unit cells in parallel, 32 LSB = 2 nA
xb5u1a iro vbn b5u1m vss sg13_lv_nmos w=0.3u l=10u
xb5u1b b5u1m vbn b5f vss sg13_lv_nmos w=0.3u l=10u
xb5u2a iro vbn b5u2m vss sg13_lv_nmos w=0.3u l=10u
xb5u2b b5u2m vbn b5f vss sg13_lv_nmos w=0.3u l=10u
xb5s b5f code5 foot vss sg13_lv_nmos w=0.3u l=0.13u
* switch 0.3/0.13 at the foot, gate code5

* --- bit 6: 4 unit cells in parallel, 64 LSB = 4 nA
xb6u1a iro vbn b6u1m vss sg13_lv_nmos w=0.3u l=10u
xb6u1b b6u1m vbn b6f vss sg13_lv_nmos w=0.3u l=10u
xb6u2a iro vbn b6u2m vss sg13_lv_nmos w=0.3u l=10u
xb6u2b b6u2m vbn b6f vss sg13_lv_nmos w=0.3u l=10u
xb6u3a iro vbn b6u3m vss sg13_lv_nmos w=0.3u l=10u
xb6u3b b6u3m vbn b6f vss sg13_lv_nmos w=0.3u l=10u
xb6u4a iro vbn b6u4m vss sg13_lv_nmos w=0.3u l=10u
xb6u4b b6u4m vbn b6f vss sg13_lv_nmos w=0.3u l=10u
xb6s b6f code6 foot vss sg13_lv_nmos w=0.3u l=0.13u
* switch 0.3/0.13 at the foot, gate code6

* --- bit 7: 8 unit cells in parallel, 128 LSB = 8 nA
xb7u1a iro vbn b7u1m vss sg13_lv_nmos w=0.3u l=10u
xb7u1b b7u1m vbn b7f vss sg13_lv_nmos w=0.3u l=10u
xb7u2a iro vbn b7u2m vss sg13_lv_nmos w=0.3u l=10u
xb7u2b b7u2m vbn b7f vss sg13_lv_nmos w=0.3u l=10u
xb7u3a iro vbn b7u3m vss sg13_lv_nmos w=0.3u l=10u
xb7u3b b7u3m vbn b7f vss sg13_lv_nmos w=0.3u l=10u
xb7u4a iro vbn b7u4m vss sg13_lv_nmos w=0.3u l=10u
xb7u4b b7u4m vbn b7f vss sg13_lv_nmos w=0.3u l=10u
xb7u5a iro vbn b7u5m vss sg13_lv_nmos w=0.3u l=10u
xb7u5b b7u5m vbn b7f vss sg13_lv_nmos w=0.3u l=10u
xb7u6a iro vbn b7u6m vss sg13_lv_nmos w=0.3u l=10u
xb7u6b b7u6m vbn b7f vss sg13_lv_nmos w=0.3u l=10u
xb7u7a iro vbn b7u7m vss sg13_lv_nmos w=0.3u l=10u
xb7u7b b7u7m vbn b7f vss sg13_lv_nmos w=0.3u l=10u
xb7u8a iro vbn b7u8m vss sg13_lv_nmos w=0.3u l=10u
xb7u8b b7u8m vbn b7f vss sg13_lv_nmos w=0.3u l=10u
xb7s b7f code7 foot vss sg13_lv_nmos w=0.5u l=0.13u
* switch 0.5/0.13 at the foot, gate code7

.ends trim_dac
