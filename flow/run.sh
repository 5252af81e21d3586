#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="${SIGNOFF_DIR:-$root/build/flow}"
flow_home="${FLOW_HOME:-/opt/orfs/flow}"
orfs="$work/orfs"
results="$orfs/results/ihp-sg13g2/sequencer/base"
logs="$orfs/logs/ihp-sg13g2/sequencer/base"
reports="$work/reports"

export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export PROJECT_ROOT="$root"
export SEQUENCER_SDC="$root/flow/sequencer.sdc"
# yosys-abc hangs where TMPDIR is long
export TMPDIR=/tmp
cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"

fail() {
  echo "flow: $*" >&2
  exit 1
}

# A figure is the one number that its pattern finds in its file.
figure() {
  test -s "$2" || fail "$2 is missing or empty"
  value=$(sed -n "$1" "$2")
  case "$value" in
    ""|*[!0-9eE.+-]*) fail "no single figure for '$1' in $2" ;;
  esac
  echo "$value"
}

rm -rf "$orfs" "$reports"
mkdir -p "$orfs" "$reports"
start=$(date +%s)

# ROUTED DESIGN
# The flow's own LVS target fails as installed, so the run stops at its final report.
if ! make -C "$orfs" -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    FLOW_HOME="$flow_home" WORK_HOME="$orfs" NUM_CORES="${NUM_CORES:-4}" OR_SEED=1 \
    finish > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  fail "the OpenROAD flow failed, see $work/flow.log"
fi
for file in 6_final.odb 6_final.spef 6_final.v 6_final.gds; do
  test -s "$results/$file" || fail "the flow left no $file"
done

# ROUTED NETLIST UNDER THE BENCH
# The bench runs once in full as a check of the routed netlist, and once more for the
# power window alone.
sed 's/^module sequencer (/module sequencer_routed (/' "$results/6_final.v" > "$work/sequencer_routed.v"
if ! iverilog -g2012 -s tb_sequencer -s power_dump -o "$work/tb_routed.vvp" \
    "$root/tests/sequencer/tb_sequencer.sv" "$root/rtl/hop_ramp_model.sv" "$root/flow/routed_bench.sv" \
    "$work/sequencer_routed.v" \
    -l "$cells/verilog/sg13g2_stdcell.v" -l "$cells/verilog/sg13g2_udp.v" > "$work/tb_routed.compile.log" 2>&1; then
  grep -v "sorry: ifnone" "$work/tb_routed.compile.log" >&2 || true
  fail "the routed bench did not compile"
fi
bench_arguments="+model_params=$root/tests/cases/model/plan.txt +model_noise=0 +inputs=$root/tests/cases/sequencer/range.txt"
vvp -n "$work/tb_routed.vvp" $bench_arguments > "$work/tb_routed.log" 2>&1 \
  || fail "the routed bench failed, see $work/tb_routed.log"
vvp -n "$work/tb_routed.vvp" $bench_arguments +vcd="$work/power_window.vcd" > "$work/power_window.log" 2>&1 \
  || fail "the power window run failed, see $work/power_window.log"
routed_failures=$(figure 's/^tb_sequencer failures: \([0-9][0-9]*\)$/\1/p' "$work/tb_routed.log")
window_ns=$(figure 's/^power window: \([0-9.]*\) ns$/\1/p' "$work/power_window.log")

# TIMING AND POWER
# Each corner is timed in a session of its own, and power is read at the typical one.
for corner in slow fast typ; do
  vcd=""
  case $corner in
    slow) library=sg13g2_stdcell_slow_1p08V_125C ;;
    fast) library=sg13g2_stdcell_fast_1p32V_m40C ;;
    typ)  library=sg13g2_stdcell_typ_1p20V_25C vcd="$work/power_window.vcd" ;;
  esac
  if ! REPORT_LIB="$cells/lib/$library.lib" REPORT_VCD="$vcd" REPORT_SCOPE=tb_sequencer/dut/routed \
      RESULTS="$results" REPORT_DIR="$reports" REPORT_CORNER=$corner \
      openroad -exit -no_init -no_splash -threads 1 "$root/flow/report.tcl" > "$reports/$corner.log" 2>&1; then
    tail -n 20 "$reports/$corner.log" >&2
    fail "the $corner report failed"
  fi
  if grep -q '^\[ERROR\|STA-1450\|STA-1452\|STA-1453' "$reports/$corner.log"; then
    grep '^\[ERROR\|STA-1450\|STA-1452\|STA-1453' "$reports/$corner.log" >&2
    fail "the $corner report has errors or a bad activity file"
  fi
done

setup_slow=$(figure 's/^worst slack max \(.*\)$/\1/p' "$reports/slow.timing.rpt")
setup_fast=$(figure 's/^worst slack max \(.*\)$/\1/p' "$reports/fast.timing.rpt")
hold_slow=$(figure 's/^worst slack min \(.*\)$/\1/p' "$reports/slow.timing.rpt")
hold_fast=$(figure 's/^worst slack min \(.*\)$/\1/p' "$reports/fast.timing.rpt")
unannotated=$(figure 's/^unannotated *\([0-9][0-9]*\)$/\1/p' "$reports/typ.power.rpt")
power_w=$(figure 's/^Total *[^ ]* *[^ ]* *[^ ]* *\([^ ]*\) .*/\1/p' "$reports/typ.power.rpt")
[ "$unannotated" -eq 0 ] || fail "$unannotated pins have no activity from the bench"

# ROUTING AND SIZE
metrics() {
  python3 - "$@" <<'PYTHON'
import json, sys
value = json.load(open(sys.argv[1]))[sys.argv[2]]
float(value)
print(value)
PYTHON
}
drc=$(metrics "$logs/5_2_route.json" detailedroute__route__drc_errors) || fail "no violation count in 5_2_route.json"
cell_count=$(metrics "$logs/6_report.json" finish__design__instance__count__stdcell) || fail "no cell count in 6_report.json"
cell_area=$(metrics "$logs/6_report.json" finish__design__instance__area__stdcell) || fail "no cell area in 6_report.json"
die_area=$(metrics "$logs/6_report.json" finish__design__die__area) || fail "no die area in 6_report.json"

# FIGURES
awk -v slow_setup="$setup_slow" -v fast_setup="$setup_fast" -v slow_hold="$hold_slow" -v fast_hold="$hold_fast" \
    -v power="$power_w" 'BEGIN {
  printf "setup_slack_ns = %.4f\n", (slow_setup < fast_setup ? slow_setup : fast_setup)
  printf "hold_slack_ns = %.4f\n", (slow_hold < fast_hold ? slow_hold : fast_hold)
  printf "setup_slack_slow_ns = %.4f\nsetup_slack_fast_ns = %.4f\n", slow_setup, fast_setup
  printf "hold_slack_slow_ns = %.4f\nhold_slack_fast_ns = %.4f\n", slow_hold, fast_hold
  printf "power_mw = %.4f\n", power * 1000
}'
echo "drc_violations = $drc"
echo "cells = $cell_count"
echo "cell_area_um2 = $cell_area"
echo "die_area_um2 = $die_area"
echo "power_window_ns = $window_ns"
echo "routed_bench_failures = $routed_failures"
echo "flow_seconds = $(( $(date +%s) - start ))"
