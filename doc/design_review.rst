specring design review table
============================

This is the project's table of the plan's design review. It holds every finding of the review's
two rounds, R1 to R31: the first round read the plan before any circuit existed (R1 to R13); the
second read the first cut (R14 to R23, R31) and then the plan's revision 2 (R24 to R30). Each
entry gives the finding in the project's words (the field named by its number), what the project
built for it (circuit change, bench, test), the rows that judge it by their names in
signoff/\*.toml, and its status. "Built" means that the circuit, deck, script or row is in the
repository; whether a row passes is its status, from the sign-off run named in each entry (the README names the run).
What is not built stands in signoff/pending. The specification's rows are those of
signoff/specring.limits.toml; every other row is the project's own.

First round: the plan
---------------------

:R1: *Antibump response.* The plan expected 70-90 mV for a +10 % step on one sector at typ; the
    antibump gives about 25-40 mV. The source paper's bump equation loses the half in the sech²
    argument, and its gain formula lacks 1/m and the readout's normalisation by its input
    current. The plan needed the corrected form, α = 4, a trim centred on the nominal I_sum.
:Built: antibump at α = 4; the antibump deck sweeps ±150 mV and prints I_outer at 65 mV beside
    both forms (i65_sech2_na, i65_eq13_na); an offset-binary DAC, (code − 128)·I_LSB. The
    real-number model with the corrected forms: not built; it stands in signoff/pending.
:Rows: ab_alpha, single_sector_peak, typ_single_sector_peak
:Status: (run C4) met: α 3.9-4.6 (ab_alpha); single-sector peak 116.7-126.6 mV at the three corners
    on the extracted array. The model's corrected forms: not built (pending: model).

:R2: *Capacitor ratios are not gains.* With an amplifier gain of 50-150 a divider of 24 gives 14-20
    and one of 15 gives 11-14, and the slow_cold peak falls below 60 mV. Gains must be budgeted as
    measured gains, with the amplifier's gain at least 10·A/κ.
:Built: a cascoded sink and a self-cascoded pFET input in the receptor's amplifier, its divider
    drawn for A1_eff ≥ 34 (R30); the readout's for A2_eff ≥ 15. The photoreceptor deck prints
    a1_eff beside cap_ratio; readout_loop prints a2_eff.
:Rows: pr_a1_eff, pr_divider_gain, ro_a2_eff, single_sector_peak_slow_hot,
    single_sector_peak_neg_slow_hot
:Status: (run C4) met: A1_eff 34.4-35.4 (pr_a1_eff, at least 34), A2_eff 16.4-17.5. At ss, 1.08 V,
    70 C (issue 14) A1_eff is 25.4 (bench run; pending: crossing-photoreceptor-ss_hot) and the
    single-sector peak 74.8 mV (single_sector_peak_slow_hot, run C12); for -10 % it is 49.6 mV
    (run C16; pending, issue 17: a receptor that met it stopped CI's solver).

:R3: *Global rejection on nominal devices.* With all eight sectors stepped, the plan's tails moved
    about 2 % per 75 mV of common mode and vavg trailed the receptors by microseconds, so the
    all-eight response was a quarter to a third of the single-sector one before any mismatch.
:Built: cascoded tails, outer legs of three series units, self-cascoded followers; common-mode
    steps of 100 mV in the antibump deck and the array deck (extracted array); tau_vavg in the
    fa_ota deck; a lower bound on the receptor's rise; the mc deck's all-eight steps with 20, 50
    and 100 µs edges (tr8) at typ on nominal devices.
:Rows: ab_cm_share, array_cm_share, fa_tau_vavg, pr_rise, global_rejection, global_10nA, global_rise
:Status: (run C6) met: common-mode share ≤ 0.24 % (cell) and 0.23 % (extracted array, run C4),
    global_rejection 0.012 at worst over 50 samples; with 20, 50 and 100 µs edges the global
    ratio is 0.0065, 0.0061 and 0.0055 at typ (global_rise).

:R4: *Wake-up with pd parked high.* Only the photocurrent brings a high pd down (hundreds of µs at
    1 nA, ms at 100 pA), and a vfb error left at the rst_pr fall reaches vout times A1 for
    seconds. Needed: pd clamped in power-down, vfb within 0.1 mV of final at the rst_pr fall, a
    16-cycle WAKE, and the mc deck on the FSM's timing.
:Built: Mpk1-4 park vout at vss and Mcl clamps pd to it; WAKE of 16 cycles in rtl/cal_fsm.sv; mc
    and flicker release on the sequence's cycles; the photoreceptor deck prints vfb's error at the
    rst_pr fall at 1 nA and 100 pA. The calibrating channel (benches/channel.py) reads each
    receptor's vfb at the rst_pr fall against its operating point in reset at the run's light
    (benches/channel_rst.sp) at 1 nA, 10 nA and 100 pA at every corner, and prints the largest
    error. benches/wake_long.sp runs the core from power-down with WAKE 16 and WAKE 32, each
    followed by the SAR and the release, and prints the code and baseline differences.
:Rows: pr_wake_error, calibration_sequence, channel_wake_error (1 nA, every corner),
    wake_long_code, wake_long_baseline (typ)
:Status: (run C9) met: the channel's vfb error at the rst_pr fall −0.0007 / −0.0020 / +0.0017 mV
    at 1 nA at typ / slow_cold / fast_hot (channel_wake_error, ±0.1), +1.01 / +1.63 / +0.29 mV at
    100 pA (printed); WAKE 32 leaves the code unchanged (0 LSB) and moves the baseline by
    −0.002 mV at typ (wake_long_code, wake_long_baseline); the 100 pA stretch peak 127.1 / 71.4 /
    118.8 mV.

:R5: *Last decision, release and done on one edge.* A one-LSB change and the readout's release
    charge (about 3 mV on C_fb2) landed after done, untrimmed. Needed: HOLD and RELEASE states, a
    release step of at most 1 mV, and the baseline measured after release.
:Built: HOLD (1 cycle) and RELEASE (2 cycles) in rtl/cal_fsm.sv; the Icarus test
    (tb/cal_fsm_tb.sv, run by make test) checks that the code last changes a cycle or more before
    rst_ro falls and done comes two or more after; mc and channel print baseline_post_mv.
:Rows: ro_release_step, mc_baseline_post, calibration_sequence, fsm_matches_rtl
:Status: (run C4) met: release step ≤ 0.23 mV; vout − vref after release −1.61 to +1.48 mV over 50
    samples; en to done 1.258 ms; the stdcell FSM matches the RTL at every corner.

:R6: *Headroom at one light level.* The plan sized the window at one background, upward only. At
    fast_hot a −10 % global step leaves a tail about 75 mV of V_DS (vout −36 mV); at slow_cold a
    brighter background leaves the amplifier's pFET no room. Both edges need a case.
:Built: mc prints global_ratio_neg (no row) and runs at 10 nA on nominal devices with its SAR;
    the channel runs at 100 pA; flicker runs the bottom case (100 pA, fast_hot) and the top case
    (10 nA, slow_cold); the photoreceptor deck prints its window at 100 pA, 1 nA and 10 nA; the
    calibrating channel (cal_fsm in the loop) runs at 10 nA at every corner.
:Rows: single_sector_peak_100pA, peak_10nA, polarity_10nA, global_10nA, trim_10nA,
    channel_peak_10nA, channel_done_10nA, channel_no_err_10nA, flicker_window_lo_100pA,
    flicker_window_hi_10nA
:Status: (run C6) partly: the calibrating channel at 10 nA peaks at 147.8 / 134.3 / 166.9 mV with
    err 0 and done at every corner; the analog core with its SAR at 10 nA meets its rows (run
    C4); the 100 pA stretch peak is met at every corner; the top headroom case misses its vrcp
    window by 78.9 mV (pending).

:R7: *100 Hz flicker.* Lamp flicker, which the source paper's discussion names, passes at full
    gain: ±60-90 mV at vrcp takes the signal's headroom, and a release at a random phase freezes
    an offset. Budget: ≤ 5 mV p-p at vout after done, no clipping, ≤ 2 LSB over release phases.
:Built: benches/flicker.sp: 10 % flicker on every sector, release at the crest or trough, ripple
    over one period, on the analog core with the DAC at 8'h80. benches/flicker_trim.sp: the
    same flicker, rst_pr released at 0, 90, 180 and 270 degrees of it from the core's operating
    point at the end of WAKE, then SETTLE and the SAR as cal_fsm times it; the code at each
    phase, and its spread (benches/code_spread.py, tested by tests/test_code_spread.py). The
    model's flicker record: not built (signoff/pending).
:Rows: flicker_ripple, flicker_window_lo, flicker_window_hi, flicker_code_spread (typ, 1 nA)
:Status: (run C9) partly: ripple 0.90 mV at typ (≤ 5); the vrcp window rows at 1 nA are unmet
    (pending); the code spread 0 LSB at typ (≤ 2; flicker_code_spread). Bench runs of
    2026-12-23, outside CI: the same code at all four phases at slow_cold and fast_hot too (113,
    134).

:R8: *A saturated trim still reports done.* With ibias missing, a stuck comparator or a scene out
    of range the SAR ends at a rail and done rises with vout taken as valid. err must rise at
    8'h00 or 8'hFF, and the datasheet must state the trim range.
:Built: err in rtl/cal_fsm.sv; the Icarus test with cmp stuck at 0 and at 1; benches/fsm.sp with
    cmp stuck at 0 on transistors; benches/nobias.sp, the channel with ibias = 0. The datasheet:
    not built; it stands in signoff/pending.
:Rows: fsm_stuck_err, nobias_err, calibration_no_err
:Status: (run C4) met: err rises with the comparator stuck (Icarus and stdcell on transistors) and
    with ibias = 0; err = 0 at every corner in the channel. The datasheet's trim range: not
    built (pending: datasheet).

:R9: *Statistics of the polarity budget.* The worst of eight sectors in each of 50 samples is
    about 3.7 σ, not the plan's 2.3 σ; the follower's systematic offset and the kT/C step at
    release (2.2 mV σ at 20 fF) were left out. Budget: σ_δ ≤ 4 mV with kT/C, systematic ≤ 1 mV.
:Built: self-cascoded followers; C_fb of 183 fF, whose 0.8 mV of kT/C is added by hand (transients
    carry no noise); fa_ota prints the systematic offset at three input levels; mc prints
    delta0..7; pair offsets of follower and antibump over mismatch.
:Rows: fa_sys_offset, fa_sys_offset_low, fa_sys_offset_high, fa_offset_sigma, ab_offset_sigma,
    ab_centre, mc_delta_sigma, polarity_symmetry
:Status: (run C4) met: follower systematic offset within ±0.68 mV, σ 1.18 mV; antibump σ 1.12 mV,
    centre within 0.1 µV; σ of the sectors' rest offsets 2.33 mV over 50 samples (≤ 4); polarity
    ratio 0.67 at worst.

:R10: *Run time.* No budget: a transistor FSM over milliseconds at three corners plus 50 samples
    could pass two hours on a two-core CI. Budget: 180 CPU-minutes in all, 20 minutes a run,
    2 CPU-minutes an mc sample.
:Built: scripts/run_times.py prints each bench's times against these after the sign-off
    (tests/test_run_times.py); channel.py prints run_min; the channel benches run cal_fsm's RTL
    through d_cosim and its stdcell netlist apart in benches/fsm.sp; mc folds in the trim.
:Rows: none since 2026-12-22: the budget is printed by scripts/run_times.py after every
    sign-off, and what is over it stands in signoff/pending (a wall-time row failed with the
    machine's load, not the design: 21-24 minutes a channel run with eight benches on eight
    cores, under 20 in run C4)
:Status: (run C10) over, printed: longest run 17.4 minutes (met), longest mc sample 3.15
    minutes, 294.3 minutes of run wall time in all (39 minutes of CI on 8 cores); run C6 had
    24.3, 6.42 and 516.8. The forced time points, the SAR run's steps and the KLU solver took an
    mc sample from 5522 to about 3800 time points (design failures); listed in signoff/pending
    (review-R10-run-time).

:R11: *Gate leakage on floating nodes.* vfb and vfb2 float while thin-oxide gates on them leak;
    at fast_hot tens of fA through the adaptive element move vout − vfb by 0.1-0.5 V and shorten
    adaptation. The first bound (10 mV, τ ≥ 0.2 s) needs about 3 fA; revision 2 replaced it with
    budgets per node (R15, R29).
:Built: as R15; the photoreceptor deck prints tau_adapt_s and ro_vfb2 tau_ms.
:Rows: pr_leak_offset, pr_leak_offset_sigma, pr_tau_adapt, ro_voff, ro_tau_adapt, settle_error
:Status: (run C4) met at the three corners (as R15); at the crossings ss_hot and ff_hot_lov the
    readout misses V_off and τ (pending: crossing-readout-ss_hot, crossing-readout-ff_hot_lov).

:R12: *Comparator offset.* The SAR settles where the readout's input is I_T·e^(κv/U_T), v the
    comparator's offset: 5 mV moves the readout's gain by −13 to +15 %. Budget: σ ≤ 2 mV, and
    the gain spread counted in the peak margin.
:Built: spice/strongarm.sp: an nFET preamplifier in weak inversion into a pFET StrongARM latch;
    the strongarm deck finds the offset by bisection behind the readout's and replica's source
    impedances; mc prints code_trim and baseline_post_mv for every sample.
:Rows: sa_offset_sigma, sa_decision_time, mc_baseline_post, single_sector_peak
:Status: (run C4) met: comparator offset σ 1.10 mV over 20 samples; decision 272-285 ns.

:R13: *Reset-mode ringing.* In reset (DC log) mode the receptor's output carries C_in, a second
    slow pole; a plain stage gives a Q near 2, ringing through WAKE. The plan asked ≤ 20 %
    overshoot at 1 nA and 100 pA in both modes; R26 replaced the reset-mode part.
:Built: 0.6 pF of C_in to pd (C_inp), a zero that damps the reset-mode loop; reset-mode loop gain
    (R20); the vfb error at the rst_pr fall (R26). The reset-mode overshoot rows went with R26.
:Rows: pr_overshoot, pr_overshoot_100pA, pr_loop_pm_reset, pr_loop_gm_reset,
    pr_loop_pm_reset_100pA, pr_loop_gm_reset_100pA, pr_wake_error
:Status: (run C4) met: overshoot ≤ 2.8 % at 1 nA and ≤ 8.6 % at 100 pA; reset-mode phase margin ≥
    72°, gain margin ≥ 57 dB.

Second round: the first cut
---------------------------

:R14: *The sector's DC level.* In reset a sector sits at vdda − V_SG(Mpi) + V_GS(Mfb); the first
    cut's Mpi (0.15/80 at 5 nA) was strongly inverted, so the load mirror's 11 % or so of
    mismatch moved the level by 10-20 mV: σ_δ of 14-18 mV against 4 mV, 46 of 50 samples failing
    polarity_symmetry. The rest offsets are DC mismatch, not leakage.
:Built: the level as a chain of two pFET and two nFET drops in weak inversion (Pin, Nf, Mpi, Mfb),
    each moving n·U_T per e-fold of its current; Mfb of 4 µm²; a load mirror of equal units.
    benches/pr_groups.py puts mismatch on one device group at a time (three seeds, no row);
    pr_leak prints the reset level; mc prints delta_rst0..7.
:Rows: pr_dc_spread, mc_delta_sigma, global_rejection, polarity_symmetry
:Status: (run C4) met: receptor DC spread σ 3.31 mV (≤ 4.7, 20 samples), sectors' rest offsets σ 2.33
    mV over 50 samples; global_rejection and polarity_symmetry met.

:R15: *Leakage against the adaptive element.* A node settles at V_off = I_leak·τ/C_fb, so τ ≥ 0.2 s
    on 61 fF allows 3 fA at fast_hot, where Mfb leaked 90 fA; the readout's baseline settled
    169-626 mV from vout at done. Each floating node needs a budget of V_off, τ and leakage:
    readout V_off ≤ 2 mV, receptor ≤ 5 mV with σ ≤ 1 mV, τ ≥ 20 ms.
:Built: receptor: Mpy holds Mfb's drain where its gate currents nearly cancel, Man pulls back the
    pFET reset switch's overlap current; readout: C_fb2 of 0.3 pF, an nFET switch held at soff,
    the followers' drains at vt. Leak balances (benches/pr_leak.sp, benches/ro_vfb2.py) stand in
    for transients and operating points, which gave wrong answers on these nodes (design failures).
:Rows: pr_leak_offset, pr_leak_offset_sigma, ro_voff, settle_error, calibration_time
:Status: (run C12) receptor V_off spread σ 0.888 mV over 20 samples at typ (met); 1.23 mV at
    slow_cold in a bench run, over the plan's every-corner budget (pending:
    budget-voff-sigma-slow_cold); (run C4) receptor V_off 1.0-1.33 mV, τ ≥ 26.5 ms; readout V_off −0.42 to
    1.86 mV, τ ≥ 22.8 ms; settle_error ≤ 1.6 mV; calibration_time 1.258 ms at every corner.

:R16: *Trim range at fast_hot.* The nFET bias lines gave 16 nA for 10 and the isum mirror a gain
    of 1.19, so I_sum was 1.6·I_T and the SAR ended at code 0 with err = 1. Needed: I_T, I_LSB and
    the tails from one line (I_sum/I_T within ±15 %), mirror gain error ≤ 3 %.
:Built: spice/bias.sp makes vbn_ab from ibias itself, and the tails, the readout's replica sink
    and the DAC's lines hang on it or its copies; the mirror's nFET pair under equal cascodes,
    with a start-up from power-down; ro_isum reads I_sum over the readout's own I_T.
:Rows: bias_tail_current, ro_isum_ratio, mirror_gain_err_max, mirror_gain_err_min,
    mirror_startup, calibration_no_err, trim_10nA
:Status: (run C4) met: tail current 9.76-10.0 nA; I_sum/I_T 0.97-1.12; mirror gain −1.33 to +1.70 %,
    within 0.7 % 150 µs after a start from power-down; err = 0 at every corner. At the crossing
    ss_cold_hiv I_sum/I_T is 1.21 (pending: crossing-readout-ss_cold_hiv).

:R17: *Clock edges.* With 5 ns edges the first cut's stdcell flops raced (done at 0.55 ms); it ran
    only with 0.2 ns edges, beyond the library's maximum transition. clk must be buffered in the
    IP and driven with ≥ 2 ns edges through 1 kΩ; the review asked for a channel run at typ with
    10 ns edges that keeps the sequence's 41 cycles.
:Built: the clock input, subckt clkin in spice/specring.sp (buf_2, then buf_4). The review's case
    is not a channel run here: the channel benches run cal_fsm's RTL through ngspice's d_cosim,
    whose bridges drive the core with 0.2 ns edges, so no stdcell clock input sees the host's
    clock there. The 10 ns case runs in benches/fsm.sp, the stdcell netlist and clock input on
    transistors, the host's 1 kΩ driver into a load that gives a 10-90 % time of 10 ns; each 1 nA
    channel run replays its comparator decisions into that deck at 2 ns edges through 1 kΩ.
:Rows: clock_slow_edges, fsm_matches_rtl
:Status: (run C4) met: 41.2 cycles from en to done with 10 ns edges (clock_slow_edges); the stdcell
    netlist matches the RTL at every corner with 2 ns edges.

:R18: *Power-down gate current.* At fast_hot 21 µm² of park and clamp gates on en_b, at about
    4.4 nA/µm², drew 154 of the first cut's 190 nA against 50 nA. At most 5 µm² of gate may sit
    at full oxide voltage in power-down.
:Built: no pull-downs in the bias block (each line's diode pulls it down); parks as stacks of
    minimum devices; enables that cut a branch's supply. Each block's deck prints its share at
    fast_hot: vdda current plus what its gates draw from the enable lines.
:Rows: powerdown_current, powerdown_budget, pr_powerdown_share, ro_powerdown, mirror_powerdown,
    dac_powerdown, bias_powerdown, sa_powerdown, array_powerdown
:Status: (run C4) met: 34.6 nA in power-down at fast_hot (≤ 50; the plan's table ≤ 40), every block's
    share within its term.

:R19: *DAC monotonicity.* At fast_hot the foot switches, off at V_GS = 0, leaked as much as the low
    bits carry (DNL 5.2 LSB). Each bit must be steered between iro and a rail instead.
:Built: spice/trim_dac.sp: every sink always on, steered to iro or vdda, each bit under its own
    cascode; the trim_dac deck builds all 256 codes from static bit currents.
:Rows: dac_dnl_max, dac_dnl_min
:Status: (run C4) met: DNL 0.48 / −0.15 LSB at worst.

:R20: *Stability from a loop gain.* Step overshoot read through an assumed second-order loop hides
    a third pole or a low gain margin. Each loop needs an .ac loop gain by Tian's method at each
    mode's operating point and every corner: phase margin ≥ 45°, gain margin ≥ 10 dB.
:Built: benches/loopgain.py (double injection in a bench-only copy of the cell), with fixtures for
    the photoreceptor (both modes, 1 nA and 100 pA), the readout (both modes) and the follower
    (three input levels); tests/test_loopgain.py checks it on a three-pole loop of known answer.
:Rows: pr_loop_pm_reset, pr_loop_gm_reset, pr_loop_pm_normal, pr_loop_gm_normal,
    pr_loop_pm_reset_100pA, pr_loop_gm_reset_100pA, pr_loop_pm_normal_100pA,
    pr_loop_gm_normal_100pA, ro_loop_pm_reset, ro_loop_gm_reset, ro_loop_pm_normal,
    ro_loop_gm_normal, fa_loop_pm_mid, fa_loop_gm_mid, fa_loop_pm_low, fa_loop_gm_low,
    fa_loop_pm_high, fa_loop_gm_high, ro_phase_margin, ro_overshoot, pr_overshoot
:Status: (run C4) met: phase margins ≥ 72° (receptor), ≥ 91° (readout), ≥ 59.8° (follower); gain
    margins ≥ 57, 34 and 20.7 dB.

:R21: *StrongARM offset.* 3.0 mV of σ against 2 mV moves the trimmed transimpedance by up to
    ±30 % at 3 σ. Needed: a larger pair or a preamplifier, still with no static current.
:Built: as R12; the preamplifier is biased only while rst_ro = 1 and rst_pr = 0 (SETTLE, SAR,
    HOLD); no SR latch, as cal_fsm samples cmp at the edge that ends the evaluation.
:Rows: sa_offset_sigma, sa_powerdown, sa_decision_time, mc_baseline_post
:Status: (run C4) met: offset σ 1.10 mV; 4.9 nA in power-down at fast_hot (≤ 5).

:R22: *Tests of the measurement code.* The channel driver's cal_time and settle_err code and the
    run-time table had no tests; a swapped edge or a unit slip would pass unseen. Needed: known
    answers, unequal values in both orders where a worst is picked, bad input that must fail.
:Built: tests/test_channel.py (settling window, bit order, log parsing, the stdcell replay),
    tests/test_run_times.py, tests/test_loopgain.py; make tests runs them, and make test needs it.
:Rows: none; a failing test stops make test.
:Status: (run C4) met: make tests ran 35 tests, all passing, in run C3.

:R23: *Reasons in the pending list.* The list named leakage as the cause of the mismatch rows;
    R14 shows it is the sector's DC level. The reasons must follow the one-device-at-a-time run.
:Built: that run (benches/pr_groups.py). signoff/pending was rewritten from the sign-off runs of
    this landing: each unmet row carries its figure, the run that made it and its cause as far as
    it was analysed, and says so where it was not.
:Rows: none (a document).
:Status: (run C4) done: the pending list follows the runs of this landing, each unmet row with its
    figure and run.

:R31: *Junction areas and wire loads.* Only 24 devices of the ten block files stated ad, as, pd and
    ps (none in antibump, fa_ota, fa_ab_array or mirror), and no net carried a wire load, so
    drains, the vavg and isum spines and the floating nodes simulated lighter than any layout.
    The premise proved partly wrong: the kit's sg13_lv model cards compute as, ad, ps and pd from
    w and ng when as is given as zero, so no junction was simulated at zero area.
:Built: the project still states ad, as, pd and ps from the drawn size on every MOS device in
    spice/. Each block that stays schematic carries estimated wire loads beside its nets, with
    their reasons; the array's cells carry none, as its extraction gives its wiring. Extracted
    against schematic figures of the array stand as a recorded hand run in the design failures
    note (vavg's wiring, tau_vavg); no row compares the two.
:Rows: array_cm_share (on the extracted array)
:Status: (run C4) done as stated; the premise on zero junction areas did not hold for this kit.

Second round: the plan's revision 2
-----------------------------------

:R24: *The power-down table.* At 4.4-7.3 nA/µm², R18's 5 µm² allowance alone takes 22-37 nA, and
    the first cut's other 36 nA had no owner. Needed: a table of vdda terms at fast_hot summing to
    ≤ 40 nA, gates with over 0.5 V across them at the measured density, ibias printed apart. The
    review's claim that Mpi sees full oxide voltage in power-down did not hold for the first cut,
    whose enable floats Mpi's source.
:Built: the table as rows: each block's share (eight receptors at 0.75 nA, readout 4, mirror 1,
    DAC 2, bias 5, comparator 5, array 15: 38 nA of limits) and the whole within 40 nA;
    benches/pd.sp prints vdda, vddd and ibias apart; Mpe cuts Mpi's source and Mpn Nf's drain;
    benches/gate_density.sp measures the kit's gate-current density with vdda across the oxide.
:Rows: gate_density_n, powerdown_budget, powerdown_current, pr_powerdown_share, ro_powerdown, mirror_powerdown,
    dac_powerdown, bias_powerdown, sa_powerdown, array_powerdown
:Status: (run C4) met: gate-current density 3.44 nA/µm² (nFET) and 0.39 nA/µm² (pFET) at fast_hot,
    within the table's 7.3; 34.6 nA in all.

:R25: *Trim range over mismatch.* The readout-to-replica offset (a quarter-size replica doubles its
    σ) and the comparator's give σ_v of about 6.3 mV; the worst of 50 then needs 1.48·I_T, past
    the DAC's +0.496·I_T, and err rises. Needed: σ_v ≤ 4.4 mV with a full-area replica, or ±75 %.
:Built: both: a replica follower of five fingers equal to the readout's four, at 5/4 of its
    currents, and a DAC reaching about ±0.8·I_T; trim_dac prints its reach in units of I_T; mc
    runs the SAR on each sample as cal_fsm times it and holds its code inside 1 to 254.
:Rows: dac_range_lo, dac_range_hi, sa_offset_sigma, mc_trim_in_range, mc_baseline_post,
    calibration_no_err, trim_10nA
:Status: (run C4) met: DAC reach −0.87 / +0.81 I_T; trimmed codes 86-172 over 50 samples, err = 0 at
    every corner.

:R26: *Wake rule in reset mode.* In reset the damping grows with √I_ph, so ≤ 20 % overshoot at
    100 pA forces ζ ≥ 1.44 at 1 nA and a wake of 390-480 µs. The rule becomes the vfb error at the
    rst_pr fall: ≤ 0.1 mV at 1 nA at every corner, stated at 100 pA, ζ near 0.7 at 1 nA, WAKE up
    to 32 cycles if needed.
:Built: the photoreceptor deck prints vfb's error at the rst_pr fall (18 cycles after en) at 1 nA,
    and at 100 pA with its wake time; C_inp damps the loop; WAKE stays at 16 cycles (a 32-cycle
    WAKE did not mend the 100 pA wake at fast_hot, Design failures, Channel). A wake clamp in
    reset (lv devices only): when Mfb takes more than 0.9 of Mys's current, a pFET pulls vout
    down, so pd is not charged past its set point at wake (at fast_hot the bias lines come up
    before the receptor's local mirror and drove vout near vdda).
:Rows: pr_wake_error, pr_loop_pm_reset, pr_loop_pm_reset_100pA, calibration_sequence
:Status: (run C6) met: vfb error at the rst_pr fall within 0.0004 mV at 1 nA at every corner;
    at 100 pA (photoreceptor deck, hand runs with the clamp) -0.66 / +0.65 / +0.32 mV at typ /
    slow_cold / fast_hot (fast_hot -92.9 mV before the clamp); WAKE 16 cycles. The clamp's
    deck stops at the crossing ss_cold_hiv (pending: crossing-photoreceptor-ss_cold_hiv).

:R27: *A broken centroid shows in no simulation.* The kit's mismatch has no position term and the
    extraction gives capacitance only, so the layout fault moves no simulated figure. A command
    bench must read the drawn array and print each cell's centroid distance and its offset under a
    stated linear gradient, as a row.
:Built: layout/fa_ab_array.py (make layout) draws sixteen halves point-symmetric about the
    centre; benches/centroid.py reads the GDS, checks its gate area against the simulated netlist,
    and prints each cell's distance and offset under an assumed 1 mV/mm gradient; the fault
    centroid_one_side puts one cell's halves on one side.
:Rows: centroid_offset (signoff/fa_ab_array.toml), with the fault centroid_one_side
:Status: (run C4) met: centroid offset 0 µV; the layout fault is caught (113 µV).

:R28: *Flicker frozen at release, then a global step.* A release at the crest freezes about 4 mV
    on every vfb, ±120-130 mV on every vrcp for several τ_adapt; a −10 % global step then takes
    120 mV from the bottom headroom and starves a tail (I_sum −20 %, vout −170 mV). Both headroom
    cases must carry it; the bench releases at crest and trough, then steps all sectors ±10 %.
:Built: benches/flicker.sp: release at crest or trough (rel = ±1), +10 % and −10 % on all eight
    within τ_adapt, a one-sector step as reference; prints the global ratio and the lowest and
    highest vrcp against the array's input window. Three attempts at the window rows (set point
    moved, set point shaped over corners, A1_eff lowered) are recorded in Design failures,
    Flicker headroom.
:Rows: flicker_global_ratio, flicker_window_lo, flicker_window_hi, flicker_window_lo_100pA,
    flicker_window_hi_10nA, flicker_ripple
:Status: (run C4) partly: the global ratio under frozen flicker is 0.083 at worst; the bottom
    headroom case (100 pA, fast_hot) keeps 659 mV; the vrcp window rows at 1 nA and the top case
    at 10 nA are unmet by 79-111 mV (pending).

:R29: *Adaptation time against the peak.* With τ of 10 ms a stage, a step rising in 0.5 ms keeps
    about 86 % of its peak. Each stage needs τ ≥ 20 ms (about 93 %), the loss in the peak margin.
:Built: C_fb of 183 fF and C_fb2 of 0.3 pF, sized with their adaptive elements for τ ≥ 20 ms at
    fast_hot; the photoreceptor deck prints tau_adapt_s and ro_vfb2 tau_ms. The datasheet's τ at
    each corner: not built; it stands in signoff/pending.
:Rows: pr_tau_adapt, ro_tau_adapt, single_sector_peak
:Status: (run C4) met: τ ≥ 26.5 ms (receptor) and ≥ 22.8 ms (readout) at every corner. The
    datasheet's τ: not built (pending: datasheet).

:R30: *σ_δ for both signs.* The budget left out kT/C and the V_off spread, and its 28 mV held only
    for positive δ: at A1 = 28, slow_cold, the polarity ratio reaches 0.4 at −18 mV, a 7 %
    margin. Rule: 3.7·σ_δ plus the systematic offset within 0.8 of the worse sign's δ.
:Built: A1_eff of 34 or more; pr_dc_spread's limit follows the rule at A1 = 34 with the array's,
    kT/C and V_off terms taken off; the bump's systematic centre within 0.5 mV; mc prints pm_ratio
    and delta0..7; the antibump deck sweeps a sector's rest offset δ for both signs and prints
    where the polarity ratio of a ±10 % step falls to 0.4 (from the cell's I_outer(dV) on
    transistors, A1_eff 34 and the log readout). Three attempts on the cell for the negative
    side (alpha lowered, a narrower bump, corner-flat alpha) are recorded in Design failures
    (fa_ota, antibump, mirror).
:Rows: ab_delta_pm_pos, ab_delta_pm_neg, pr_a1_eff, pr_dc_spread, pr_leak_offset_sigma, ab_centre, ab_offset_sigma,
    fa_offset_sigma, polarity_symmetry, polarity_10nA
:Status: (run C4) partly: the positive side meets the rule (27-32.5 mV); the negative side is −19.25
    mV at slow_cold against −19.75 at the budget's σ_δ (pending: ab_delta_pm_neg); with the
    measured σ_δ of 2.33 mV the rule holds, and polarity_symmetry is 0.67 at worst.

Cases 1 and 2
-------------

Two cases from a reading of the plan beside the specification, which other project files cite
as case 1 and case 2 of the second review; they stand apart from R1 to R31.

:Case 1: The plan took the settled baseline as vout's mean 1.0-1.5 ms after done, while vfb2 still
    drifts over τ_adapt, so that mean sits where vout was at done.
:Built: channel.py takes the settled baseline as vfb2 at 1.9 ms plus ro_vfb2's V_off;
    cal_time_ms counts from the first time done = 1 and vout stays within 5 mV of it.
:Rows: calibration_time, settle_error
:Status: (run C4) met: calibration_time 1.258 ms and settle_error ≤ 1.6 mV at every corner.

:Case 2: The specification sets the single-sector peak on the extracted array; the plan's channel
    ran schematics only.
:Built: layout/fa_ab_array.py draws the array; its layout key in signoff/specring.toml makes
    signoff simulate its extraction (capacitance only) wherever the cell is used; DRC, LVS and
    extraction in signoff/fa_ab_array.toml.
:Rows: single_sector_peak, array_cm_share
:Status: (run C4) met: every channel, mc, flicker and power-down run simulates the extracted array.
