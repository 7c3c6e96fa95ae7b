# specring

specring is one ring of a boundary-crossing vision sensor, as analog and
mixed-signal IP for an IHP SG13G2 occupancy-sensor chip. Eight photodiode
sectors feed adaptive logarithmic photoreceptors; a follower-aggregator takes
their mean and a per-sector antibump cell turns each sector's distance from the
mean into current, so that a global change of light moves every sector and the
mean alike and is rejected, while a local change on one sector is not. The
summed current is mirrored into an adaptive log transimpedance readout. At
every wake-up a SystemVerilog successive-approximation FSM shorts the adaptive
elements, then trims the readout's input current through an 8-bit DAC against
a StrongARM comparator before it raises `done`. The channel is hand-written
SPICE on the kit's sg13_lv MOS, cap_cmim and rhigh, on a 1.08 to 1.32 V supply.

## Block diagram

```
pd[0..7] ─► photoreceptor ×8 ─vrcp[k]─► fa_ab_array: fa_ota ×8 ─► vavg (the mean)
 (bench: I + 0.5 pF)  (log, A1_eff ≥ 28)           antibump ×8 (vrcp[k], vavg) ─► isum
                                                                │
                                                  mirror (P 1:1 then N 1:1)
                  trim_dac (offset binary: (code−128)·I_LSB) ─► ro_in ◄─ sinks I_sum
                       ▲ code[7:0]                 readout (log TIA, A2_eff ≥ 15) ─► vout
                       │                           replica (DC copy at I_T)     ─► vref
 clk, en, rst_n ─► cal_fsm (vddd) ◄── cmp ── strongarm (vout vs vref) ◄── clk_cmp
 ibias, en ─► bias ─► every bias         rst_pr, rst_ro ─► reset switches; done, err ─► host
```

## Results

Figures from run S1: `make test` (the sign-off) on a clean clone of commit
8e9c4ce on 2026-12-21, 8 cores, with a read-only shared/ beside it and an empty
HOME; later commits change only documents and the channel driver's time-out.
Every figure is of the schematic netlists (the array is not drawn yet). A row
marked unmet stands in signoff/pending with its reason.

| row (specification) | limit | typ | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| single_sector_peak (1 nA) | ≥ 60 mV | 100.8 | 85.8 | 109 | met on the schematic array; the extracted array is not built (pending: fa_ab_array-layout) |
| global_rejection (50 samples, typ) | ≤ 0.25 | nominal 0.0096, worst 825 | | | unmet (17 of 50 over) |
| polarity_symmetry (50 samples, typ) | ≥ 0.4 | nominal 0.85, worst 5.8e-5 | | | unmet (46 of 50 under) |
| calibration_time | ≤ 2 ms | never within 5 mV (done at 1.23 ms) | never (done 1.26 ms) | never (done 1.29 ms) | unmet |
| active_current (typ) | ≤ 3 µA | 0.543 | | | met (stretch 1.5 µA met too) |
| powerdown_current (fast_hot) | ≤ 50 nA | 21 (a hand run, not S1) | | 190 | unmet |
| model_agreement | ≤ 20 % | | | | not built (issue 3) |
| single_sector_peak_100pA (stretch) | ≥ 60 mV | 127.6 | no figure | 184 | slow_cold run's operating point fails |

Project rows of the plan's block budgets (same run):

| row | limit | typ | slow_cold | fast_hot | status |
|---|---|---|---|---|---|
| pr_a1_eff (photoreceptor A1_eff, 1 nA) | ≥ 28 | 31.3 | 31.2 | 27.6 | unmet at fast_hot |
| pr_divider_gain | ≥ 20 | 33.7 | 33.7 | 33.7 | met |
| pr_overshoot / _100pA (normal mode) | ≤ 20 % | 0.7 / 6.6 | 1.0 / 2.4 | 3.1 / 51.6 | unmet at fast_hot, 100 pA |
| pr_overshoot_reset / _100pA | ≤ 20 % | 2.7 / 1.3 | 1.8 / 1.4 | 5.2 / 0.02 | met |
| pr_leak_offset (vout − vfb, R11) | ±10 mV | 118 | −7.6 | 86 | unmet |
| pr_tau_adapt (R11) | ≥ 0.2 s (≥ 1 s typ) | 2.0 | no decay seen | 0.038 | unmet at fast_hot |
| pr_wake (R4) | ≤ 300 µs | 348 | 281 | 321 | unmet |
| ro_a2_eff | ≥ 15 | 18.2 | 17.8 | 15.7 | met |
| ro_phase_margin (from step overshoot) | ≥ 45° | 73.8 | 73.8 | 69.2 | met |
| ro_release_step (R5) | ±1 mV | 0.14 | 0.15 | 0.10 | met |
| fa_sys_offset (mid / low / high input) | ±1 mV | 0.07 / 0.21 / −0.21 | −0.09 / 0.11 / −0.30 | 0.37 / 0.70 / −0.21 | met |
| fa_tau_vavg | ≤ 1.5 µs | 0.84 | 0.83 | 0.80 | met |
| fa_offset_sigma (20 samples, typ) | ≤ 1.5 mV | 1.08 | | | met |
| ab_cm_share (100 mV common-mode step) | ±0.3 % | 0.04 | −0.19 | 0.24 | met |
| ab_offset_sigma (20 samples, typ) | ≤ 1.5 mV | 1.40 | | | met |
| ab_drain_headroom | ≥ 300 mV | 448 | 318 | 593 | met |
| sa_offset_sigma (10 samples, typ; R12) | ≤ 2 mV | 3.0 | | | unmet |
| sa_decision_time (0.5 mV) | ≤ 1 µs | 3.5 ns | 4.3 ns | 3.4 ns | met |
| dac_dnl_max / dac_dnl_min | ≤ 1 / ≥ −1 LSB | 0.80 / −0.09 | 0.72 / −0.07 | 5.2 / −0.54 | unmet at fast_hot |
| bias_current (typ) | ≤ 130 nA | 79 | | | met |
| bias_powerdown (fast_hot) | ≤ 5 nA | | | 2.5 | met |
| mc_delta_sigma (50 samples, typ; R9) | ≤ 4 mV | 18.4 | | | unmet |
| mc_baseline_post (50 samples, typ) | ±5 mV | 27.1 worst | | | unmet |
| typ_single_sector_peak | ≥ 60 mV | 100.8 | | | met |
| calibration_done / calibration_no_err | done 1 / err 0 | 1 / 0 (code 87) | 1 / 0 (code 117) | 1 / 1 (code 0) | err unmet at fast_hot |
| calibration_sequence (en to done) | 1.2–1.29 ms | 1.228 | 1.258 | 1.289 | met |
| settle_error (vout at done against its settled baseline) | ≤ 5 mV | 349 | 626 | 169 | unmet |
| channel_run_time | ≤ 20 min | 8.6–9.6 (the three corners) | | | met |
| nobias_err (ibias = 0, typ; R8) | err 1 | 1 | | | met |
| flicker_ripple (typ; R7) | ≤ 5 mV | 27.3 | | | unmet |

The antibump's outer current at 65 mV is 3.87 / 4.35 / 3.87 nA (typ / slow_cold /
fast_hot) against 4.02 / 4.30 / 4.24 nA for the sech² form and 8.41 / 8.81 / 8.81 nA
for the source paper's eq. 1.3 form (R1). Run times of
each bench, and the plan's run-time budgets (R10), are printed by CI after the
pending list; in run S1 the longest run was a channel run (9.9 minutes), the
longest mc sample 1.7 CPU-minutes, and all benches 134 CPU-minutes (22 minutes of
wall time on 8 cores).

## Set-up

    make typ     # the whole channel in ngspice at the typical corner, printing its figures
    make test    # the sign-off: signoff run signoff/specring.toml, then the pending list

Other targets: `make corners` (channel, power-down and block decks at the three
corners), `make mc` (50 fixed-seed mismatch samples), `make logic-tb` (Icarus
test of cal_fsm), `make cal_fsm` (regenerates spice/cal_fsm.spice from the RTL).
Layout, model, logic flow and datasheet targets are later work and are listed
in signoff/pending.

The project needs the machine's `signoff` command (the sign-off), ngspice 45,
Yosys, Icarus Verilog and the IHP SG13G2 kit under `PDK_ROOT`. `signoff run`
ends with one verdict line: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN
means that everything that failed stands on the pending list, signoff/pending,
which CI prints; it also lists every row, cell and fault of the specification
not built yet.

## Files

| folder | what |
|---|---|
| spice/ | one block a file, sizes and their reasons beside the devices; specring.sp the top level; cal_fsm.spice generated from rtl/ |
| rtl/ | cal_fsm.sv, the wake-up sequence and SAR |
| tb/ | Icarus test of cal_fsm |
| benches/ | ngspice decks: channel (with channel.py, channel_op.sp), mc, pd, flicker, nobias and the block decks |
| signoff/ | specring.toml (configuration and project rows), specring.limits.toml (locked), pending |
| scripts/ | synthesis of cal_fsm, the run-time table |
| doc/ | design_review.rst: cases of the second review |
| notes/ | failures.md: each failed design attempt, cause and fix |

## Design review table

Each finding of the plan's design review (R1 to R13), the bench or test that
covers it in this first cut, and its status after the run named in Results.
Cases of the second review are in doc/design_review.rst.

| # | covered by | status |
|---|---|---|
| R1 | antibump deck: I_outer at 65 mV against the sech² form and the paper's eq. 1.3 form; channel peak_mv at every corner | covered; measured form follows sech² (within 4-9 %), not eq. 1.3; peak met at every corner on the schematic array |
| R2 | photoreceptor deck a1_eff beside cap_ratio (pr_a1_eff); readout_loop a2_eff beside cap_ratio2 (ro_a2_eff) | covered; A1_eff met at typ and slow_cold, 27.6 at fast_hot (pending); A2_eff met |
| R3 | antibump deck dcm_pct (ab_cm_share); fa_ota tau_vavg (fa_tau_vavg); mc global_ratio | covered; common-mode share and tau_vavg met; nominal global_ratio 0.0096; worst of 50 unmet (pending); rise-time variants not built (pending review-R3-rise) |
| R4 | photoreceptor deck wake_us (pr_wake) | covered at block level; wake 348 us at typ over 300 (pending); 100 pA channel and longer-WAKE run not built (pending review-R4-100pA) |
| R5 | Icarus test (code stable a cycle before rst_ro falls, done two cycles after); readout_loop release_step_mv (ro_release_step); channel and mc baseline_post_mv (mc_baseline_post) | covered; Icarus test passes; release step met; mc baseline_post unmet (pending) |
| R6 | mc global_ratio_neg (printed); channel at 1 nA and 100 pA (the stretch row) | partly covered: 10 nA channel run not built (pending review-R6-10nA) |
| R7 | flicker deck ripple_mv (flicker_ripple) | covered; ripple 27.3 mV unmet (pending); code spread over release phases not built (pending review-R7-phases) |
| R8 | Icarus test with cmp stuck at 0 and at 1; nobias deck err (nobias_err) | covered; met (Icarus stuck cmp; err = 1 with ibias = 0) |
| R9 | mc delta0..7 (mc_delta_sigma); fa_ota deck systematic offset at three inputs (fa_sys_offset*) | covered; fa_ota systematic offset met; sigma of delta 18.4 mV unmet (pending) |
| R10 | CI prints each bench's run time and the plan's budgets (scripts/run_times.py); channel run_min (channel_run_time) | covered; met in run S1: longest run 9.9 min, mc sample 1.7 CPU-min, all benches 134 CPU-min (CI prints the table) |
| R11 | photoreceptor deck vout_vfb_mv and tau_adapt_s (pr_leak_offset, pr_tau_adapt, pr_tau_adapt_typ); channel settle_err_mv (settle_error) for the readout | covered; unmet at block level (pending pr_leak_offset, pr_tau_adapt) and in the readout (settle_error, calibration_time) |
| R12 | strongarm deck offset sigma (sa_offset_sigma); mc code_trim and baseline_post_mv | covered; comparator offset sigma 3.0 mV unmet (pending) |
| R13 | photoreceptor deck overshoot in reset mode at 1 nA and 100 pA (pr_overshoot_reset*) | covered; met |
