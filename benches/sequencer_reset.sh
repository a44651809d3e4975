#!/usr/bin/env bash
# sequencer_reset: the sequencer's reset test in Icarus, against the kit's cell models
set -euo pipefail
root=$PWD
work=${SIGNOFF_DIR:-$root/build/sequencer_reset}
verilog=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$work"
cd "$work"

# the kit files go in as libraries, as in the build for d_cosim
if ! iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY= -s sequencer_reset_tb -o sequencer_reset.vvp \
    -l "$verilog/primitives.v" -l "$verilog/sky130_fd_sc_hd.v" \
    "$root/rtl/sequencer.sv" "$root/rtl/sequencer_reset_tb.sv" > iverilog.log 2>&1; then
  cat iverilog.log >&2
  echo "sequencer_reset: iverilog failed" >&2
  exit 1
fi

status=0
vvp -n sequencer_reset.vvp > reset.log 2>&1 || status=$?
cat reset.log
if [ "$status" -ne 0 ]; then
  echo "sequencer_reset: vvp failed with status $status; see $work/reset.log" >&2
  exit 1
fi
for figure in cases wrong_levels unknown_outputs listed_misses; do
  grep -qE "^$figure = [0-9]+$" reset.log || { echo "sequencer_reset: no $figure line in $work/reset.log" >&2; exit 1; }
done
