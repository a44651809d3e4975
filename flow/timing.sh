#!/usr/bin/env bash
# sequencer_flow: the routed sequencer of make flow timed at each corner on its final SPEF, then its figures
set -euo pipefail
root=$PWD
work=${SIGNOFF_DIR:?sequencer_flow runs under signoff, which sets SIGNOFF_DIR}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
orfs=$root/build/flow/orfs
results=$orfs/results/sky130hd/sequencer/base
command -v openroad >/dev/null || { echo "sequencer_flow: openroad is not on PATH" >&2; exit 1; }
[ -f "$results/6_final.odb" ] || { echo "sequencer_flow: no routed sequencer in $results; run make flow" >&2; exit 1; }
rm -rf "$work"/timing_* "$work/orfs"
ln -s "$orfs" "$work/orfs"

# Timing, one corner a session
export SEQUENCER_SDC=$root/flow/constraint.sdc TIMING_RESULTS=$results
flow() {
  PYTHONDONTWRITEBYTECODE=1 make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" "$@"
}
corners=$(flow -s print-CORNERS | sed -n 's/^CORNERS: //p')
[ -n "$corners" ] || { echo "sequencer_flow: the config gives no CORNERS" >&2; exit 1; }
for corner in $corners; do
  variable=$(echo "$corner" | tr '[:lower:]' '[:upper:]')_LIB_FILES
  lib=$(flow -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -f "$lib" ] || { echo "sequencer_flow: no Liberty for corner $corner ($lib)" >&2; exit 1; }
  if ! TIMING_CORNER=$corner TIMING_LIB=$lib TIMING_FIGURES=$work/timing_$corner.txt \
      openroad -no_init -threads 2 -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1; then
    tail -n 30 "$work/timing_$corner.log" >&2
    echo "sequencer_flow: timing at $corner failed; see $work/timing_$corner.log" >&2
    exit 1
  fi
done

cd "$root"
python3 -m meas sequencer_flow --dir "$work"
