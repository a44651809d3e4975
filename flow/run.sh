#!/usr/bin/env bash
# sequencer_flow: the sequencer through the stock ORFS flow on sky130hd, then its timing at each corner and its leakage
set -euo pipefail
root=$PWD
work=${SIGNOFF_DIR:-$root/build/flow}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
for tool in openroad yosys klayout make python3; do
  command -v "$tool" >/dev/null || { echo "sequencer_flow: $tool is not on PATH" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "sequencer_flow: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }

orfs=$work/orfs
results=$orfs/results/sky130hd/sequencer/base
rm -rf "$orfs" "$work"/timing_* "$work"/flow_*.log
mkdir -p "$orfs"

# The stock Makefile runs in FLOW_HOME and writes only under WORK_HOME
flow() {
  PYTHONDONTWRITEBYTECODE=1 make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
    NUM_CORES=2 OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" "$@"
}

# The platform's DRC deck asks for four threads, so the flow reads a run-time copy that asks for two
deck=$work/sky130hd.lydrc
sed 's/^threads([0-9]*)$/threads(2)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
grep -q '^threads(2)$' "$deck" || { echo "sequencer_flow: the DRC deck sets no thread count to change" >&2; exit 1; }

start=$(date +%s)
for target in finish drc; do
  if ! flow "$target" KLAYOUT_DRC_FILE="$deck" > "$work/flow_$target.log" 2>&1; then
    tail -n 30 "$work/flow_$target.log" >&2
    echo "sequencer_flow: make $target failed; see $work/flow_$target.log" >&2
    exit 1
  fi
done
echo "flow: make finish and make drc in $(( $(date +%s) - start )) s, logs under $orfs/logs"

# Timing, one corner a session, on the final SPEF
export SEQUENCER_SDC=$root/flow/constraint.sdc TIMING_RESULTS=$results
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
