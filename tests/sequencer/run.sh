#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
cells="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
work="${SIGNOFF_DIR:-$root/build/rtl/sequencer_test}"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Files are named from the project's root, as the logs then show them.
cd "$root"

# COMPILE
# The kit's cell file is read as a library, so only sg13g2_lgcp_1 is elaborated.
# iverilog's complaints about the cells' specify blocks stay in the compile log.
compile_bench() {
  bench=$1
  shift
  if ! iverilog -g2012 -Wall -s "$bench" -o "$work/$bench.vvp" \
      "tests/sequencer/$bench.sv" rtl/sequencer.sv "$@" \
      -l "$cells/sg13g2_stdcell.v" -l "$cells/sg13g2_udp.v" > "$work/$bench.compile.log" 2>&1; then
    grep -v "sorry: ifnone" "$work/$bench.compile.log" >&2 || true
    echo "$bench: compilation failed" >&2
    exit 1
  fi
}

# RUN
run_bench() {
  bench=$1
  log=$2
  shift 2
  if ! vvp -n "$work/$bench.vvp" "$@" > "$work/$log.log" 2>&1; then
    cat "$work/$log.log" >&2
    echo "$log: simulation failed" >&2
    exit 1
  fi
  grep -v '\$finish called' "$work/$log.log" || true
}

compile_bench tb_sequencer rtl/hop_ramp_model.sv
compile_bench tb_sequencer_reset

# The residue checks run with the model's noise off.
run_bench tb_sequencer tb_sequencer_range \
  +model_params=tests/cases/model/plan.txt +model_noise=0 \
  +inputs=tests/cases/sequencer/range.txt
run_bench tb_sequencer tb_sequencer_late \
  +model_params=tests/cases/model/slow_ramps.txt +model_noise=0 \
  +inputs=tests/cases/sequencer/late.txt
run_bench tb_sequencer_reset tb_sequencer_reset

# FIGURES
count() {
  sed -n "s/^$1: \([0-9][0-9]*\)$/\1/p" "$work/$2.log"
}

range=$(count "tb_sequencer failures" tb_sequencer_range)
late=$(count "tb_sequencer failures" tb_sequencer_late)
unknown=$(count "tb_sequencer_reset unknown outputs" tb_sequencer_reset)
for figure in "$range" "$late" "$unknown"; do
  if [ "$(echo $figure | wc -w)" -ne 1 ]; then
    echo "a bench ended without its count" >&2
    exit 1
  fi
done

echo "failures = $((range + late))"
echo "unknown_outputs = $unknown"
