# specring

specring is one ring of a boundary-crossing vision sensor, as analog and
mixed-signal IP for an IHP SG13G2 occupancy-sensor chip. Eight photodiode
sectors feed adaptive logarithmic photoreceptors; a follower-aggregator takes
their mean and a per-sector antibump cell turns each sector's distance from the
mean into current, so that a global change of light is rejected and a local one
is not. The summed current is mirrored into an adaptive log readout. At every
wake-up a SystemVerilog successive-approximation FSM (cal_fsm) resets the
adaptive elements and trims the readout's input current through an 8-bit DAC
against a StrongARM comparator, then raises `done`. Hand-written SPICE on the
kit's sg13_lv MOS and cap_cmim, 1.08 to 1.32 V; the aggregator-antibump array is
drawn (KLayout script, the kit's PCells) and simulated extracted.

## Pins (spice/specring.sp, subckt specring)

| pin | direction | meaning |
|---|---|---|
| vdda / vddd / vss | supply | analog 1.08–1.32 V / logic (cal_fsm, clock input) 1.08–1.32 V, \|vdda − vddd\| ≤ 0.1 V (no level shifters) / ground |
| ibias | in | 20 nA sourced in by the host, from its own rail (counted apart from vdda) |
| clk | in | 32.768 kHz on vddd levels while en = 1; buffered inside (stdcell buf_2, buf_4). Simulated: 2 ns edges through 1 kΩ, and a 1 kΩ driver into a load that gives 10 ns 10–90 % edges (row clock_slow_edges) |
| en | in | 1: wake, calibrate, then active; 0: power-down (asynchronous, synchronised in cal_fsm) |
| rst_n | in | asynchronous reset of cal_fsm, active low |
| pd0..pd7 | in | photodiode cathodes (anodes at vss); benches use a current source with 0.5 pF |
| vout | out | readout output (1 pF load in the benches): rises for a local change of either sign |
| done, err | out | calibration finished; err: final code 8'h00 or 8'hFF (out of range, no bias, stuck comparator) |
| code0..code7 | out | the trim code |

## Set-up

    make typ     # the whole channel in ngspice at the typical corner (cal_fsm's RTL in the loop), printing its figures
    make test    # the sign-off and CI's command: both signoff configurations, the pending list, the run times

The project needs the machine's `signoff` command (the sign-off), ngspice 45
with d_cosim, Icarus Verilog, Yosys, KLayout and the IHP SG13G2 kit under
`PDK_ROOT`. `signoff run` ends with one verdict line: only **SIGNOFF PASS** is
signed off. SIGNOFF OPEN means that everything that failed stands on the
pending list, signoff/pending, which CI prints with every row, cell and fault
of the specification not built yet. Other targets: `make corners`, `make mc`,
`make blocks`, `make layout`, `make logic-tb`, `make tests`, `make cal_fsm`.

## Results

Run C16: `bash .ci/run` on a clean clone of commit ec917a8 on 2026-12-24, this
machine, 8 cores, empty HOME, shared/ read-only, 24 minutes: exit 0; SIGNOFF
PASS fa_ab_array; SIGNOFF OPEN specring, every miss on the pending list
(signoff/pending), and the circuit fault caught. Every channel, mc, flicker and
power-down run simulates the drawn fa_ab_array from its extraction (capacitance
only) and every other block from its schematic: "extracted" below (signoff's
report calls such figures "schematic", since not every cell is drawn). Corners:
typ (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, 0 C), fast_hot (ff, 1.32 V, 70 C);
slow_hot (ss, 1.08 V, 70 C, the slow corner's passives) is run for the
single-sector row alone, for a +10 % and a -10 % step.

| specification row | limit | typ | slow_cold | fast_hot | slow_hot | view | status |
|---|---|---|---|---|---|---|---|
| single_sector_peak (+10 %, one sector, 1 nA) | ≥ 60 mV | 125.7 | 116.8 | 126.0 | 74.8 | extracted | met |
| single_sector_peak (-10 %, one sector, 1 nA) | ≥ 60 mV | not run | not run | not run | 49.6 | extracted | unmet at slow_hot (pending) |
| global_rejection (50 samples, before trim) | ≤ 0.25 | worst 0.0124 | | | | extracted | met |
| polarity_symmetry (50 samples, before trim) | ≥ 0.4 | worst 0.570 | | | | extracted | met |
| calibration_time (en to done, vout within 5 mV of its settled baseline) | ≤ 2 ms | 1.258 | 1.258 | 1.258 | does not hold | extracted | met at the three corners; unmet at slow_hot (pending) |
| active_current (vdda + vddd + ibias) | ≤ 3 µA | 1.003 | | | | extracted | met |
| powerdown_current (vdda) | ≤ 50 nA | | | 34.9 | | extracted | met |
| model_agreement | ≤ 20 % | | | | | | not built (issue 7) |
| active_current_stretch | ≤ 1.5 µA | 1.003 | | | | extracted | met |
| single_sector_peak_100pA (stretch) | ≥ 60 mV | 127.0 | 97.1 | 117.7 | not run | extracted | met |

single_sector_peak fails for a -10 % step at ss, 1.08 V, 70 C: 49.6 mV (the
project's row single_sector_peak_neg_slow_hot; pending). The stepped receptor
rests 0.07 V above the floor that its vll generator sets, so it falls 67 mV
where a +10 % step rises 83 mV. A receptor that met the row (112.4 mV in a bench
run) made the solver stop in CI's mc and flicker runs and was not landed (design
failures, photoreceptor, -10 % single-sector step at ss, 1.08 V, 70 C). A bench
run of the landed receptor at slow_cold and 100 pA gives 49.1 mV for -10 % (no row
runs it; pending: slow_cold-100pA-neg). The +10 % single-sector row at slow_hot
is the project's row single_sector_peak_slow_hot; the same run's settle error is
7.7 mV (at most 5), from the readout's V_off at that crossing, so
calibration_time does not hold there (pending: crossing-channel-ss_hot-settle,
crossing-readout-ss_hot). The receptor's A1_eff there is 25.4 (at least 34;
bench run, pending: crossing-photoreceptor-ss_hot).

Run C16, further: the calibrating channel settles within 0.88 / 0.02 / 1.60 mV
of its settled baseline (settle_error), and cal_fsm's stdcell netlist on
transistors matches the RTL at every corner (fsm_matches_rtl); at 10 nA it peaks
at 146.4 / 133.5 / 155.8 mV with err 0. The receptors' vfb at the rst_pr fall lies
within 0.0033 mV of its reset operating point at 1 nA in the whole channel
(channel_wake_error, ±0.1 mV); a 32-cycle WAKE changes the code by 0 LSB and the
baseline by -0.003 mV (wake_long_code, wake_long_baseline). The trim code spreads
by 0 LSB over four flicker release phases (flicker_code_spread, typ). The
all-eight step with 20, 50 and 100 µs edges gives a global ratio of 0.0064 / 0.0060 / 0.0054
(global_rise); the sectors' rest offsets have σ 2.95 mV over 50 samples
(mc_delta_sigma); the trimmed codes span 73 to 153 and vout − vref after release
lies within -2.32 to +1.48 mV. The receptor's A1_eff is 35.4 / 35.4 / 34.3 and its
V_off spread 0.888 mV over 20 samples at typ (pr_leak_offset_sigma). Misses, each in
signoff/pending: single_sector_peak_neg_slow_hot 49.6 mV, flicker_window_lo -82.1 mV
(slow_cold), flicker_window_hi -120.5 mV (fast_hot), flicker_window_hi_10nA -89.6 mV,
ab_delta_pm_neg -19.25 mV (slow_cold). Run time (scripts/run_times.py): longest run
9.2 minutes (≤ 20), longest mc sample 2.04 minutes (≤ 2: over), 179.9 minutes of run
wall time in all (≤ 180), with no other work on the machine.

Earlier runs: C15 (commit 3536e6c) and C14 (commit d9f7424) ran the receptor of
issue 17 and had SIGNOFF FAIL: solver stops in mc, flicker, flicker_trim and
wake_long runs (design failures); C12 and C13 (commits df9a21e and 17e2a48) had the
figures above on the same netlists, with 324.8 minutes of run wall time on a shared
machine; C11 (commit bbdf65e, the receptor of issue 14) lost mc samples 4, 20
and 21 to solver stops, mended in the mc deck after it (design failures); C10 (commit
33f46ea) had exit 0 on the receptor before issue 14, whose single-sector peak at slow_hot
was 49.5 mV in a bench run; C9 (commit d2a3a56) stopped at mc sample 31 in the supply ramp, mended
after it (design failures); C8 (commit 8a5f939) had exit 0 with a receptor of
larger capacitors that was not kept (it lost the 100 pA stretch at slow_cold); C6
(commit 8fdee7c) had SIGNOFF FAIL for the wall-time row channel_run_time, dropped
after it.

The paragraphs and the project table below are from earlier runs (C3, C4), as each
says, before the wake clamp, the 10 nA channel rows and the rise-time case.

Offsets before and after trim (50 samples, typ, run C3): the sectors' rest
offsets vrcp_k − vavg have σ 2.33 mV (row mc_delta_sigma, at most 4); the trimmed
codes span 86 to 172 (mc_trim_in_range, 1 to 254); vout − vref after the
release at the trimmed code lies within −1.61 to +1.48 mV (mc_baseline_post,
±5 mV). The calibrating channel (cal_fsm's RTL in the loop) trims to codes 125,
113 and 134 at typ, slow_cold and fast_hot, settles within 0.88, 0.02 and 1.60
mV (settle_error, at most 5), and cal_fsm's stdcell netlist on transistors
reaches the same code and done time from the same comparator decisions
(fsm_matches_rtl) at every corner.

Project rows (run C3; worst over the three corners unless a corner is named):

| block | rows and worst figures | status |
|---|---|---|
| photoreceptor | A1_eff ≥ 34.4 (≥ 34); leakage V_off 1.0–1.33 mV (±5), σ 0.84 mV (≤ 1); τ_adapt ≥ 26.5 ms (≥ 20); vfb error at the rst_pr fall ≤ 0.018 mV (±0.1); DC spread σ 3.31 mV (≤ 4.7); overshoot ≤ 2.8 % (1 nA), ≤ 8.6 % (100 pA); loop PM ≥ 72°, GM ≥ 57.6 dB | met |
| readout | A2_eff ≥ 16.4 (≥ 15); V_off −0.42 to 1.86 mV (±2); τ_adapt ≥ 22.8 ms; release step ≤ 0.23 mV; reset settling ≤ 23.3 µs (≤ 25); I_sum/I_T 0.97–1.12 (±15 %); loop PM ≥ 91.5°, GM ≥ 34.3 dB | met |
| mirror, DAC, bias | mirror gain −1.33 to +1.70 % (±3 %), start-up from power-down −0.70 to +0.54 % after 150 µs; DAC DNL 0.48 / −0.15 LSB, reach −0.87 / +0.81 I_T (±0.75); bias tail 9.76–10.0 nA | met |
| fa_ab_array | follower offset ≤ 0.68 mV systematic, σ 1.18 mV; τ_vavg ≤ 1.05 µs; loop PM ≥ 59.8°, GM ≥ 20.7 dB; antibump α 3.9–4.6, centre within 0.06 µV, σ 1.12 mV, common-mode share ≤ 0.24 % (extracted array 0.23 %); centroid offset 0 µV under a 1 mV/mm gradient | met |
| strongarm | offset σ 1.10 mV (≤ 2, 20 samples); decision 285 ns; power-down 4.9 nA (≤ 5) | met |
| power-down (fast_hot) | whole channel 34.6 nA against the plan's 40 nA table; array 14.3 nA (≤ 15) and every block's share within its term | met |
| cal_fsm and clock | 41.2 cycles en to done with 10 ns clock edges (clock_slow_edges); err with a stuck comparator and with ibias = 0 | met |
| 10 nA background (analog core and SAR) | peak ≥ 123.4 mV, polarity ≥ 0.91, global ≤ 0.026, code 113–133 | met |
| flicker (100 Hz, 10 %) | ripple 0.90 mV at typ (≤ 5); global ratio under frozen flicker ≤ 0.083; vrcp window at 1 nA −89 mV (slow_cold) and −111 mV (fast_hot), top headroom case −79 mV | window rows unmet (pending) |

Faults: the antibump with one middle device at half width is caught by ab_centre
(3.25 mV at slow_cold); one array cell's halves on one side of the centre is
caught by centroid_offset (113 µV).

## Block diagram

```
pd[0..7] ─► photoreceptor ×8 ─vrcp[k]─► fa_ab_array (drawn): fa_ota ×8 ─► vavg (the mean)
 (bench: I + 0.5 pF)  (log, A1_eff ≥ 34)            antibump ×8 (vrcp[k], vavg) ─► isum
                                                                  │
                                                    mirror (P 1:1 then N 1:1)
                  trim_dac (offset binary: (code−128)·I_LSB) ─► iro ◄─ sinks I_sum
                       ▲ code[7:0]                   readout (log TIA, A2_eff ≥ 15) ─► vout
                       │                             replica (DC copy at I_T)     ─► vref
 clk ─► clkin ─► cal_fsm (vddd) ◄── cmp ── strongarm (vout vs vref) ◄── clk_cmp
 ibias, en ─► bias ─► every bias line      rst_pr, rst_ro ─► reset switches; done, err ─► host
```

## Design review

doc/design_review.rst states each finding of the plan's two design-review
rounds (R1 to R31) in the project's words, with the benches, rows and tests
that cover it and its status after the run named above.

## Files

| folder | what |
|---|---|
| spice/ | one block a file, sizes and their reasons beside the devices; specring.sp the top level and clock input; cal_fsm.spice generated from rtl/ by scripts/synth_cal_fsm.sh |
| layout/ | fa_ab_array.py: the drawn common-centroid array (make layout writes build/layout/fa_ab_array.gds and doc/fa_ab_array.png) |
| rtl/ | cal_fsm.sv, the wake-up sequence and SAR |
| tb/ | Icarus test of cal_fsm |
| benches/ | ngspice decks and their drivers (channel.py, loopgain.py, centroid.py, ro_vfb2.py, pr_groups.py) |
| signoff/ | specring.toml (channel and project rows), specring.limits.toml (locked), photoreceptor.toml, readout.toml, fa_ab_array.toml (the drawn array), crossings.toml (outside CI), pending |
| tests/ | tests of the benches' measurement code (make tests); cases/ the inputs the project wrote, with the deliberate test bugs (patches) that the sign-off applies to copies |
| scripts/ | synthesis of cal_fsm, the run-time table |
| doc/ | design_review.rst, fa_ab_array.png |
| notes/ | failures.md (each failed design attempt, cause and fix), crossings.md (the crossing corners) |

Licence: Apache-2.0 (LICENSE), as the kit.
