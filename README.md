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

RESULTS_TABLE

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
| R1 | antibump deck: I_outer at 65 mV against the sech² form and the paper's eq. 1.3 form; channel peak_mv at every corner | REVIEW_R1 |
| R2 | photoreceptor deck a1_eff beside cap_ratio (pr_a1_eff); readout_loop a2_eff beside cap_ratio2 (ro_a2_eff) | REVIEW_R2 |
| R3 | antibump deck dcm_pct (ab_cm_share); fa_ota tau_vavg (fa_tau_vavg); mc global_ratio | REVIEW_R3 |
| R4 | photoreceptor deck wake_us (pr_wake) | REVIEW_R4 |
| R5 | Icarus test (code stable a cycle before rst_ro falls, done two cycles after); readout_loop release_step_mv (ro_release_step); channel and mc baseline_post_mv (mc_baseline_post) | REVIEW_R5 |
| R6 | mc global_ratio_neg (printed); channel at 1 nA and 100 pA (the stretch row) | REVIEW_R6 |
| R7 | flicker deck ripple_mv (flicker_ripple) | REVIEW_R7 |
| R8 | Icarus test with cmp stuck at 0 and at 1; nobias deck err (nobias_err) | REVIEW_R8 |
| R9 | mc delta0..7 (mc_delta_sigma); fa_ota deck systematic offset at three inputs (fa_sys_offset*) | REVIEW_R9 |
| R10 | CI prints each bench's run time and the plan's budgets (scripts/run_times.py); channel run_min (channel_run_time) | REVIEW_R10 |
| R11 | photoreceptor deck vout_vfb_mv and tau_adapt_s (pr_leak_offset, pr_tau_adapt, pr_tau_adapt_typ); channel settle_err_mv (settle_error) for the readout | REVIEW_R11 |
| R12 | strongarm deck offset sigma (sa_offset_sigma); mc code_trim and baseline_post_mv | REVIEW_R12 |
| R13 | photoreceptor deck overshoot in reset mode at 1 nA and 100 pA (pr_overshoot_reset*) | REVIEW_R13 |
