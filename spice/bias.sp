* bias -- specring bias block: every bias line of the channel from the ibias pin.
*
* Interface (architecture, "Blocks"; common bias interface):
*   ibias   20 nA sourced in by the host, into a diode-connected nFET stack to vss;
*           kept in power-down.
*   vbn_fa, vbn_ab, vbn_ro  nFET gate lines: a unit NU (sg13_lv_nmos w=1u l=2u, source at
*           vss) sinks about 10 nA.
*   vcasn   nFET cascode gate: an NU cascode over an NU sink holds the sink's V_DS at
*           about 170 mV (PTAT, >= 4 U_T + 50 mV) at every corner.
*   vbp_pr, vbp_ro  pFET gate lines: a unit PU (sg13_lv_pmos w=1u l=2u, source at vdda)
*           sources 10 nA.
*   vbp_dac the trim DAC's pFET line; it is also this block's pFET hub: a PU on it
*           sources 10 nA, the DAC's offset source (w=0.8u) 8 nA.
*   vbn_dac the trim DAC's nFET line: one DAC unit cell (two series nFETs w=0.3u l=10u,
*           gates on the line) sinks 1 nA at V_DS 0.45 V; the DAC's bit 4.
*   en, en_b  en on vddd levels; en_b = not en, on vdda. en = 0 opens every branch fed
*           from vdda: each vbp_* is pulled to vdda by a pFET, and each vbn_* and vcasn is
*           pulled to vss by its own diode, whose feed is then off. No separate nFET
*           pull-downs: an lv nFET small enough in gate area not to leak through its oxide
*           in power-down (about 4 nA/um2 at 1.32 V, 70 C) leaks several % of a line's
*           current at V_GS = 0 in active mode at fast_hot, where V_GS(NU) is only 56 mV.
*
* Structure. The master is a stack of two NU diodes in each of two strings (10 nA each):
* the bottom diodes set vg0 = V_GS(NU, 10 nA); the top diodes sit at vcm = ibias. A copy
* NU with its gate on vg0 and an NU cascode with its gate on vcm runs at V_DS = vg0, the
* bottom diode's own V_DS, so every copy equals the master whatever its drain voltage
* (the lv nFET's current rises about 25 % from V_DS 0.3 to 0.6 V at L = 2 um, so bare
* copies would not). One such copy feeds the pFET hub vbp_dac; pFET mirrors are flat
* within 1 % over V_DS, so the hub feeds every nFET line and the cascode generator.
* Each line is its own diode in its own branch, so a kick on one line reaches no other.
*
* Current from vdda at typ: hub 10, three nFET lines 30, vbn_dac 7.2, two pFET lines 20,
* vcasn 10 = 77 nA; ibias 20 nA comes from the host's own supply.

.subckt bias ibias en en_b vbn_fa vbn_ab vbn_ro vcasn vbp_pr vbp_ro vbn_dac vbp_dac vdda vss

* --- enable inverters: en_b (interface pin) and en_a (en on vdda levels, for the pFET
* pull-ups and switches, so that a vddd 0.1 V below vdda cannot half-open them)
xi1p en_b en vdda vdda sg13_lv_pmos w=0.5u l=0.5u
* 0.5/0.5: a static inverter; only needs to beat the nFET stack below.
xi1n en_b en i1m vss sg13_lv_nmos w=0.15u l=2u
xi1n2 i1m en vss vss sg13_lv_nmos w=0.15u l=2u
* two series 0.15/2: lv nFET leaks nA at V_GS = 0 at fast_hot; the long narrow stack
* keeps its off-leakage in power-down (en = 0, en_b = vdda) to tens of pA; its gate
* current comes from the en pin, not from vdda.
xi2p en_a en_b vdda vdda sg13_lv_pmos w=0.5u l=0.5u
* 0.5/0.5: as xi1p.
xi2n en_a en_b i2m vss sg13_lv_nmos w=0.15u l=0.3u
xi2n2 i2m en_b vss vss sg13_lv_nmos w=0.15u l=0.3u
* two series 0.15/0.3: on in power-down with its gate at vdda, where thin-oxide gate
* current is about 4 nA/um2 at fast_hot, so the gate area is kept to 0.09 um2; the
* stack holds its off-leakage in active mode to a few hundred pA at fast_hot.

* --- master: ibias into two strings of two stacked NU diodes (separate instances:
* each string 10 nA, the unit's own density)
xmb1 vg0 vg0 vss vss sg13_lv_nmos w=1u l=2u ad=0.5p as=0.5p pd=3u ps=3u
xmb2 vg0 vg0 vss vss sg13_lv_nmos w=1u l=2u ad=0.5p as=0.5p pd=3u ps=3u
* NU bottom diodes: vg0 = V_GS(NU, 10 nA) with V_DS = V_GS (0.14 V typ, 0.06 V fast_hot)
xmt1 ibias ibias vg0 vss sg13_lv_nmos w=1u l=2u
xmt2 ibias ibias vg0 vss sg13_lv_nmos w=1u l=2u
* NU top diodes: vcm = ibias = vg0 + V_GS(body): the copies' cascode gate, which holds
* each copy's drain at vg0 like the bottom diode's (a replica of the stack)

* --- pFET hub vbp_dac: one cascoded copy of the master, 10 nA, into a PU diode
xhd vbp_dac vbp_dac vdda vdda sg13_lv_pmos w=1u l=2u
* PU diode: the hub; a PU on it sources 10 nA (pFET, flat over V_DS)
xhs hsw en_b vbp_dac vdda sg13_lv_pmos w=0.5u l=1u
* pFET switch 0.5/1: on while en_b = 0; in power-down it opens the branch (a pFET leaks
* tens of pA at V_GS = 0 at fast_hot, an lv nFET nA)
xhc hsw ibias hc vss sg13_lv_nmos w=1u l=2u
* NU cascode, gate on vcm: holds the copy's drain at vg0
xhm hc vg0 vss vss sg13_lv_nmos w=1u l=2u
* NU copy of the master: 10 nA
xhu vbp_dac en_a vdda vdda sg13_lv_pmos w=0.15u l=0.5u
* pull-up 0.15/0.5, gate en_a: vbp_dac to vdda when en = 0

* --- pFET line vbp_pr: own PU diode fed by its own cascoded copy
xpr1 vbp_pr vbp_pr vdda vdda sg13_lv_pmos w=1u l=2u
* PU diode: the line, 10 nA
xpr2 prs en_b vbp_pr vdda sg13_lv_pmos w=0.5u l=1u
* switch 0.5/1, as xhs
xpr3 prs ibias prc vss sg13_lv_nmos w=1u l=2u
* NU cascode on vcm
xpr4 prc vg0 vss vss sg13_lv_nmos w=1u l=2u
* NU copy: 10 nA
xpr5 vbp_pr en_a vdda vdda sg13_lv_pmos w=0.15u l=0.5u
* pull-up 0.15/0.5

* --- pFET line vbp_ro
xro1 vbp_ro vbp_ro vdda vdda sg13_lv_pmos w=1u l=2u
* PU diode: the line, 10 nA
xro2 ros en_b vbp_ro vdda sg13_lv_pmos w=0.5u l=1u
* switch 0.5/1
xro3 ros ibias roc vss sg13_lv_nmos w=1u l=2u
* NU cascode on vcm
xro4 roc vg0 vss vss sg13_lv_nmos w=1u l=2u
* NU copy: 10 nA
xro5 vbp_ro en_a vdda vdda sg13_lv_pmos w=0.15u l=0.5u
* pull-up 0.15/0.5

* --- nFET line vbn_fa: a PU copy of the hub into the line's own NU diode
xfa1 vbn_fa vbp_dac vdda vdda sg13_lv_pmos w=1u l=2u
* PU copy of the hub: 10 nA (off in power-down: vbp_dac at vdda)
xfa2 vbn_fa vbn_fa vss vss sg13_lv_nmos w=1u l=2u ad=0.5p as=0.5p pd=3u ps=3u
* NU diode: the line

* --- nFET line vbn_ab
xab1 vbn_ab vbp_dac vdda vdda sg13_lv_pmos w=1u l=2u
* PU copy: 10 nA
xab2 vbn_ab vbn_ab vss vss sg13_lv_nmos w=1u l=2u ad=0.5p as=0.5p pd=3u ps=3u
* NU diode: the line

* --- nFET line vbn_ro
xrn1 vbn_ro vbp_dac vdda vdda sg13_lv_pmos w=1u l=2u
* PU copy: 10 nA
xrn2 vbn_ro vbn_ro vss vss sg13_lv_nmos w=1u l=2u ad=0.5p as=0.5p pd=3u ps=3u
* NU diode: the line

* --- vcasn: a replica cascode (NU diode) over a long stack whose gates are on vcasn.
* The stack (weaker than the NU by about 700) runs in triode at V_x = U_T ln(1 + k),
* and an NU cascode on vcasn over an NU sink puts that same V_x on the sink: about
* 170 mV at 0 C and 185 mV at 70 C, tracking U_T as the 4 U_T + 50 mV headroom does.
xcs1 vcasn vbp_dac vdda vdda sg13_lv_pmos w=1u l=2u
* PU copy of the hub: 10 nA
xct vcasn vcasn cx vss sg13_lv_nmos w=1u l=2u
* NU diode: replica of the cascode in use (same size, current and body)
xck1 cx vcasn ck1 vss sg13_lv_nmos w=0.15u l=10u
xck2 ck1 vcasn ck2 vss sg13_lv_nmos w=0.15u l=10u
xck3 ck2 vcasn ck3 vss sg13_lv_nmos w=0.15u l=10u
xck4 ck3 vcasn ck4 vss sg13_lv_nmos w=0.15u l=10u
xck5 ck4 vcasn ck5 vss sg13_lv_nmos w=0.15u l=10u
xck6 ck5 vcasn ck6 vss sg13_lv_nmos w=0.15u l=10u
xck7 ck6 vcasn vss vss sg13_lv_nmos w=0.15u l=10u
* seven series 0.15/10 (W/L 1/467 in all): six gave 164 mV at fast_hot, too near 150 mV
* once mismatch is counted; seven gives about 175 mV

* --- vbn_dac: 7.2 nA from the hub into eight DAC unit cells in parallel (diode-connected).
* The unit cell is the DAC's: two series nFETs w=0.3u l=10u (W/L 1/67), 1 nA each. This
* density (3x the NU's) lifts vbn_dac about 40 mV above vg0, so the diode keeps
* V_DS = V_GS >= 4 U_T at fast_hot, where the NU's own V_GS is 0.06 V.
xdp vbn_dac vbp_dac vdda vdda sg13_lv_pmos w=0.72u l=2u
* pFET copy 0.72/2: 7.2 nA. The DAC's cells work at V(iro) ~ 0.45 V, where the lv nFET's
* drain-voltage dependence gives them 12 % more than in this diode (V_DS = V_GS ~ 0.18 V
* at typ); 7.2 nA here makes one cell 1 nA there, so bit 7 equals the DAC's 8 nA offset
* source and I_LSB is 62.5 pA at typ
xd1a vbn_dac vbn_dac d1 vss sg13_lv_nmos w=0.3u l=10u
xd1b d1 vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u
xd2a vbn_dac vbn_dac d2 vss sg13_lv_nmos w=0.3u l=10u
xd2b d2 vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u
xd3a vbn_dac vbn_dac d3 vss sg13_lv_nmos w=0.3u l=10u
xd3b d3 vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u
xd4a vbn_dac vbn_dac d4 vss sg13_lv_nmos w=0.3u l=10u
xd4b d4 vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u
xd5a vbn_dac vbn_dac d5 vss sg13_lv_nmos w=0.3u l=10u
xd5b d5 vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u
xd6a vbn_dac vbn_dac d6 vss sg13_lv_nmos w=0.3u l=10u
xd6b d6 vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u
xd7a vbn_dac vbn_dac d7 vss sg13_lv_nmos w=0.3u l=10u
xd7b d7 vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u
xd8a vbn_dac vbn_dac d8 vss sg13_lv_nmos w=0.3u l=10u
xd8b d8 vbn_dac vss vss sg13_lv_nmos w=0.3u l=10u
* eight unit cells, separate instances (no m=, so mismatch averages as in the DAC)

.ends bias
