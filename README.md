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

RESULTS_PLACEHOLDER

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
