#!/usr/bin/env bash
# groca controller benches in Icarus: the bench around the model and the reset test
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$run"
cd "$run"

iverilog -g2012 -s logic_tb -o logic_tb.vvp "$root/benches/logic_tb.sv" "$root/benches/model_clock.sv" \
  "$root/model/groca.sv" "$root/rtl/groca_ctrl.sv"
iverilog -g2012 -s reset_tb -o reset_tb.vvp "$root/benches/reset_tb.sv" "$root/rtl/groca_ctrl.sv"

vvp -n logic_tb.vvp > logic.log 2>&1 || { tail -20 logic.log >&2; exit 1; }
vvp -n reset_tb.vvp > reset.log 2>&1 || { tail -20 reset.log >&2; exit 1; }

# Only the two figures go to stdout. A bench that stopped early has no figure line, which fails here.
grep '^FAIL' logic.log >&2 || true
sed -n 's/^checks = \([0-9]*\)$/logic_tb: \1 checks/p' logic.log >&2
grep 'unknown output bits' reset.log >&2 || true
for figure in logic.log:failures reset.log:unknown_outputs; do
  log=${figure%%:*}
  name=${figure#*:}
  if [ "$(grep -cE "^$name = [0-9]+$" "$log")" != 1 ]; then
    echo "$log: no single line $name = N" >&2
    exit 1
  fi
  grep -E "^$name = [0-9]+$" "$log"
done
