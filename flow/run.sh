#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
log=$work/flow.log
cores=${NUM_CORES:-2}

for name in FLOW_HOME PDK_ROOT; do
  if [[ -z ${!name:-} ]]; then
    echo "flow/run.sh: $name is not set" >&2
    exit 1
  fi
done

# the make runs in build/flow, because extraction leaves files in the working folder
flow() {
  (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    NUM_CORES="$cores" "$@") >>"$log" 2>&1
}

failed() {
  tail -n 25 "$log" >&2
  echo "flow/run.sh: $1 failed, see build/flow/flow.log" >&2
  exit 1
}

# every run starts clean, so that no report of an earlier run is read
rm -rf "$work"
mkdir -p "$work"
start=$SECONDS

flow finish drc || failed "the flow"

# sign-off timing, one corner to a session
for corner in slow fast; do
  SEQUENCER_CORNER=$corner flow run RUN_SCRIPT="$root/flow/sta.tcl" RUN_LOG_NAME_STEM="sta_$corner" \
    || failed "timing at the $corner corner"
done

echo "flow/run.sh: done in $((SECONDS - start)) s" >>"$log"
