#!/usr/bin/env python3
"""Turns Yosys' write_spice output for cal_fsm into spice/cal_fsm.spice: the header that
says how it was made, the interface's port order with code[k] as codek, and the supply
nets vddd and vss as the last two ports."""
import re
import sys

PORTS = ["clk", "rst_n", "en", "cmp", "rst_pr", "rst_ro", "clk_cmp"] + \
        [f"code{k}" for k in range(8)] + ["done", "err", "vddd", "vss"]

raw, tool = sys.argv[1], sys.argv[2]
body = []
with open(raw) as f:
    for line in f:
        line = line.rstrip("\n")
        if not line or line.startswith("*"):
            continue
        t = line.split()
        if t[0].upper() in (".SUBCKT", ".ENDS", ".END"):
            continue
        if not t[0].upper().startswith("X"):
            sys.exit(f"unexpected line in {raw}: {line}")
        nets = []
        for n in t[1:-1]:
            n = re.sub(r"^code(?:\[(\d)\]|_(\d)_)$", lambda m: "code" + (m.group(1) or m.group(2)), n)
            if n.isdigit():
                n = "n" + n  # Yosys numbers internal nets; keep them off ngspice's node 0
            nets.append(n)
        body.append(" ".join([t[0]] + nets + ["vddd", "vss", t[-1]]))

print("* cal_fsm -- GENERATED, do not edit.")
print(f"* Made by scripts/synth_cal_fsm.sh ({tool}) from rtl/cal_fsm.sv,")
print("* mapped onto sg13g2_stdcell (sg13g2_stdcell_typ_1p20V_25C.lib); instances use the")
print("* kit's stdcell SPICE subckts, pins in their order, supplies vddd and vss last.")
print(".subckt cal_fsm " + " ".join(PORTS))
for line in body:
    print(line)
print(".ends cal_fsm")
