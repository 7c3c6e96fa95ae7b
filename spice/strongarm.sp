* strongarm -- specring comparator: StrongARM latch with a NAND SR latch.
*
* clk = 1 evaluates, clk = 0 precharges; outp = 1 when inp > inn after an evaluation, held
* by the SR latch until the next one (architecture, "Blocks": strongarm). clk is clk_cmp
* from cal_fsm, high for one full 30.5 us cycle. inp = vout, inn = vref, common mode
* about 0.5 .. 1.0 V over corners, so the input pair is nFET (a pFET pair would have
* under 0.1 V of V_SG at vcm 1.0 V and vdda 1.08 V).
*
* Offset: sigma(dVt) is 3.9 mV um / sqrt(WL) for nFETs, 2.2 for pFETs (design review,
* notes under the table); a 12/1 pair gives 1.1 mV, and the latch adds its own mismatch
* through the pair's gain.
* Speed is not the constraint (<= 1 us at 0.5 mV, specification of the block): every
* device is longer than minimum to hold the lv leakage down, since in both idle states
* (precharged, and decided with clk still high) the only current is leakage through
* off devices with the full supply across them.
* Nodes: xp/xn the latch outputs (precharged high; xp falls when inp > inn), dp/dn the
* pair's drains, tail the pair's common source.

.subckt strongarm inp inn clk outp outn vdda vss

* --- evaluation switch
xt tail clk tm vss sg13_lv_nmos w=1u l=0.5u
xt2 tm clk vss vss sg13_lv_nmos w=1u l=0.5u
* two series 1/0.5: the only path to vss in precharge, which is also the power-down state
* (clk_cmp = 0); one 1/0.5 leaked 18.6 nA at fast_hot with vdda across it, the stack's
* middle node rises and cuts that several-fold; the pair's drains still discharge in ns

* --- input pair
xi1 dp inp tail vss sg13_lv_nmos w=12u l=1u ad=2.4p as=2.4p pd=13u ps=13u
xi2 dn inn tail vss sg13_lv_nmos w=12u l=1u ad=2.4p as=2.4p pd=13u ps=13u
* 12/1 each, separate instances: sigma(dVt) = 1.1 mV (6/1 with the first latch gave
* 4.2 mV sigma over 10 samples, the latch's share dominating); gate area 12 um2 each, so at
* vcm 1 V each gate draws thin-oxide current from vout/vref while clk = 1 (see the
* bench's gate-current figure)

* --- cross-coupled latch
xln1 xp xn dp vss sg13_lv_nmos w=4u l=1u
xln2 xn xp dn vss sg13_lv_nmos w=4u l=1u
* nFETs 4/1: regenerate once dp/dn fall; their mismatch (1.95 mV) reaches the input
* divided by the pair's gain, which is low at these currents, so they are sized as
* matched devices (2/2 of the same area gave a larger offset); after the decision the
* off one holds vdda across it (L = 1 um)
xlp1 xp xn vdda vdda sg13_lv_pmos w=2u l=1u
xlp2 xn xp vdda vdda sg13_lv_pmos w=2u l=1u
* pFETs 2/1: restore the winning side to vdda; 1.6 mV sigma(dVt)

* --- precharge (clk = 0): latch outputs and pair drains to vdda, so no node remembers
* the last decision (no hysteresis offset)
xr1 xp clk vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xr2 xn clk vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xr3 dp clk vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xr4 dn clk vdda vdda sg13_lv_pmos w=0.5u l=0.5u
* 0.5/0.5 each: precharge in ~100 ns; equal on both sides for symmetric loading

* --- buffers: two inverters per side between the latch outputs and the SR latch. A
* NAND's input capacitance depends on its other input (its series nFET's source sits at
* vss or floats high), so NANDs straight on xp/xn would load them by the last decision
* (hysteresis); at the start of every evaluation both buffers are in the same state,
* so the load on xp and xn is the same.
xbfp1 xpb xp vdda vdda sg13_lv_pmos w=0.3u l=0.3u
xbfn1 xpb xp vss vss sg13_lv_nmos w=0.3u l=0.3u
xbfp2 sp xpb vdda vdda sg13_lv_pmos w=0.3u l=0.3u
xbfn2 sp xpb vss vss sg13_lv_nmos w=0.3u l=0.3u
xbfp3 xnb xn vdda vdda sg13_lv_pmos w=0.3u l=0.3u
xbfn3 xnb xn vss vss sg13_lv_nmos w=0.3u l=0.3u
xbfp4 sn xnb vdda vdda sg13_lv_pmos w=0.3u l=0.3u
xbfn4 sn xnb vss vss sg13_lv_nmos w=0.3u l=0.3u
* 0.3/0.3 inverters: a small, equal load on xp/xn (L = 1 um here doubled the offset)

* --- NAND SR latch: outp = nand(sp, outn), outn = nand(sn, outp). sp falls (inp > inn)
* sets outp = 1; both high (precharge) holds
xap1 outp sp vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xap2 outp outn vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xan1 outp sp an vss sg13_lv_nmos w=0.5u l=0.5u
xan2 an outn vss vss sg13_lv_nmos w=0.5u l=0.5u
xbp1 outn sn vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xbp2 outn outp vdda vdda sg13_lv_pmos w=0.5u l=0.5u
xbn1 outn sn bn vss sg13_lv_nmos w=0.5u l=0.5u
xbn2 bn outp vss vss sg13_lv_nmos w=0.5u l=0.5u
* NAND gates 0.5/0.5: series nFETs, parallel pFETs; they drive the cal_fsm cmp input
* (one stdcell gate)

.ends strongarm
