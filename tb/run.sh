#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
case ${1:-} in
  bench) bench=sequencer_tb; figure=failures ;;
  reset) bench=reset_tb; figure=unknown_outputs ;;
  *)
    echo "usage: tb/run.sh bench|reset" >&2
    exit 2
    ;;
esac

if [[ -z ${PDK_ROOT:-} ]]; then
  echo "run.sh: PDK_ROOT is not set" >&2
  exit 1
fi
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
out=$root/build/sequencer
mkdir -p "$out"

iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s "$bench" -o "$out/$bench.vvp" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
  "$root/rtl/sequencer.sv" "$root/tb/$bench.sv"

log=$out/$bench.log
vvp -n "$out/$bench.vvp" | tee "$log"

if ! grep -Eq "^$figure = [0-9]+$" "$log"; then
  echo "run.sh: no '$figure = N' line from $bench" >&2
  exit 1
fi
