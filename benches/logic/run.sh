#!/usr/bin/env bash
# Logic bench: the reset test, then the cases around the plant
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/work/logic/bench}
mkdir -p "$work"

iverilog -g2012 -s reset_tb -o "$work/reset_tb.vvp" \
  "$root/rtl/afc_table_pkg.sv" "$root/rtl/leanlock_ctrl.sv" "$root/benches/logic/reset_tb.sv"
vvp -n "$work/reset_tb.vvp" | tee "$work/reset.log"
grep -q '^reset_unknowns = [0-9]*$' "$work/reset.log" || { echo "reset test printed no count" >&2; exit 1; }

SIGNOFF_DIR=$work python3 "$root/benches/logic/bench.py" --log "$work/cases.log"
