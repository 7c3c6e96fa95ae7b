#!/usr/bin/env python3
"""Blackbox Verilog modules for the sg13g2 stdcells, ports in the SPICE subckt's order
(VDD and VSS left off: write_spice appends its supply nets after the ports)."""
import sys

cells = []
with open(sys.argv[1]) as f:
    for line in f:
        t = line.split()
        if len(t) > 1 and t[0].lower() == ".subckt":
            ports = [p for p in t[2:] if p not in ("VDD", "VSS")]
            if t[2:][-2:] != ["VDD", "VSS"]:
                continue  # only cells whose supplies come last
            cells.append((t[1], ports))
for name, ports in sorted(cells):
    print(f"(* blackbox *)\nmodule {name}({', '.join(ports)});")
    for p in ports:
        print(f"  inout {p};")
    print("endmodule")
