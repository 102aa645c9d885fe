#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/sequencer
python=python3
if [[ -x $root/.venv/bin/python ]]; then
  python=$root/.venv/bin/python
fi

mkdir -p "$out"
yosys -q -l "$out/synth.log" -c "$root/rtl/synth.tcl"
"$python" "$root/rtl/cells_to_spice.py" "$out/sequencer_synth.json" "$out/sequencer_cells.sp"
echo "wrote $out/sequencer_cells.sp"
