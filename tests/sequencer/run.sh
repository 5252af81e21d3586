#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
cells="${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
work="${SIGNOFF_DIR:-$root/build/rtl/sequencer_test}"
mkdir -p "$work"

# COMPILE AND RUN
# The kit's cell file is read as a library, so only sg13g2_lgcp_1 is elaborated.
# iverilog's complaints about the cells' specify blocks stay in the compile log.
run_bench() {
  if ! iverilog -g2012 -Wall -s "$1" -o "$work/$1.vvp" \
      "$root/tests/sequencer/$1.sv" "$root/rtl/sequencer.sv" \
      -l "$cells/sg13g2_stdcell.v" -l "$cells/sg13g2_udp.v" > "$work/$1.compile.log" 2>&1; then
    grep -v "sorry: ifnone" "$work/$1.compile.log" >&2 || true
    echo "$1: compilation failed" >&2
    exit 1
  fi
  if ! vvp -n "$work/$1.vvp" > "$work/$1.log" 2>&1; then
    cat "$work/$1.log" >&2
    echo "$1: simulation failed" >&2
    exit 1
  fi
  grep -v '\$finish called' "$work/$1.log" || true
}

run_bench tb_sequencer
run_bench tb_sequencer_reset

# FIGURES
failures=$(sed -n 's/^tb_sequencer failures: \([0-9][0-9]*\)$/\1/p' "$work/tb_sequencer.log")
unknown=$(sed -n 's/^tb_sequencer_reset unknown outputs: \([0-9][0-9]*\)$/\1/p' "$work/tb_sequencer_reset.log")
if [ "$(echo $failures | wc -w)" -ne 1 ] || [ "$(echo $unknown | wc -w)" -ne 1 ]; then
  echo "a bench ended without its count" >&2
  exit 1
fi

echo "failures = $failures"
echo "unknown_outputs = $unknown"
