# Design failures

Each design attempt that failed, with its cause and its fix, newest last within
each block. Figures name the run that made them.

## Channel and benches (lead)

## photoreceptor and readout

### photoreceptor, second round (issue 6: R14, R15, R18, R20, R26, R31)

Figures from signoff sim of the photoreceptor, pr_leak and pr_loop benches (schematic, 1 nA
unless stated; typ / slow_cold / fast_hot), out folders under build/ of the pr worktree.

- Strong-inversion input (first cut's Mpi 0.15u/80u, 164 mV per e-fold of load current): the
  load mirror's 11 % spread gave 17.7 mV of sector level (R14). A weak-inversion Mpi alone put
  vout at vdda - 0.2 V (no room above); a pFET drop in series (two pFETs, one nFET) tracked badly,
  vdda - 0.21 V at fast_hot to vdda - 0.42 V at slow_cold. Fix: the level chain of two pFET and
  two nFET drops (Pin up, Nf down, Mpi, Mfb), vdda - 0.42 / 0.47 / 0.38 V.
- First weak chain with Nf 2u/1.5u (3 um2) and 1u/20u mirror units: sector level sigma 4.9 mV
  over 20 samples at typ (budget 4.7). Fix: Nf 12 um2, mirror units 1.5u/30u: 3.3 mV.
- Mirror of unequal units (a 2u/40u diode under 1u/20u copies): the load was 11 nA at typ and
  8.5-14 nA over corners. Fix: every mirror device one 1.5u/30u unit (16 nA at every corner).
- Complementary reset switch of the first cut, open: the nFET (gate at vss) pulled 39 / 7 /
  236 fA from vfb through its gate overlap, the pFET (gate at vdda) pushed 16 / 2.3 / 118 fA in;
  their ratio drifts 0.8-3.2 over corners (different tunnelling), so no sizing cancels it, and
  either alone is worth 15-50 mV of V_off over the oxide element. Fix: the pFET alone, and Man,
  the same overlap at the same voltage with its gate on vfb, which pulls out what Msw pushes in
  (to 0.2 % when the voltages match).
- Reset-switch gate bootstrapped to vout + V_k to shrink the overlap voltage: the channel needs
  V_k >= 0.2 V to be off at fast_hot, and output swings of 0.12-0.25 V then turn it on (10-560 pS,
  tau_adapt of 1-15 ms). Rejected: gate at vdda (rst_b).
- pFET switch with its well at vdda: a 96 fA drain-junction current into vfb at fast_hot. Fix:
  well on vout (the junction sits at vout - vfb, millivolts).
- Mfb drain at vdda: 2u/2u leaks 434 fA at fast_hot; drain at its gate leaves V_DS = V_GS(Mfb),
  0.03-0.05 V at fast_hot (triode, and reversed by a negative output swing). Measured: the gate
  current nulls with the drain about V_GS(Mfb) above the gate (gate midway between source and
  drain). Fix: Mpy, a wide pFET follower on pd, holds the drain 90-140 mV above vfb.
- Mpy 12u/1u from 11 nA: at 10 nA of light (fast_hot) y fell onto pd, Mfb went to triode and vout
  rose 288 mV per decade. Fix: Mys 14 nA, Mpy 4u/1u (80 mV of V_DS left at 10 nA, fast_hot).
- V_off from a 10 s transient of the receptor: at slow_cold it read -10.7, -2.4 and +6.8 mV with
  gear at reltol 1e-4, gear at 1e-5 and trapezoidal integration (integration error of a few fA on
  a node of 0.2 pS). A normal-mode operating point read -4.1 mV at typ and found vfb at 0.07 V at
  slow_cold; a continuation from reset (sweeping rst_b) failed where the switch opens. Fix: the
  leak balance (pr_leak): stand-ins of the four devices on vfb, driven from the receptor's nodes in
  reset, and the V_off at which their currents cancel (+1.3 / +1.0 / +1.0 mV).
- An operating point of the receptor in reset converged, for one mismatch sample, to a state that
  breaks KCL (Mfb's drain on pd, level 24 mV high); a power-up transient of the same sample settles
  normally. Fix: levels from power-up transients in the photoreceptor, pr_leak and pr_groups
  benches.
- Ratio 36 drawn gave A1_eff 31.8: Ma's 2 um2 of gate (17 fF) and Man's sit between vfb and vout,
  in C_fb. Fix: C_ing 65u (ratio 39 drawn, 37 in effect).
- A1_eff 30.1 at fast_hot: A_amp was 380 (typ) and 164 (fast_hot). Loads on vout: the anti-leak
  generator's source Mus (0.4u/2u, 1.6 nS), the park nFET 0.15u/0.5u leaking at V_GS = 0 at
  fast_hot, and Man 0.15u/0.13u conducting nA from vout at V_GS = -0.1 V. Fix: Mus 1u/10u, the park
  as four 0.15u/0.13u in series, Man 10 um long, Mc 3u/4u: A_amp about 600, A1_eff 35.4 / 35.4 /
  34.4.
- Power-down 1.1 nA at fast_hot: Nf (drain at vdda) fed Mn2, which leaks 1 nA at V_GS = 0 there.
  Putting Nf's drain on Mpe's node stalled the slow_cold start ("timestep too small" on vbp at
  24.7 us); a pFET parking s2 at vdda drew 1.05 nA itself. Fix: Nf's drain through its own enable
  Mpn: the share is 0.08 / 0.01 / 0.54 nA.
- Bench: the power-down pulls on vbp and vcas as conditional B-sources (a step at the en_b edge)
  stopped the slow_cold transient. Fix: pulls scaled by v(en_b).
- 100 pA wake (R26, printed): start-up drives vout near vdda, Mfb charges pd above its set point,
  and pd comes back only through the photocurrent and C_inp (0.17 V/ms at 100 pA). Tried: Mpe as a
  30 nA limit on vbp (level moved 40-60 mV, start 32 mV short at the rst_pr fall), C_inp removed
  (pd stranded at 1.16 V), s2 parked high (error halved at fast_hot, 1.05 nA in power-down). Open:
  vfb -0.7 / +0.6 / -93 mV at the rst_pr fall, within 0.1 mV after 0.84 / 0.85 / 1.9 ms.
- 100 pA wake, cause in detail (hand runs of the photoreceptor deck's 100 pA wake, fast_hot): the
  bias lines come up before the local mirror (nbl reaches its level only 40-50 us after en), so
  the amplifier drives vout to vdda - 0.07 V while Mys's 14 nA still charges pd; vfb stays there
  until pd is 0.2 V past its set point. The charge Mfb puts on pd and C_inp beyond the final state
  (about 60-90 fC) leaves only through the photocurrent. Typ and slow_cold do not overshoot: there
  vfb lags vout through the reset switch. A kick into nbl at en (ideal 100 nA for 4 us) made it
  worse (-115 mV): with the sinks up first, Mn2 pulls s2 down and Mpi drives vout to the rail even
  sooner. An ideal clamp of vout in reset showed the lever: vout <= pd + 0.15 V gave +0.4 mV, but
  the equilibrium vout - pd spans -0.03 V (fast_hot, 100 pA) to +0.24 V (slow_cold, 10 nA), so no
  fixed threshold on pd holds all levels; vout <= y + 0.1 V (y collapses onto pd when Mfb takes
  all of Mys) gave -0.34 mV, and no single device has the 30 mV/decade such a clamp needs.
- Wake clamp as a comparator on Mpy's current (Mpy's drain through a 1:1 mirror against a tenth of
  Mys, live only in reset): with 0.15u/2u nFET mirror units it did nothing at fast_hot (-91 mV):
  a short lv nFET at V_GS = 0 conducts nA there and hid the threshold; fix: 0.15u/10u units. The
  clamp as an lv nFET stack on vout (4 x 0.15u/0.13u, as Mpk) slammed vout to vss, and the solver
  stalled (on vbp at fast_hot, at 1 nA; at slow_cold in the tau run with a floating node between
  Mrs and Mcs); 4 x 0.15u/1u with 20 fF on c ran, +0.32 mV at fast_hot, but its leakage at
  V_GS = 0 loaded vout: A1_eff 34.04 at fast_hot (row at 34). Throttling Mpi instead (an nFET
  follower lifting s2) gave only -25 mV at fast_hot (hand runs). Fix: the clamp as one thick-oxide
  nFET (Mk, fA of leakage with c at vss), Mrs below Mcs, 24 fF on c. photoreceptor bench
  (signoff sim, ibg=1e-9; typ / slow_cold / fast_hot): vfb_err_100p_mv +0.53 / +0.64 / +0.12
  (was -0.68 / +0.63 / -92.9), every row met, A1_eff 35.37 / 35.42 / 34.41, power-down share
  0.078 / 0.014 / 0.550 nA (was 0.535 at fast_hot); pr_loop rows met (reset PM at 100 pA 84.0 /
  85.4 / 83.2 deg); pr_leak: offset and dc spread met, V_off sigma 0.92 / 1.04 / 0.70 mV (was
  0.84 / 1.19 / 0.66 in a run of the previous netlist; slow_cold still open, below). Channel,
  fast_hot, ibg=1e-10: peak_mv 118.8 (was 6.0 in run C4), code 134, done in 1.258 ms, settle
  error 1.6 mV. pd bench, fast_hot: 34.68 nA for the channel in power-down (34.56 before).
  Still open: typ and slow_cold at 100 pA are 0.5-0.6 mV from final at the rst_pr
  fall (the tail C_inp/gm_fb, about 0.2 ms at 100 pA); the pr_wake_error row (1 nA) is met.
- Wake clamp on lv devices only (the specification's device list has no thick oxide): the hv Mk
  out. An lv nFET clamp in series with an nFET switch on rst (2 x 0.15u/2u): A1_eff 10.4 at
  fast_hot, 100 pA overshoot 39 %, power-down share 2.77 nA (photoreceptor bench, fast_hot).
  Cause: such a stack leaks 1.3 nA at V_GS = 0 (channel current; 2.8 nA for one 0.15u/2u, hand
  DC run at fast_hot), and its leak in reset (c 10 mV above vss) differs from that in normal
  mode, so the amplifier's load changes at release and vout stepped 0.24 V; the rst gate drew
  2.3 nA in power-down. Fix: Mk as an lv pFET (source vout, body vdda) off with its gate at
  vdda (0.3-0.7 pA, 0.5-1 pS at fast_hot, hand DC run), driven by an inverter on c (Mip, Min)
  whose supply Mie cuts in power-down. Mk 0.3u/0.5u stalled the slow_cold levels run
  ("timestep too small" on vbp at 24.6 us); 0.15u/2u ran. photoreceptor bench (ibg=1e-9; typ /
  slow_cold / fast_hot): vfb_err_100p_mv -0.66 / +0.65 / +0.32, A1_eff 35.37 / 35.42 / 34.42,
  power-down share 0.079 / 0.014 / 0.582 nA, every row of that bench met; pr_loop rows met (reset PM at
  100 pA 84.0 / 85.4 / 83.2 deg); pd bench, fast_hot: 34.93 nA; channel, fast_hot,
  ibg=1e-10: peak_mv 118.8, code 134, done 1.258 ms, settle error 1.6 mV. pr_leak (20 samples):
  V_off sigma 1.04 / 1.06 / 0.82 mV, dc spread 2.95 / 2.98 / 2.95 mV. The typ sigma is over
  the row, but not from the clamp: with the clamp's devices last in the subcircuit, so that
  every other device gets the same mismatch draws, pr_leak at typ gives 0.947 mV with the lv
  clamp and 0.948 mV with the hv one (dc spread 2.426 both); the hv netlist as committed gave
  0.924. 20 samples fix a sigma only to about 16 %. Still open: typ at 100 pA is -0.66 mV
  (+0.53 with the hv clamp, -0.68 without one; not looked into), and the V_off spread below.
- Open: V_off spread over 20 samples is 0.84 mV at typ (row) but 1.19 mV at slow_cold (the plan's
  budget is 1 mV at every corner). Cause: the absolute width spread (4 nm) of Msw's and Man's
  overlaps, about 0.16 fA at slow_cold, over the 0.24 pS of conductance there. Levers: Ma and C_fb
  about 40 % larger (same tau), or a wider Man at half the voltage.
- V_off spread, attempt 1 (helper leak; pr_leak row pr_leak_offset_sigma). Cause found first by
  hand runs of the pr_leak deck at typ (seeds 1-30, mismatch on one group at a time): sigma 0.49 mV
  from the Msw stand-in, 0.48 from the Man stand-in, 0.41 from the receptor's own Mfb (its V_T
  lifts vfb over pd, and the Mfb stand-in, with its own draw, sees that V_GS), 0.13 Mfb stand-in,
  0.09 Ma; the vll generator 0.17, the level chain 0.21. g at typ is 1.13 pS, of which Ma is only
  about 0.5 (Man's channel and the overlaps the rest), so Ma 40 % larger alone gave g x1.18 and
  0.846 mV (hand run). Tried: Ma 1.93u/1.93u (g x1.33), C_fb 13u, C_inp 23.7u, C_ing 77.5u (C_fb
  and C_in x1.4, tau kept). pr_leak (signoff sim, ibg=1e-9, 20 samples): typ 0.837 mV (was 1.04,
  run C6), fast_hot 0.617, slow_cold 1.39 (missed; 1.06 before); V_off 1.33 / 0.05 / 0.73 mV, dc
  spread 2.95 / 2.98 / 2.95 mV. The first typ run lost sample 19 ("timestep too small" on erb's
  branch at 2.45 ms, settled state): the stand-in Msw's gate went through a buffer of vdda whose
  only current is that gate's fA, so the solver had to meet abstol on it; the gate now sits on
  vdda (nominal V_off 1.19 -> 1.33 mV and baseline sigma 1.04 -> 1.00 mV from that change alone,
  hand runs: the bench's numerical noise at typ). photoreceptor bench (typ / slow_cold /
  fast_hot): A1_eff 35.83 / 35.89 / 34.86 (35.37 / 35.42 / 34.42), rise 113 / 112 / 110 us (85 /
  84 / 84), tau_adapt 0.176 / 1.00 / 0.0278 s (0.168 / 0.953 / 0.0266), overshoot 0.53 / 0.27 /
  1.74 % and 0.74 / 0.07 / 6.34 % at 100 pA, every row met; pr_loop rows met (PM 73-117 deg, GM
  58-65 dB). Slow_cold is not mended, and its figure is not a design figure yet: g there is 0.3
  pS, so the stand-ins' whole signal is 2 fA over the 6 mV ramp, near abstol (0.1 fA); g reads
  0.14-0.46 pS across samples, and at abstol 1e-18 (hand run of the same 20 samples) single
  samples moved by up to 2.4 mV and sigma read 1.26 mV; the baseline at 1e-18 stopped (timestep
  too small on epq's and erb's branches). What follows: a leak balance that resolves fA at
  slow_cold (currents read at a DC point of the stand-ins, or a larger ramp) before any sizing for
  that corner; on the design side, a wider Man at a lower voltage would halve its share.
- V_off spread, the bench's own noise at typ (helper leak, hand runs and pr_leak runs): changes
  that touch nothing on vfb move the typ figure. The park stack's wire loads (next entry) took
  pr_leak at typ (signoff sim, ibg=1e-9, 20 samples) from 0.837 to 0.912 mV and its nominal V_off
  from 1.33 to 1.45 mV; single samples moved by up to 0.3 mV. The same 20 samples at reltol 1e-5
  in the deck (hand runs) read 0.862 and 0.884 mV, single samples within 0.13 mV. So attempt 1
  holds the row at typ (0.81-0.91 mV in every reading) but not the 0.85 mV aim with margin; the
  leak balance needs a tighter integration (reltol 1e-5 about doubles its run time) or a reading
  that does not integrate fA through 5 ms steps, before the last tenths of a mV can be judged.
- Crossing ss_cold_hiv, photoreceptor deck stopped at 24.6 us ("timestep too small" on vbp), on
  the netlist before attempt 1 (hand runs of that deck and netlist at ss models, 0 C). Cause: the
  en_b fall leaves the park devices' channel charge on the three nodes between Mpk1-4 (0.17-0.24
  V below vss), which held only their junctions; as vout rose those nodes moved in picoseconds.
  The run went through with en_b falling in 1 us instead of 10 ns, without the stack, with two
  devices in its place, or with 0.2 fF on each inner node; it stopped at vdda 1.29 and 1.32 V
  and ran at 1.26, 1.35 and 1.38 V. Attempt 1's sizes alone also ran it (at all five supplies),
  which says how narrow the edge was, not that it was gone. Tried: two 0.15u/0.5u in the stack:
  power-down share 1.52 nA at fast_hot (limit 0.75) and A1_eff 34.39; two 0.15u/0.13u: A1_eff
  34.82, share 0.564 nA (photoreceptor bench, fast_hot), kept out as the loads below suffice. Fix:
  wire loads of 0.2 fF on pk1-pk3 (R31: the inner nodes had none). photoreceptor bench
  (ibg=1e-9; typ / slow_cold / fast_hot / ss_cold_hiv): every row met, A1_eff 35.83 / 35.89 /
  34.86 / 36.13, tau_adapt 0.175 / 1.00 / 0.0276 / 1.04 s, power-down share 0.079 / 0.014 /
  0.582 / 0.019 nA; pr_leak at ss_cold_hiv (nominal) V_off 3.55 mV. Other inner nodes without a
  wire load (pe, pn, cs, m, pim, nc, vlm, vln, vlo) are not given one yet.
  pr_leak on the final netlist (20 samples): typ 0.912 mV (above), fast_hot 0.611 mV, slow_cold
  not measured: sample 9's current never crossed zero on the down ramp (i(vfbm) +0.07 fA at +3 mV,
  +2.3 fA at -3 mV); the other 19 give 1.03 mV. The slow_cold row stays open, and it waits on the
  bench's resolution (entry above) more than on the sizes.
- V_off spread, attempt 1 not kept (lead, run C8 on commit 8a5f939): with its larger capacitors
  the calibrating channel at 100 pA, slow_cold peaked at 32.0 mV (stretch row
  single_sector_peak_100pA, at least 60; 71.3 in run C6), its vfb error at the rst_pr fall 5.7 mV
  (1.6 before): pd's larger C_inp takes longer to pull down at 100 pA in WAKE. The same commit
  with the earlier receptor (channel bench, slow_cold, 100 pA) gave 71.4 mV. A specification row
  outranks the 4 % over the project's spread budget, so the earlier sizes stand, with the park
  stack's wire loads (ss_cold_hiv runs: photoreceptor bench at that crossing, every row met) and
  the pr_leak bench's Msw gate on vdda; pr_leak at typ then read 1.016 mV over 20 samples (bench
  run), and the row stays in signoff/pending.
- Open, crossings: the level chain's densities give X = vdda - vout a PTAT slope of about
  0.9 mV/K (0.53 V at ss_hot, 0.32 V at ff_cold), so at ss_hot vout is 0.55 V, Man's drain must
  sit 14 mV above vss, its sink goes to triode and loads vout: A1_eff 20.6. Lever: balance the
  chain's current densities (pFETs sparser, Nf denser) or a third pair. Sizing alone proved
  weaker than that: the section on the single-sector peak at ss, 1.08 V, 70 C, below.

- nFET-input amplifier (first cut): vout sat at 0.10-0.24 V at fast_hot (sg13_lv nFET V_GS at
  10 nA is 0.13 V at tt, 0.20 V at ss and 0.035 V at ff 70 C), the cascode had under 100 mV, the
  nFET reset switch sat at V_GS = -0.15 V and leaked hundreds of pS across the adaptive element:
  A1_eff -4.6 and A2_eff 1.0 at fast_hot. Fix: pFET input device on pd, so that pd and vout sit
  at vdda - V_SG and track the supply (vout about vdda - 0.41 V at 1 nA at every corner).
- Mfb drain straight at vdda: the gate-drain overlap pushed about 110 fA into vfb at fast_hot
  and vout ran off by 0.77 V. A drain shield helped at 1 nA but put Mfb in triode; the second
  cut takes the drain through an enable pFET and sizes Mfb 0.3u/4u (gate current follows the
  channel charge and overlap: 1u/1u leaked 4x more).
- A transient started from a failed operating point kept 1 pS gmin shunts on every node, which
  looked like a 345 fA leak on vfb. Fix: the block transients start with uic from power-down.
- C_in all to vss: reset-mode ringing of 300 % at 1 nA and 1200 % at 100 pA (R13). All of C_in
  to pd killed the ringing but made the wake 483 us; a split (part to pd) gives overshoot <= 8 %.
- The adaptive pFET alone as the reset switch: tens of Mohm on-resistance kicked vout 100-300 %
  above vfb in reset. Fix: a switch in parallel; lengthening it to 1 um grew the release step to
  13 mV and was reverted; a complementary pair brought the release step from 5.7 to 0.3 mV.
- A diode under the input nFET to lift the output: typ 0.90 V, slow_cold at the rail, fast_hot
  still 0.31 V (two thresholds stack their spread). Reverted in favour of the pFET input.
- pFET input at l = 40 um: vout at 10 nA was vdda - 0.24 V; l = 120 um gave wake 386-400 us and
  A1_eff 24.9 at fast_hot; l = 80 um kept.
- Antiparallel pseudo-resistors as the adaptive element: with the well on vout tau was 7 ms at
  typ (A1_eff 17.7); with the well at vdda A1_eff fell to 1.7 at fast_hot (subthreshold current
  spreads about 100x over corners). The second cut uses a small pFET's gate-oxide current as the
  conductance (spread about 6x).
- R11 still unmet after these attempts: Mfb's gate current (about 7 fA at typ, 90 fA at
  fast_hot) flows on vfb, and any element gives |vout - vfb| / tau = I_leak / C_fb, so 10 mV with
  tau >= 0.2 s needs I_leak <= 3 fA at fast_hot with C_fb = 61 fF. Open, with its best figures
  in signoff/pending.
- Readout replica sink as a bare NU at V_DS 0.6-0.9 V sank about 20 % too much (vref 7-17 mV
  above vout). Fix: an NU cascode on vcas over the sink.

### Single-sector peak at ss, 1.08 V, 70 C (issue 14; rows single_sector_peak_slow_hot, pr_a1_eff)

Figures from `signoff sim` runs of 2026-12-23 (the channel at `--corner slow_cold --at
temp=70`, i.e. ss, 1.08 V, 70 C with the slow corner's passives, written ss_hot below; the
photoreceptor, pr_leak, pr_loop and flicker benches, the crossing corners from a configuration
kept outside the repository), unless a hand run is named. typ / slow_cold / fast_hot.

- The miss, on the netlist of run C10: channel at ss_hot, peak 49.5 mV (at least 60), code
  117, err 0. Cause, by a hand change: with the vll generator's sink stack replaced by an ideal
  1.3 nA source (vll free to go below vss) the photoreceptor bench gave A1_eff 36.0 at ss_hot
  (20.6 with the stack) and the channel peaked at 145.9 mV. The whole loss is the stack out of
  saturation (vll 32 mV) loading vout through Mnu; vrcp at 0.546 V costs the +10 % step nothing.
  The same run's settle error is 7.7 mV, so calibration_time does not hold there either: the
  readout's V_off at that crossing (8.2 mV; crossing-readout-ss_hot), not looked into here.
- Why sizing of the level chain cannot simply remove the 0.9 mV/K slope of X = vdda - vout: for
  four weak-inversion drops each falls as (V_ext - V_GS)/T, so X's slope is (X - X_ext)/T with
  X_ext about 0.13 V (from the drops' measured slopes at ss, 0 and 70 C: Mpi -0.73, Pin -0.51,
  Nf -0.96, Mfb -1.23 mV/K). A density change moves X and its slope together; a uniform shift
  trades the slow-hot bottom for the fast-hot top (flicker headroom, above).
- Attempt 1, the generator decoupled from vout: Mnu as a pFET source follower (10u/1u, gate on
  vout), and Man's well on vdda (without it A1_eff fell to 33.1 at fast_hot: Man's channel was
  0.085 of the 0.30 nS on vout there, op runs with vout and vfb forced). Photoreceptor bench
  A1_eff 36.7 / 36.9 / 34.8, 36.6 at ss_hot, every row met, V_off -1.3 / -1.9 / +1.4 mV.
  Not kept: the generator's collapse had also been limiting how far vrcp falls after a release
  at the flicker's crest and a -10 % global step. Decoupled, vrcp fell to 0.43 V at typ
  (flicker_window_lo -71.5 mV, +1.6 before) and, with the follower's well on vdda, to 0.29 V at
  slow_cold, out of the array's window: flicker_global_ratio 0.569 (at most 0.25; 0.083 before).
  With the well on u the slow_cold run stopped (timestep too small on ibias at 9.2 us). A
  five-transistor follower buffering vout for Mnu gave the same A1_eff at fast_hot (33.1) and a
  power-down share of 0.95 nA (at most 0.75).
- Attempt 2, the set point raised: Nf 1.1u/11u and Mpl 0.15u/60u, X 70 mV lower at typ and 88
  mV at fast_hot. ss_hot A1_eff 34.8; flicker_window_lo +24 mV at typ, -75.7 at slow_cold. Not
  kept: at fast_hot vout sat 0.29 V under vdda, A1_eff 32.4 (at least 34), 28.9 at ff_cold, and
  the fast_hot rel = 1 flicker run stopped (timestep too small on ibias at 48 us).
- Attempt 3, the set point shaped over process by short-channel devices, whose V_GS spreads more
  over process: Nf 10u/0.13u with Mnu 10u/0.3u (X 60 mV lower at ss_hot, 24 mV higher at
  fast_hot): channel peak 102.5 mV at ss_hot and every channel row met at the three corners
  (peaks 125.0 / 114.4 / 126.9 mV, 116.5 at slow_cold and 100 pA), but pr_dc_spread 6.2 mV at
  typ (at most 4.7: a 0.13 um device's length spread). Four 30u/0.13u in series kept the shaping
  at a spread of 2.6 mV but moved slow_cold by -89 mV: V_off 4.0 mV there (hand run with a
  wider ramp; the bench's +-6 mV ramp found no crossing, so the row was unmeasured) and A1_eff
  28.0 at ss_cold_hiv (Mus left with 141 mV); a short Mnu stack (4 x 40u/0.13u) that mended
  V_off took slow_cold's A1_eff to 30.0. Not kept.
- Kept: the chain's own two levers, sized for ss_hot: Nf 2u/4.2u (W/L 0.48 for 0.67: vout 20 mV
  higher) and Mpl 0.15u/120u (for 150u: the generator's drop 20-30 mV smaller), so vll sits at
  51 mV at ss_hot and the collapse still starts close to where it did at typ and slow_cold (Mpl
  at 100u alone gave flicker_window_lo -9.2 mV at typ). Channel peak 74.8 mV at ss_hot;
  125.7 / 116.7 / 126.0 mV, 127.0 / 97.1 / 117.7 at 100 pA, 146.4 / 133.5 / 155.8 at 10 nA;
  photoreceptor A1_eff 35.4 / 35.4 / 34.3, 25.4 at ss_hot; V_off 1.43 / -0.77 / 0.98 mV, 4.90
  at ss_cold_hiv (limit 5); pr_leak_offset_sigma 0.89 / 1.23 / 0.76 mV; pr_dc_spread 3.16 mV;
  flicker_window_lo +6.2 mV at typ, -82.1 at slow_cold; flicker_window_hi about 10 mV further
  out at each corner (-98.0 / -44.1 / -120.5 mV; -89.6 at slow_cold and 10 nA);
  flicker_global_ratio at most 0.063.
- Bench, mc deck on the kept receptor: run C11 (a clean clone of bbdf65e) lost three of 50
  samples to "timestep too small" on ibias: sample 4 in the supply ramp (6.8 us), sample 20 at
  a clk_cmp rise of the SAR run, sample 21 at the SAR run's operating point. Hand runs of those
  samples without KLU ran all three; the 50 samples without KLU then lost sample 29 at a
  clk_cmp rise (0.285 ms). With the bench-only time points moved from 2-0.5 us before each
  clk_cmp rise to 0.3 us before to 1.2 us after it, samples 20 and 29 ran in hand runs and
  all 50 ran (signoff sim mc --samples 50, 23.5 minutes on eight cores; 23.0 without the
  moved points). Kept: the default solver and the moved points.
- Still open: pr_a1_eff at ss_hot, 25.4 (at least 34; crossing). The generator cannot follow
  the ideal vll = 2 vfb - vdda there (13 mV); the levers left are a level X with a smaller
  temperature slope than four weak-inversion drops give, or a floor on vrcp at the array's
  window that is not the generator's collapse, so that the generator can be decoupled.

### -10 % single-sector step at ss, 1.08 V, 70 C (issue 17; row single_sector_peak_neg_slow_hot)

Figures from `signoff sim` runs of 2026-12-23/24 on the extracted array (channel, flicker) or
the schematic (photoreceptor, pr_leak; crossing corners from signoff/crossings.toml), unless a
hand run is named; ss_hot is ss, 1.08 V, 70 C with the slow corner's passives. X = vdda - vout
at 1 nA, G = vout - vll (the vll generator's drop), typ / slow_cold / fast_hot.

- The miss, on commit 17e2a48: the channel at ss_hot, -10 % on sector 0, peak 49.6 mV (at
  least 60; the +10 % step 74.8 mV); 135.7 mV at 100 pA, 97.3 mV at 10 nA. Cause: vrcp rests
  at 0.568 V with vll at 51 mV; a -10 % step drives vll into the sink stack's collapse, where
  Mnu turns the stack's lost current into current into vout. A hand sweep of Mpl's length at
  ss_hot (photoreceptor bench deck, -10 % step read 0.6 ms after it): vll at rest 51 / 84 /
  106 / 141 / 171 / 197 mV gave steps of -66.9 / -72.4 / -78.8 / -90.6 / -101.3 / -109.9 mV
  (A1_eff 35 would give about -126). A -10 % step needs vll at rest near 0.15 V there.
- The same weakness at a sign-off corner, found on the way: slow_cold, 100 pA, -10 % gave
  49.1 mV on commit 17e2a48 (channel, --at ibg=1e-10 --at step=-0.1; vrcp rests at 0.531 V,
  vll 74 mV), on the same floor. No row runs -10 % at 100 pA (pending: slow_cold-100pA-neg).
- Not kept 1, Mpl alone (0.15u/40u): vll 107 mV at ss_hot, step -78.7 mV, A1_eff 33.6; the
  floor fell everywhere: flicker_window_lo at typ -17.2 mV (+6.2 before), slow_cold -102.5.
- Not kept 2, Nf in its own p-well (2u/4.2u, bulk on s2): the body effect had made X fall with
  vdda; without it X rose 120-160 mV (630 mV at ss_hot) and fell by 29 mV from 1.08 to 1.32 V
  at ff (59 mV on the substrate). A narrow Nf near moderate inversion then brought X down and
  shrank its spread over process and temperature: two fingers of 0.15u/44u gave X 444 / 406 /
  403 / 401 mV at ss_hot / typ / slow_cold / fast_hot, 365-434 mV at the crossings (299-511
  before).
- Not kept 3, that Nf with Mnu built the same way (two 0.15u/20u fingers in their own p-well
  on vout) and Mpl 0.15u/160u, so that G follows X: step at ss_hot -104.5 mV, A1_eff 35.1
  there and at least 34.4 at every crossing, V_off -3.4 to +4.9 mV; but flicker_window_lo at
  typ -9.5 mV. G at typ was as before (437 mV); Mnu's substrate body effect, which had raised
  G as vout falls and so sharpened the floor, was gone.
- Not kept 4, the level 13 mV higher at typ (Nf two 0.15u/56u) and Mpl 0.15u/200u (G 456 mV
  at typ): flicker_window_lo +5.5 mV at typ and step -102.7 mV at ss_hot, but the generator
  stood 29 and 57 mV over X at slow_cold and ss_cold_hiv, where Ma conducts 0.2 pS, and
  pr_leak found V_off outside its +-6 mV ramp there.
- Tried on operating points only (no bench): Mnu on the substrate (0.15u-3u wide) put G at
  ss_hot 50-100 mV over typ's; Mpl as two weak pFETs in their own wells put it 3 mV under
  typ's but 50 mV over it at slow_cold and ss_cold_hiv and 95 mV under it at ff_hot_lov.
- Attempt 5, not landed: attempt 4 with Msw 0.17u wide (0.15u): at 3 % per 10 mV, Man's pull
  at the generator's 30-80 mV over X meets the wider overlap's push. The two p-wells went in
  first as the kit's isolbox (ring at vdda): its diodes stopped the photoreceptor bench's
  power-up at ss_cold_hiv (timestep too small in xisonf at 24.7 us) and mc sample 35, and leak
  2-8 pA at 70 C; they then stood as the wells' junction capacitance to the ring (190 fF on s2,
  70 fF on vout, to vdda). On that netlist (commit d9f7424): every photoreceptor row met at the
  nine corners of notes/crossings.md with the photoreceptor bench's en edges at 100 ns (10 ns
  stopped ss_cold_hiv 4.7 us after en); V_off 0.68 / 1.38 / -0.12 mV, 3.90 at ss_cold_hiv,
  -3.83 at ff_hot_lov; X 392 / 392 / 384 mV, 429 at ss_hot, 352-414 at the other crossings;
  A1_eff 35.5 / 35.2 / 34.6, 35.0 at ss_hot, 34.2 at ss_cold_hiv; pr_leak_offset_sigma 0.696 /
  1.355 / 0.603 mV; pr_dc_spread 2.58 mV at typ. Channel: -10 % at ss_hot 112.4 mV, +10 %
  138.9 mV; slow_cold +10 % 115.7 mV, -10 % 136.6 mV, at 100 pA 118.8 / 119.9 mV; -10 % at
  ss_hot and 100 pA 57.4 mV. Flicker (steps of 10 us at most; 20 us stopped a slow_cold 10 nA
  run on an intermediate netlist): flicker_window_lo +5.6 mV at typ, -74.2 at slow_cold (-82.1
  in run C12); flicker_window_hi -107.4 / -64.7 / -111.1 mV (-98.0 / -44.1 / -120.5);
  flicker_window_hi_10nA -128.9 mV (-89.6): vrcp rests 54 mV higher at slow_cold.
- Why it did not land: run C14 (a clean clone of d9f7424) lost mc samples 20, 22, 42 and 49 at
  0.19-0.20 ms and flicker_trim's 180-degree phase at the second clk_cmp rise (0.336 ms),
  timestep too small on ibias. With s2 held near vdda by the well's capacitance the amplifier
  turns on about 70 us after en, abruptly, and the eight wake clamps engage. Run C15 (3536e6c,
  the start-up train of benches/startup.sp lengthened from 80 to 160 us and flicker_trim's
  time points moved to the mc deck's) ran those, but lost the nominal mc runs with 20 and
  50 us edges, flicker at typ with release at the trough and wake_long, all at 0.19 ms. Hand
  runs of the start of C15's 20 us mc run (0.3 ms): with s2's capacitance to vss (the ring tied
  to the well, 60 fF; or both rings so) no stop with either train; but with s2 on vss the
  channel at slow_cold and 100 pA peaked at 42.7 mV for +10 % (49.3 for -10 %): vrcp0 stood at
  0.92 V at 1.9 ms with vfb at 0.62 V, the amplifier on from en and the receptor not
  recovered before the step. No variant ran clean and kept the 100 pA rows within the session;
  the receptor of 17e2a48 stays.
- Levers left: the s2 well's junction capacitance is what moves the amplifier's turn-on (a
  smaller well: one 0.15u/28u finger, about half the capacitance, at twice the V_T spread; or
  s2 pulled to a defined level in power-down); or a floor that is not the generator's collapse,
  placed by absolute level, so that G can follow X without setting the floor (attempts 1-4
  show the floor and the cancellation pull G apart at typ and ss_hot).

## fa_ota, antibump, mirror

- Antibump outer devices 1u x 10u against middle 3.2u x 2u: alpha 1.7-2.2 (the lv nFET's current
  per square depends strongly on W and L); 0.3u x 30u against 1.6u x 4u drifted 2.6-3.3 over
  corners. Fix: outer devices from one 0.5u/5u unit and the middle from 5 um-long fingers; middle
  fingers of 0.30-0.35 um gave alpha 3.8-6.0 (narrow width), 0.4 um kept.
- A single middle stack (v1 below, v2 on top) put the bump centre 5 mV off: only the top device
  gains current by DIBL. Fix: two crossed stacks in parallel.
- Outer devices as 4 units in series: a 100 mV common-mode step moved I_sum +0.40 % (typ) and
  +0.50 % (fast_hot); 2 units gave -0.44 to -0.90 %. Fix: 3 units, -0.19 to +0.24 %.
- A single-finger pFET over 20 um wide needed more V_SG than a 20 um one (0.303 against 0.222 V
  at typ). Fix: 20 um fingers.
- Plain 5-transistor fa_ota: systematic offset 1.85 mV (typ), 5.0 mV (fast_hot), 7.4 mV at vin
  0.55 V (fast_hot), from the lv devices' output conductance. Fix: self-cascoded devices,
  <= 0.72 mV over the input window.
- fa_ota at 0.5u/24u nFET and 1u/12u pFET: per-follower sigma about 1.5 mV; nFET to 0.75u/36u;
  a 1.5u/18u pFET then slowed the mirror pole (tau_vavg 1.1 us); 1.25u/15u kept.
- Second round for an input window of 0.30-0.65 V (wide 9u/0.5u units, a matched pFET diode
  for the middle legs): it met its targets at typ, but the photoreceptor's second cut moved vrcp
  to 0.60-0.93 V in the same hour, so the first round's array (designed for 0.55-1.0 V) was kept.
  Measured on the way: with one-device outer legs of 6u/0.5u, alpha 2.4-3.4 and I_sum -2 to -8 %
  per 100 mV (DIBL); an nFET holding the middle drain at isum gave +0.7 to +8 %. Only its mirror
  change was kept: the diode-side pFET switch gated by en_b (the mirror's power-down current at
  fast_hot from 4 nA to 0.64 nA).

- Mirror start-up (issue 6, lead, found in CI's run of 2026-12-22 once the channel started from
  zero supplies): at slow_cold the channel trimmed to 8'hFF with err = 1 and vout stayed near
  0 V in reset until the SAR: I(iro) from the mirror was -30 pA. The pFET cascode's bias
  (diodes xpd1, xpd2) was sunk by xn3, a copy of the output side's nd; with nd low the
  cascode's gate sat at vdda, the copy was off and nd stayed low: a zero state that leakage
  breaks at typ and fast_hot but not at slow_cold. A start-up run from power-down on the mirror
  bench showed it: -99.9 % of gain 150 us after en_b falls. Attempts: (1) xn3 on the tails' line
  (a fixed I_T/4): starts, but the fast_hot gain error rose from 1.5 % to 4.3 % (the copy's V_SD
  must follow the diode's at fast_hot, where the diode's V_SG is 0.1 V); (2) xn3 fed from an
  I_sum/4 input-side copy into a diode: 3.1 %; (3) xn3 kept, a start-up nFET on vpc gated by a
  node that is high only while nd is low: 3.7 % with its source at vss (an lv nFET at V_GS = 0
  leaks nA at fast_hot), 3.0 % with two in series. Fix: the start-up nFET's source on cbx, the
  cascode-bias stack's top (sunk from the input side, so it conducts at start-up; running, its
  V_GS is about -0.15 V): gain error -1.3 to +1.7 % over the corners, start-up within 150 us at
  slow_cold (row mirror_startup).

- Row ab_delta_pm_neg (R30), three attempts (antibump helper). Figures from `signoff sim
  signoff/specring.toml antibump` with the trial cell in place (out folders under
  /tmp/h-antibump/, not kept); start: -19.25 mV at slow_cold, alpha 3.91 / 4.26 / 4.57.
  Check of the lead's analysis: the sech^2 form with the fitted alpha and U_T/kappa gives the
  deck's figure within 0.25 mV (-19.0 against -19.25), and alpha near 3.5-3.6 is needed. But with
  the step fixed in mV (the deck's replica, like the receptor, does not follow the cell), a wider
  bump makes delta worse, not better: the sech^2 form at alpha 3.9 gives -23.25 / -19.25 /
  -16.25 mV for U_T/kappa of 24 / 29.7 / 40 mV (delta_x grows faster than the step).
  (1) Middle fingers 0.37 um (w 1.11u): -19.75 mV at slow_cold, exactly the limit; alpha 3.57 /
  4.07 / 4.52, ab_cm_share -0.245 / -0.012 / +0.193 %, offset sigma 1.11-1.13 mV, headroom 320 mV,
  delta_neg -21 (typ) and -23.25 (fast_hot); array figures from the old layout. Every row holds,
  but with no margin on this row and 2 % on ab_alpha at slow_cold (design alpha 4, the
  architecture's Blocks table). Not adopted; spice/antibump.sp unchanged.
  (2) Narrower bump by deeper weak inversion: outer 4 x 0.75u/2u, middle 3 fingers 0.43u/2u:
  -19.75 at slow_cold, but alpha 5.29 and ab_cm_share +0.49 % at fast_hot (the 2 um fingers'
  alpha climbs with temperature). Wider devices alone narrow the bump at most to 28.6 mV at
  slow_cold (8x width) and cost the outer drains' headroom (297 mV at 2x, 246 mV at 8x, row 300).
  (3) Corner-flat alpha from middle fingers as wide as an outer unit (2 x 0.5u): alpha 3.37 /
  3.25 (slow_cold / fast_hot, both under 3.5), ab_cm_share +0.34 % at fast_hot; -19.75 at
  slow_cold. With 0.55 um fingers alpha 3.77 (slow_cold) and -19.25 mV. Equal widths level alpha
  over corners but put its highest value at slow_cold, where the row is tight.
  Cause: in this cell the tolerated offset at slow_cold moves only with alpha (about 0.25 mV per
  0.15 of alpha) and with kappa, which is already near its weak-inversion floor (U_T/kappa 28.6
  against 29.7 mV); -19.75 mV needs alpha at or below about 3.6 at slow_cold. What follows: the
  row needs a larger step at vrcp (A1_eff) or a rule with the measured sigma_delta; not this cell.

### Layout (fa_ab_array, layout/fa_ab_array.py)

- The script took a multi-finger PCell's w as its finger width: the middle devices (w 1.2 um,
  three 0.4 um fingers) got their source and drain links and top gate pads 0.8 um too high, and
  LVS found every vrcp port shorted to vavg (v1 and v2 joined in each antibump half). Fix: the
  finger is w/ng high.
- The follower's vin drop (Metal3) fell on the same x as the antibump row's v1 riser; the
  script's own collision check stopped the build. Fix: the drop moved along its track.
- LVS: six of the eight follower wells not on vdda: the well-tie Metal1 stopped 0.3 um short of
  the next half. Fix: the rail spans the whole pitch.
- DRC: pSD of the two pFET cascodes 0.26 um apart (pSD.b, 0.31), Metal2 area and notch at the
  cascode-gate via stack (M2.d, M2.b), tie strips at the array ends not enclosed by pSD
  (pSD.c1). Fixes: one pSD over the follower's four pFETs, a larger Metal2 pad, pSD 0.1 um past
  the strip ends.
- First extraction: vavg carried 315 fF of wiring and tau_vavg (benches/array.sp) was 1.43 /
  1.38 / 1.39 us at typ / slow_cold / fast_hot and 1.51 us at ss_hot (fa_tau_vavg limit 1.5 us;
  schematic 0.84 / 0.83 / 0.80 us, 0.96 us at ss_hot). isum lay next to vavg (33 fF between
  them) and vrcp0 next to vbn_fa (31 fF), with 0.7 um track pitch. Moving the pFET cascodes
  beside the input cascodes (vavg's local Metal2 from 20 to 6 um a follower) and a 1.0 um pitch
  gave 1.34 us at typ; vss shields between all vrcp tracks and a free slot between isum and vavg
  then gave 1.05 / 1.04 / 1.00 us and 1.20 us at ss_hot, with vavg at 283 fF. A second free
  slot between isum and vavg changed nothing (1.0506 against 1.0512 us), so the step came with
  the shields; which coupling (vrcp0 into the bias line or into vavg) slowed vavg was not
  separated by a run.

## bias, trim_dac, strongarm, cal_fsm

- NU diode lines against units at V_DS 0.3 V: the lv nFET's current rises about 25 % from V_DS
  0.3 to 0.6 V, and at fast_hot V_GS(NU, 10 nA) is 56 mV, so a diode is itself near triode.
  Partial fix: copies cascoded off a two-diode master stack (pFET lines 10.2 / 10.0 / 11.2 nA);
  the nFET lines are still 12 / 11 / 16 nA (open).
- vcasn from weak diodes tracked V_T, not U_T. Fix: an NU replica diode over a triode stack of
  0.15u/10u devices; six gave 164 mV of sink V_DS at fast_hot, seven about 185 mV everywhere.
- Bias power-down current 8 nA at typ from the gate current of long nFET pull-downs with their
  gates at vdda (0.5 nA/um2 at typ, 4.4 nA/um2 at fast_hot). Fix: no pull-downs (each line's
  own diode pulls it down once its feed is cut) and small on-gate areas: 0.13 nA typ, 2.5 nA
  fast_hot.
- DAC foot switches at fast_hot: an lv nFET at V_GS = 0 leaks as much as the small bits (bit 0
  reads 0.46 LSB, DNL 5.2 LSB). Open; proposed fix: steer each bit between iro and vdda.
- DAC swept by a PWL at 20 us a code: the low bits' long series stacks settle far slower (bit 0
  read as nothing). Fix: static codes by alterparam, all 256 codes built from the bit currents.
- DAC I_LSB 70 pA: the cells run at V_DS 0.45 V while the reference diode sits at V_GS. Fix: the
  reference fed 7.2 nA instead of 8 nA (63.9 pA).
- NAND SR latch straight on the StrongARM outputs: its input capacitance depends on the last
  decision (30-100 mV of hysteresis). Fix: two-inverter buffers per side.
- StrongARM offset 4.2 mV sigma with a 6/1 pair and 1/0.5 latch; 12/1 with a 4/1 latch gives
  2.7-3.0 mV (open against 2 mV); 2/2 latch nFETs or 0.3/1 buffers made it worse (4.4 mV).
- The kit's tie cells hold a floating internal node that stalls ngspice's time step. Fix: RTL
  written so that no constant remains (the first synchroniser flop samples arst_n).
- The comparator as a B-source of the code pins (instantaneous feedback) stopped the time step.
  Fix: decisions from a PWL in the FSM-only deck; the channel runs the real StrongARM.
- The FSM alone on transistors (benches/fsm.sp, now removed): done never rose at typ (a cycle
  counter jump from 10 to 12 in WAKE) and slow_cold stopped with "timestep too small"; 3-5 min a
  corner. The channel bench covers cal_fsm on transistors instead (see the channel notes).

## Channel (lead)

- Channel transient with the stdcell FSM: "timestep too small" at a clock edge, on pd0
  (0.35 ms), on the bias DAC stack (0.63 ms), on en_b (0.17 ms), with method=gear and reltol
  1e-4 or 1e-3. Trapezoidal integration, slower clock edges and a smaller gmin did not help
  (trapezoidal and reltol 1e-3 alone stopped earlier). Fix: cshunt = 1 fF on every node with
  reltol 1e-3 and abstol 1e-14 in the FSM decks.
- The mc deck's first timing (0.2 ms pulses every 0.4 ms) gave single-sector peaks of 2-18 mV at
  typ on the nominal sample: the readout's step response takes about 0.5 ms (vout +42 mV 0.3 ms
  after the step, +87 mV after 0.9 ms). Fix: 0.6 ms pulses every 1.4 ms.
- The channel with the bench clock's 5 ns edges: done rose at 0.55 ms, the FSM raced through its
  states (and the FSM-only deck showed a counter jump 10 -> 12 in WAKE); 1 ns edges still stopped
  with "timestep too small". With 0.2 ns edges (a pad buffer's) the sequence ran. Slow clock
  edges let the flops' master and slave latches both conduct at once: the datasheet states that
  clk needs sharp edges at the cal_fsm pin.
- The same channel at reltol 1e-3 (to halve the run time): WAKE lasted 8 cycles instead of 16
  (rst_pr fell at cycle 9.7) while SETTLE, SAR, HOLD and RELEASE kept their lengths; at reltol
  1e-4 the sequence matches the RTL (rst_pr at 16.7, rst_ro at 37.7, done at 39.7 cycles). The
  FSM decks stay at 1e-4 (13 min a channel run at typ) and the row calibration_sequence guards
  the done time.
- The SAR with the first readout (C_in2 2.58 pF, 20 nA amplifier): code 31 against 63 from the
  mc deck's separate trial runs, and vout 76 mV below vref after release. The readout in reset
  took 62 us to settle to 90 % after a code change, two SAR cycles; the residue was amplified by
  A2 at release. Fix: readout divider halved and amplifier current doubled (16 us).
- The channel's 100 pA run printed the 1 nA figures: the deck body's default .param ibg came
  after the header's. Fix: channel.py writes the row's ibg last, as signoff does.
- Power-down current at fast_hot 190 nA against 50 nA: 154 nA of it in the bias block's en_b
  driver, feeding the gate current of the long park and clamp nFETs (gates on en_b = vdda in
  power-down; about 21 um2 of gate in the receptors and the readout, 4.4 nA/um2 at fast_hot).
  Open: smaller gate area or pFET parking (signoff/pending).
- The whole channel's operating point failed at slow_cold ("timestep too small" at the initial
  timepoint, on ibias). Starting from zero supplies ramped over 10 us with uic instead stopped at
  typ inside the ramp (on ibias, at 2.1 us) and left the FSM idle at slow_cold (done never rose),
  so it was dropped. Operating-point-only runs at slow_cold: gmin 1e-10 and 200 gmin/source
  steps failed; itl1 = itl6 = 1000 (more Newton and source-stepping iterations) converged, and
  the FSM decks use it.
- Stretch row single_sector_peak_100pA at fast_hot, 6.0 mV in run C4. Attempt on the channel
  (R26 lets WAKE grow to 32 cycles): cal_fsm with WAKE_LAST 31 (5-bit counter) in a scratch
  worktree, its RTL in the channel's d_cosim, `signoff sim ... channel --corner fast_hot --at
  ibg=1e-10` (2026-12-22): peak 5.94 mV, code 128, err 0, done at 1.746 ms, baseline_post
  8.7 mV (59.8 mV with WAKE 16). The rst_pr fall moves from 0.55 to 1.04 ms after en, but the
  receptor's 100 pA wake at fast_hot takes 1.88 ms (photoreceptor deck, wake_100p_us; its
  vfb error at the 0.55 ms fall is -93 mV): a vfb error e at the fall puts A1_eff * e on vrcp, so
  the receptors still start far from their rest and the sector's step is lost. A WAKE long
  enough (about 60 cycles) breaks the 2 ms calibration row. The same WAKE 32 at typ, 1 nA: code
  125, peak 125.6 mV, baseline_post 0.15 mV, the settled baseline 0.6777 V, as with WAKE 16
  (code 125, 0.145 mV, 0.6777 V): a longer WAKE leaves code and offsets unchanged (R4). Not
  adopted: the fix has to be the receptor's wake.
- With the receptor's wake clamp, mismatch sample 4 of the mc deck at typ stopped in the supply
  ramp ("timestep too small" on ibias at 6.93 us, vdda at 0.42 V; CI run on commit 5cf8191,
  stopped early for it): the clamp's devices move the kit's mismatch draws, and the ramp, with
  every block in weak inversion, is where Newton had stalled before. The same deck with a
  bench-only train of time points every 0.5 us through the ramp runs to its end (hand run of
  that sample's stimulus transient). Fix: the train in benches/startup.sp, beside the bias
  start-up's.
- Row channel_run_time (R10, wall time of a channel run at most 20 minutes) failed in the CI
  run of commit 8fdee7c on this machine: 21.1 / 22.6 / 24.3 minutes at typ / slow_cold /
  fast_hot, 1 nA, with eight benches on eight cores, where run C4 had it met. The wake clamp
  costs about 7 % (the mc deck's stimulus transient of sample 8 with the old and the new
  receptor side by side: 242 and 258 s, 3278 and 3264 time points); the rest is the machine's
  load at the time (mc samples took 5.5 minutes against 1.94 in run C4). A wall-time gate
  judges the machine, not the design, so the budget is printed by scripts/run_times.py and
  what is over it is listed in signoff/pending; the row was dropped.
- R4 (review: the channel logs vfb at the rst_pr edge; a longer WAKE leaves code and offsets
  unchanged), helper r4, 2026-12-23. The channel's vfb error was first to come from its
  transient alone: the change over the last WAKE cycles and a geometric extrapolation of the
  rest of the approach. At typ, 1 nA (`signoff sim signoff/specring.toml channel --corner typ
  --at ibg=1e-9`, the deck writing only the vfb waveforms) vfb moved by +51.7, +0.85, -9.6,
  -7.2, -2.6, -0.56, +0.39 and -0.18 uV over the last eight cycles before the fall: a ringing
  tail at the solver's sub-uV level, not a decay, so no extrapolation holds there. Fix: the
  error is read against the operating point of the core active and in reset (en, rst_pr,
  rst_ro high, 8'h80, the same background), as the photoreceptor deck reads its own against
  the settled level; the last-cycle change is printed beside it (vfb_wake_dv_mv). That
  operating point first came through echo in six digits, 1 uV steps at 0.78 V (typ, 1 nA run:
  vfb_wake_err_mv -0.001461); it is printed in twelve now.
- R4, the longer-WAKE bench (wake_long: the core from power-down, WAKE 16 and then 32 cycles,
  the SAR as the mc deck drives it, the release): its first run (`signoff sim
  signoff/specring.toml wake_long --corner typ --at ibg=1e-9`) stopped with "timestep too
  small" on the trim DAC (xdut.xdac.cb1) at 1.199 ms, at the sixth code change. The mc deck's
  5 ns code edges reach the alter through $& substitution in six digits, 10 ns steps at 1-2
  ms, so the edge became a step. Fix: 0.1 us code edges (the DAC settles in microseconds, a
  cycle is 30.5 us).
- R4 built (pending review-R4-100pA), runs of 2026-12-23 (`signoff sim signoff/specring.toml
  channel --corner C --at ibg=I`, one run each; typ at 1 nA with the six-digit operating
  point above). vfb_wake_err_mv, the largest of the eight receptors' errors at the rst_pr
  fall (0.556 ms after en), typ / slow_cold / fast_hot: 1 nA -0.0015 / -0.0002 / +0.0026 mV
  (row channel_wake_error, +-0.1 mV: met); 100 pA +1.00 / +1.63 / +0.29 mV (stated, R26; the
  photoreceptor deck's own 100 pA figures are -0.66 / +0.65 / +0.32 mV, its bias emulated);
  last-cycle changes at 100 pA -0.23 / -0.36 / -0.087 mV; 10 nA typ / slow_cold / fast_hot -0.0012 /
  -0.0008 / -0.0032 mV. The wake_long bench at typ, 1 nA (`signoff sim signoff/specring.toml wake_long
  --corner typ --at ibg=1e-9`), with steps of at most 5 us: code 125 after WAKE 16 and after
  WAKE 32 (code_diff_lsb 0), vout - vref after the release 0.1495 and 0.1461 mV (base_diff_mv
  -0.0034), sector offsets vrcp_k - vavg moved by at most 0.0009 mV; sector 0's vfb at the
  fall -0.0011 / -0.0010 mV from its operating point in reset. Rows wake_long_code and
  wake_long_baseline: met. Its cost is over the 5 CPU-minutes it was given: 7.0 CPU-minutes
  with the mc SAR run's 2 us steps (same code, base_diff_mv 0.0002), 6.0 with 5 us (one
  ngspice thread, 2026-12-23, load 8-13 on eight cores). Not mended: the two transients
  share their first 0.65 ms, which a deck cannot hand from one run to the next.

## strongarm (second round, lead)

- nFET input pair 12/1 with a strong tail (two 1/0.5): offset sigma 3.0 mV over 10 samples at typ
  (limit 2 mV): the pair ran in moderate-strong inversion, so the integration gain ahead of the
  latch was low and the latch's mismatch reached the input. A weak tail (two 0.3/4) and a 24/1
  pair brought it to 1.4 mV over 20 samples, but after the decision the losing pair device sat at
  V_GS = vcm with its channel inverted: 1.2 nA typ and 12.5 nA at fast_hot of gate current drawn
  from vout and vref while clk_cmp = 1. Fix: a pFET input StrongARM (vcm = vdda - 0.4 V, so the
  pair runs at V_SG of about 0.4 V in weak inversion and never sees more): gate current 22 pA typ,
  124 pA fast_hot; offset sigma 0.79 mV over 20 samples at typ.
- NAND SR latch and buffers on 0.3-0.5 um nFETs: 12-15 nA of vdda current at fast_hot in
  precharge (the power-down state): the lv nFET leaks about 1 nA at V_GS = 0 with vdda across it
  at fast_hot almost whatever its length (0.15/0.5 3.3 nA, 0.15/2 3.0 nA, 0.15/10 1.1 nA, a stack
  of two 0.15/2 1.3 nA; a 0.3/0.5 pFET 0.08 nA). Fix: no SR latch (cal_fsm samples cmp at the
  edge that ends the evaluation cycle, while the StrongARM still holds its decision), one output
  inverter a side and a clock inverter, each nFET side a stack of two 0.15/2: 4.6 nA at fast_hot.

## Clock input and channel run time (second round, lead)

- A buf_4 at the clock pin, the bench's clock with 2 ns edges through 1 kOhm and 15 fF of pin
  wire load: the channel transient stopped with "timestep too small" at a clock edge (trouble
  with node clk) at 0.55-1.19 ms. With the host's route to the pin in the bench (185 fF) the
  sequence ran; so did an ideal 2 ns edge at the pin.
- The 2 ns edges cost time points: 1.45 ms of channel took 453-467 s (7300-8000 points), and the
  whole channel with the drawn array 18.7 minutes (14700 points: 104 an edge while the FSM is
  active). A latch clock gate (lgcp_1) after the input buffer, to stop the flops in power-down
  and after DONE, still left 58 points an edge, and with it the stdcell netlist alone (no
  analog) stopped with "timestep too small" near the gate (nodes done_n, done, clk_b) at
  0.78-1.19 ms; without the gate (buf_2 and buf_4 only) it ran. The gate was dropped.
- The channel with the stdcell FSM in the loop and the second round's blocks stopped with
  "timestep too small" at 1.053, 1.175 and 1.19 ms at typ (nodes en_b, pd0, ibias), at clock
  edges where the SAR changes a code bit, with every option tried: itl4 = 100, maxord = 2,
  gmin = 1e-15, reltol 1e-3, trapezoidal (the last two stopped already at the bias start-up at
  0.13 ms). cshunt = 5 fF and 10 fF got past those edges at 1.8 times the run time. The analog
  core alone, driven by ideal code edges of 0.2 ns on the SAR's timing, ran through (27 s for
  1.45 ms). Fix: the channel benches run cal_fsm's RTL in Icarus through ngspice's d_cosim, its
  outputs through bridges with 0.2 ns edges and 2 kOhm, so every channel run takes minutes and
  stops at no code edge; the stdcell netlist runs on transistors in benches/fsm.sp, and each
  channel run replays its comparator decisions into it (fsm_match: same code, err, done and
  done time). A hand-over scheme (the FSM on transistors until done, then the analog core from
  the adaptive nodes' voltages) was built first and checked (within 16 uV of a continuous
  run), but its first part alone took 13.5 minutes and kept the code-edge failures.
- The settled baseline as a plain operating point of the core: it landed on railed false
  solutions of the floating feedback nodes (vout 1.12 V with vfb2 0.28 V in the readout's
  runs; vout 0.65 mV in the lead's, with .nodeset from the transient and abstol 1e-17). The
  nodes balance femtoamperes through picosiemens, an ill-posed problem for Newton. Fix: probe
  sources hold vout - vfb and vout - vfb2 in copies of the two blocks; three operating points
  find where each probe's current is zero, a fourth gives vout there.
- The 10 ns clock edges of the review's R17 case into the stdcell buffers (buf_2, buf_4): the
  stdcell netlist stopped with "timestep too small" inside the buffers (xclkin.net1,
  xclkbuf.net1), with an ideal 10 ns ramp at the pin and through 1 kOhm alike.
  Fix: the host's driver as it is, 1 kOhm into a load that gives the edge's 10-90 % time
  (4.5 pF for 10 ns): an exponential edge; the 41-cycle sequence holds (clock_slow_edges).
- Forced time points through the bias start-up (benches/startup.sp, a 1 us pulse train from
  en), added for the mc and flicker decks, stopped the d_cosim channel at en at typ ("timestep
  too small" on vdda at 0.105 ms; CI's run of 2026-12-22). The channel runs without them.
- mc run time: 5.8 minutes for one sample at typ, over the plan's 2 CPU-minutes. The SAR as
  eight separate runs from an operating point (one trial bit each) took 75 % of it: 1850 time
  points a trial, 700 of them the forced start-up points, which these runs (started active) did
  not need, and 400 at the comparator's evaluation. Fix: the SAR in one run, stopped 1 us before
  each evaluation cycle ends to read cmp and give the code lines their next values at that
  cycle's end, the readout's release at the trimmed code in the same run: 1.4 minutes a sample.
  With 20 us steps that run stopped on ibias at a clk_cmp edge (sample 2); steps of 2 us.
- Run time over the plan's budget in run C6 (516.8 minutes of run wall time, mc samples up to
  6.4 minutes; R10). Where an mc sample's time went (sample 1 at typ, hand run of its run
  folder, time points written out): 3290 points in the stimulus run, 1714 of them in its first
  0.5 ms: 557 in the 20 us supply ramp and 1060 in the 80 us after en, where the forced time
  points of benches/startup.sp (breakpoints every 0.25 and 0.5 us) cost 5-7 points each; the
  SAR run, started at full supply, still ran the ramp's train (509 points) and took steps of
  2 us at most (950 more). Fix: breakpoints every 1 us in the ramp and 2 us after en, the ramp's
  train moved out of the SAR run, that run's steps 20 us at most (its time points before each
  clk_cmp rise stay) and the KLU solver in the mc, fsm, pd, no-bias and channel decks: 3650 points
  a sample instead of 5522. Hand runs of run C6's folders for samples 2, 3 and 5-8 at typ and
  the three 10 nA corners: every figure within 1.3 % (global_ratio), 0.3 % (pm_ratio) and
  0.06 mV (baseline_post) of C6's, the same codes, no stop. Tried and left: reltol 1e-3 (the mc
  deck stopped in the bias start-up, "timestep too small" on ibias at 0.125 ms; the fsm deck at
  0.76 ms on the clock input), 50 us steps in the stimulus run (4 % on global_ratio for 6 %
  fewer points).
- With a breakpoint every 1 us in the supply ramp, mc sample 31 at typ stopped at 6.79 us
  ("timestep too small" on ibias; run C9 on commit d2a3a56, SIGNOFF FAIL for the five rows that
  read it), as sample 4 had with no train. Every 0.5 us runs it: the first 0.3 ms of all 56 mc
  runs of C9 (their run folders, hand runs) ran through with no stop, 693-700 points each
  against 926 with the 0.25 us train. Fix: 0.5 us in the ramp.

### Flicker headroom (R28; rows flicker_window_lo, flicker_window_hi, flicker_window_hi_10nA)

Figures from `signoff sim signoff/specring.toml flicker --corner C --at ibg=I --at rel=R` in
the flicker helper's worktree (drawn array), unless a hand run is named. Window: vrcp from
0.5 V to vdda - 0.25 V (architecture, Budgets, headroom).

- Where the excursion comes from (slow_cold, 1 nA, rel = 1, a hand copy of that run writing
  vrcp): set point 0.617 V in reset; after the release at the crest the mean sits 77 mV lower
  (the frozen ln(1.1)), the flicker adds +-71 mV, the -10 % step 80 mV more: lowest vrcp
  0.411 V (window_lo -89.1 mV). rel = -1 at slow_cold: highest vrcp 0.865 V (window_hi
  -34.7 mV, lo +44.5 mV). So slow_cold needs vrcp from 0.411 to 0.865 V, 454 mV, in a window
  of 330 mV: no set point fits it. fast_hot, rel = -1: 0.775 to 1.181 V (hi -110.9 mV, lo
  +275.0 mV), 406 mV in 570 mV: only a set point about 150 mV lower there fits.
- Set point moved down by Nf alone (14.7u/0.82u for 2.8u/4.2u, the same area), sized for the
  fast_hot top case: fast_hot rel = -1 hi +24.9 mV (lo +106.3); but the shift is uniform
  (-101 mV at slow_cold): photoreceptor bench at slow_cold vout 0.508 V at 1 nA, Man's drain vll
  at 0.044 V, A1_eff 26.6 (row 34); flicker slow_cold rel = 1 lo -185 mV, global ratio 0.749
  (row 0.25), ripple 11.1 mV. Cause: the level X = vdda - vrcp falls from slow_cold (0.47 V) to
  fast_hot (0.38 V) while the window's centre asks it to rise (0.42 to 0.54 V); a uniform shift
  trades one corner for the other. Not kept.
- Set point shaped over corners by a short Nf (45u/0.13u): the short nFET's V_GS spreads more
  over process than the long one's (single-device operating points: 20u/0.13u 0.273 / 0.175 /
  0.076 V at slow_cold / typ / fast_hot against 0.245 / 0.187 / 0.115 V for 2.8u/4.2u at
  6.5 nA). Photoreceptor bench: vdda - vout 0.484 V at slow_cold (0.466 V before, -19 mV),
  0.526 V at fast_hot; A1_eff 35.4 / 34.5 and every row of the bench met at slow_cold and
  fast_hot. Flicker: fast_hot rel = -1 hi +17.3 mV (lo +115.0) - the fast_hot case won; but
  typ rel = 1 lo -49.5 mV (a row that C4 met), slow_cold rel = 1 lo -99.9 mV (from -89.1),
  global ratio 0.114, peak 93.7 mV. At fast_hot 100 pA, rel = 1, lo +125.8 mV (row met) but
  vrcp reached 1.309 V, ripple 136.7 mV and global ratio 0.651 (no baseline run at 100 pA to
  compare; not a row there). Cause: typ rel = 1 had 1.6 mV of room (lowest vrcp 0.502 V, run
  without the change) and the short Nf moves typ by about -51 mV against -128 mV at fast_hot;
  typ needs 0.502 to 1.039 V (hi -89 mV in run C4), 537 mV in 450 mV, so any shift at typ costs
  one of its rows. Not kept; the pr_loop, pr_leak and mismatch rows were not run on it.
- A1_eff lowered (C_ing 57u for 65u, 4.9 pF), an experiment: photoreceptor slow_cold A1_eff
  28.5 (row 34), rise 70 us. Flicker slow_cold rel = 1 lo -65.8 mV (from -89.1), peak at vout
  67.1 mV (from 96.5); rel = -1 hi -2.8 mV (from -34.7), lo +53.7 mV. The span falls from 454
  to 399 mV (12 % for 19 % of A1_eff): the three terms do not all scale with A1_eff. The
  antibump bench's polarity sweep, hand copy with a1 = 28.5 at slow_cold: delta at pm = 0.4
  -14.75 / +21.25 mV (from -19.25 / +27 at 34, signoff sim antibump --corner slow_cold);
  channel bench at slow_cold: peak 80.9 mV (116.7 mV in run C4; row 60), err = 0. To fit
  330 mV at slow_cold the span must fall by a further 17 %, about A1_eff 23, with the set point
  centred. Not kept (row pr_a1_eff).
- The array's bottom at slow_cold (hand copy of the fa_ota bench, cm swept 0.3-0.9 V, every
  vrcp at cm): the fa_ota holds (tail V_DS 243 mV at 0.50 V, 157 mV at 0.40 V, offset under
  0.25 mV down to 0.35 V); the antibump's cascoded tail does not: its cascode has 50 mV of V_DS
  at 0.55 V (ncs 255 mV, vcas shared with the receptors and the readout), and I_sum moves -1.1 %
  at 0.50 V, -3.9 % at 0.45 V, -7.6 % at 0.40 V against 0.75 V (the plan's tail common-mode
  budget is 0.3 % per 100 mV). Even without the cascode the bottom is the outer stack's V_GS
  (about 0.27 V at 2 nA) over a sink at 4 U_T + 50 mV, about 0.42 V, against the 0.411 V that
  vrcp reaches at slow_cold at A1_eff 34 (and the top would still be 35 mV short). No array change made
  (the array is drawn; the rows' bounds stay).
- What follows: at A1_eff 34 slow_cold (454 mV in 330) and typ (537 mV in 450) are out of
  reach by any set point; fast_hot is reachable only with a set point that moves down at
  fast_hot and not at typ or slow_cold
  (X tracking vdda/2 + 0.125 V rather than vdda), which the level chain of four weak-inversion
  drops does not give. The slow_cold and typ cases need a wider array window (an antibump with
  a lower tail: a lower cascode bias of its own, or outer devices of lower V_GS) or a lower
  release offset; for the lead (R28).

### Trim code over flicker release phases (R7; row flicker_code_spread)

benches/flicker_trim.sp: 100 Hz, 10 % flicker on every sector, nominal devices, 1 nA, the SAR
as the mc deck's second run drives it, four release phases (0, 90, 180, 270 degrees) in one
run. Bench runs are `signoff sim signoff/specring.toml flicker_trim --corner C --at
ibg=1e-9 --samples 0 -j 1` in the r7 helper's worktree on 2026-12-23; hand runs are copies
of such a run's deck in /tmp.

- First form: the whole wake-up from power-down (uic, supply ramp, en at 0.1 ms, rst_pr
  after 18 cycles), each phase's transient run 2 us past the last decision. Bench run at
  typ: code 124 at all four phases, but every phase's transient stopped at the code lines'
  last edge ("timestep too small" on xdut.xdac.cb1 at 1.19865 ms), which voids the run; 10
  minutes of ngspice for the four phases, 3250 time points a phase, 2120 of them before the
  first decision (ramp, bias start-up, WAKE). Cause: the last code edge lies past the last
  decision and is not needed, but the DAC's switching at that edge stalls Newton. Fix: the run
  ends 0.5 us after the last decision is read; and, for the cost, the run starts from the
  operating point, active with both resets closed at 8'h80 (where WAKE leaves the core, as the
  mc deck's SAR run starts), rst_pr falling after a lead of 4 cycles.
- From the operating point (hand run, phases 0 and 90, typ): code 125 at both, 2 minutes a
  phase, 2010 time points, 550 of them in the 4-cycle lead: startup.sp's supply-ramp train
  (a point every 0.25 us to 20 us) forces about 480, though the supplies do not ramp here.
  Fix: the deck moves that train past the run's end (alter of vramp after each reset): 70
  points in the lead, 87 s a phase (hand run). The code differs by one LSB from the uic form
  (124): a different start, not a different phase; the calibrating channel trims to 125 at typ.
- reltol 1e-3 in the deck, to halve the cost (hand run, phases 0 and 90, typ): code 124 at
  both against 125 at reltol 1e-4, 51 s a phase against 124 s. The last decision sits within
  that error of a code boundary (vout - vref -0.13 mV at the last trial, an LSB about 0.6 mV at
  vout in reset, hand run with the comparator input printed), so the bench keeps the
  project's reltol 1e-4. Not kept.
- Code-line edges of 1 us instead of 5 ns (hand run, phase 0, typ): code 125, 2103 time points
  against 2010: the edges do not set the cost (the comparator's evaluations do, about 190
  points a bit). Not kept.
- Result (bench runs): code 125 at 0, 90, 180 and 270 degrees at typ, 113 at slow_cold, 134
  at fast_hot: code_spread_lsb 0 at each (row at most 2); 6.4, 5.8 and 7.3 minutes of ngspice
  for the runs. The row runs at typ only (run time); the other corners are outside CI.
  Two mismatch samples at typ (`--samples 2 -j 2`, 2026-12-23): codes 128 and 73 at all four
  phases, spread 0 in both; the sector offsets do not turn the flicker's common mode into a
  code step there. Hand run with the comparator input printed
  (phases 0 and 180): vout - vref at the last trial -0.133 and -0.168 mV while vavg moves +28
  and -29 mV over the SAR: the flicker's common mode reaches the comparator as 0.06 LSB.
