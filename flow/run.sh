#!/usr/bin/env bash
# groca controller through the stock ORFS flow, then timed at the slow and fast corners
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Yosys' abc hangs where TMPDIR is a long path, and the tools keep their
# settings under HOME, which must stay inside the run folder
export TMPDIR=/tmp
export HOME=$run/home
mkdir -p "$HOME"

fail() { echo "flow: $*" >&2; exit 1; }

# Stock flow, from a clean run folder
rm -rf "$run"/{results,logs,objects,reports,timing}
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=2 \
  > "$run/flow.log" 2>&1 || { tail -40 "$run/flow.log" >&2; fail "ORFS stopped, see $run/flow.log"; }

stage=sky130hd/groca_ctrl/base
odb=$run/results/$stage/6_final.odb
drc=$run/reports/$stage/5_route_drc.rpt
[[ -s $odb ]] || fail "no $odb"
[[ -f $drc ]] || fail "no $drc"

# Timing, one corner a session: slow Liberty with the max RC rules, fast with min
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rules=$PDK_ROOT/sky130A/libs.tech/openlane
mkdir -p "$run/timing"
for corner in slow fast; do
  case $corner in
    slow) liberty=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib rc=max antennas=1 ;;
    fast) liberty=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib rc=min antennas=0 ;;
  esac
  GROCA_CORNER=$corner GROCA_LIBERTY=$liberty GROCA_RC_RULES=$rules/rules.openrcx.sky130A.$rc.calibre \
  GROCA_ODB=$odb GROCA_SDC=$root/flow/constraint.sdc GROCA_OUT=$run/timing GROCA_ANTENNAS=$antennas \
    openroad -no_init -threads 2 -exit "$root/flow/timing.tcl" > "$run/timing/$corner.log" 2>&1 \
    || { tail -20 "$run/timing/$corner.log" >&2; fail "timing at $corner stopped"; }
  [[ -s $run/timing/$corner.figures ]] || fail "no figures at $corner"
done

number='^-?[0-9]+(\.[0-9]+)?$'
figure() {  # figure NAME FILE: the value printed as "NAME = value"
  local value
  value=$(awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2")
  [[ $value =~ $number ]] || fail "no number for $1 in $2"
  echo "$value"
}

# Violations are the detailed router's DRC markers in its final report plus the
# nets that check_antennas finds on the routed layout
markers=$(grep -c '^ *violation type:' "$drc" || true)
[[ $markers =~ $number ]] || fail "can't count the markers in $drc"
antenna_nets=$(figure antenna_nets "$run/timing/slow.figures")

setup_slow=$(figure setup_slack_ns "$run/timing/slow.figures")
setup_fast=$(figure setup_slack_ns "$run/timing/fast.figures")
hold_slow=$(figure hold_slack_ns "$run/timing/slow.figures")
hold_fast=$(figure hold_slack_ns "$run/timing/fast.figures")
worst() { awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'; }

echo "violations = $((markers + antenna_nets))"
echo "setup_slack_ns = $(worst "$setup_slow" "$setup_fast")"
echo "hold_slack_ns = $(worst "$hold_slow" "$hold_fast")"
