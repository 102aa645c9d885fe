#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/sequencer/sequencer.vvp}

if [[ -z ${PDK_ROOT:-} ]]; then
  echo "build.sh: PDK_ROOT is not set" >&2
  exit 1
fi
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for file in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
  if [[ ! -f $file ]]; then
    echo "build.sh: missing $file" >&2
    exit 1
  fi
done

mkdir -p "$(dirname "$out")"

# the kit library holds every cell, so the root module is named to keep the
# others from becoming top-level scopes that d_cosim would scan
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 \
  -s sievra_sequencer \
  -o "$out" \
  "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$root/rtl/sequencer.sv"

echo "wrote $out"
