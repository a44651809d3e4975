#!/usr/bin/env bash
# sequencer_reset: the sequencer's reset test in Icarus against the kit's cell models, on the RTL or, with the
# argument routed, on the routed netlist of make flow
set -euo pipefail
root=$PWD
view=${1:-rtl}
work=${SIGNOFF_DIR:-$root/build/sequencer_reset_$view}
verilog=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$work"
cd "$work"

# the kit files go in as libraries, as in the build for d_cosim
sources=("$root/rtl/sequencer.sv" "$root/rtl/sequencer_reset_tb.sv")
defines=()
case "$view" in
  rtl) ;;
  routed)
    # The netlist's module takes another name beside the RTL reference, and each cell a delay of 1 ns, so
    # that the clock tree's buffers order the flops' edges as the routed tree does.
    netlist=$root/build/flow/orfs/results/sky130hd/sequencer/base/6_final.v
    [ -f "$netlist" ] || { echo "sequencer_reset: no routed netlist $netlist; run make flow" >&2; exit 1; }
    sed 's/^module sequencer (/module sequencer_routed (/' "$netlist" > sequencer_routed.v
    grep -q '^module sequencer_routed (' sequencer_routed.v || { echo "sequencer_reset: no module sequencer in $netlist" >&2; exit 1; }
    sources+=(sequencer_routed.v)
    defines=(-DROUTED -DDUT=sequencer_routed) ;;
  *) echo "sequencer_reset: unknown view $view (rtl or routed)" >&2; exit 1 ;;
esac
delay=$([ "$view" = routed ] && echo '#1' || echo '')
if ! iverilog -g2012 -DFUNCTIONAL "-DUNIT_DELAY=$delay" "${defines[@]}" -s sequencer_reset_tb -o sequencer_reset.vvp \
    -l "$verilog/primitives.v" -l "$verilog/sky130_fd_sc_hd.v" "${sources[@]}" > iverilog.log 2>&1; then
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
for figure in cases wrong_levels unknown_outputs listed_misses diverged; do
  grep -qE "^$figure = [0-9]+$" reset.log || { echo "sequencer_reset: no $figure line in $work/reset.log" >&2; exit 1; }
done
