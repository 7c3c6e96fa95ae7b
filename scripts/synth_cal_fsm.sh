#!/bin/sh
# Synthesises rtl/cal_fsm.sv onto sg13g2_stdcell (typical Liberty) with Yosys and writes
# spice/cal_fsm.spice: .subckt cal_fsm with code flattened into code0..code7 and the
# supply pins vddd vss, each stdcell instance connected in the pin order of the kit's
# SPICE subckts. Deterministic: a second run writes the same file.
set -eu
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
export TMPDIR=/tmp
LIB=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CELLSPICE=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
work=$(mktemp -d /tmp/synth_cal_fsm.XXXXXX)
trap 'rm -rf "$work"' EXIT

# Blackbox cell modules whose ports follow the kit's SPICE pin order (supplies left off):
# write_spice connects instance pins in module port order.
python3 scripts/stdcell_stubs.py "$CELLSPICE" > "$work/cells_stub.v"

LIB=$LIB STUB=$work/cells_stub.v OUT=$work/cal_fsm_raw.spice \
  yosys -q -c scripts/synth_cal_fsm.tcl > "$work/yosys.log" 2>&1 || { cat "$work/yosys.log"; exit 1; }

python3 scripts/cal_fsm_spice_wrap.py "$work/cal_fsm_raw.spice" \
  "$(yosys -V | head -n 1)" > spice/cal_fsm.spice
echo "wrote spice/cal_fsm.spice ($(grep -c '^X' spice/cal_fsm.spice) cells)"
