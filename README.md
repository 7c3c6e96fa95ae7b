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

REVIEW_TABLE
