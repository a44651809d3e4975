#!/usr/bin/env bash
# pd_current: the macro's power-down current, the analog front-end's from its deck and the routed sequencer's
# from the kit's cell SPICE, with a bound of the junctions that the kit's cell netlists leave out
set -euo pipefail
root=$PWD
. "$root/benches/run_decks.sh"
cells=${PDK_ROOT:-/opt/pdk}/${PDK:-sky130A}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
netlist=$root/build/flow/orfs/results/sky130hd/sequencer/base/6_final.cdl
[ -f "$netlist" ] || { echo "pd_current: no routed sequencer $netlist; run make flow" >&2; exit 1; }
[ -f "$cells" ] || { echo "pd_current: no kit cell SPICE $cells" >&2; exit 1; }
cd "$SIGNOFF_DIR"

# the front-end takes the configuration's netlist, the sequencer the kit's cells and the flow's CDL
diffusion=$(cd "$root" && python3 -m meas.logic "$netlist" "$cells")
printf '* pd_current, analog, at %s\n.include %s\n.include %s\n.include %s\n.end\n' "$SIGNOFF_CORNER" \
  "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/benches/pd_analog.sp" > pd_analog.sp
for part in pd_logic pd_clock; do
  printf '* %s at %s\n.include %s\n.include %s\n.include %s\n.include %s\n.end\n' "$part" "$SIGNOFF_CORNER" \
    "$SIGNOFF_HEADER" "$cells" "$netlist" "$root/benches/$part.sp" > "$part.sp"
done
printf '* pd_current, junction bound, at %s\n.include %s\n%s\n.include %s\n.end\n' "$SIGNOFF_CORNER" \
  "$SIGNOFF_HEADER" "$diffusion" "$root/benches/pd_junctions.sp" > pd_junctions.sp
for part in pd_analog pd_logic pd_clock pd_junctions; do
  run_deck pd_current "$part"
done

cd "$root"
python3 -m meas pd_current --dir "$SIGNOFF_DIR"
