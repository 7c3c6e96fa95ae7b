#!/bin/sh
# Icarus test of rtl/cal_fsm.sv (tb/cal_fsm_tb.sv). Its last line is "N passed, N failed";
# exits non-zero on any failure, on a build or run error, or if that line is missing.
cd "$(dirname "$0")/.." || exit 2
tmp=${TMPDIR:-/tmp}/cal_fsm_tb.$$
iverilog -g2012 -o "$tmp.vvp" rtl/cal_fsm.sv tb/cal_fsm_tb.sv || exit 2
vvp -n "$tmp.vvp" > "$tmp.log" 2>&1
rc=$?
cat "$tmp.log"
last=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$tmp.log" | tail -n 1)
rm -f "$tmp.vvp" "$tmp.log"
[ $rc -eq 0 ] || exit 1
case "$last" in
  *" passed, 0 failed") exit 0 ;;
  *) exit 1 ;;
esac
