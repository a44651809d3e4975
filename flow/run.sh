#!/usr/bin/env bash
# The sequencer through the stock ORFS flow on sky130hd (make flow): routed layout, its DRC and its CDL netlist
set -euo pipefail
root=$PWD
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
for tool in openroad yosys klayout make python3; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no ORFS Makefile in $FLOW_HOME" >&2; exit 1; }

orfs=$work/orfs
results=$orfs/results/sky130hd/sequencer/base
rm -rf "$work"
mkdir -p "$orfs"

# The stock Makefile runs in FLOW_HOME and writes only under WORK_HOME
flow() {
  PYTHONDONTWRITEBYTECODE=1 make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" \
    NUM_CORES=2 OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" "$@"
}

# The platform's DRC deck asks for four threads, so the flow reads a run-time copy that asks for two
deck=$work/sky130hd.lydrc
sed 's/^threads([0-9]*)$/threads(2)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
grep -q '^threads(2)$' "$deck" || { echo "flow: the DRC deck sets no thread count to change" >&2; exit 1; }

# finish, the platform's DRC, and the CDL netlist that the logic's transistor benches simulate
start=$(date +%s)
for target in finish drc "$results/6_final.cdl"; do
  name=$(basename "$target")
  if ! flow "$target" KLAYOUT_DRC_FILE="$deck" > "$work/flow_$name.log" 2>&1; then
    tail -n 30 "$work/flow_$name.log" >&2
    echo "flow: make $name failed; see $work/flow_$name.log" >&2
    exit 1
  fi
done
[ -s "$results/6_final.cdl" ] || { echo "flow: no CDL netlist in $results" >&2; exit 1; }
echo "flow: make finish, drc and 6_final.cdl in $(( $(date +%s) - start )) s, logs under $orfs/logs"
