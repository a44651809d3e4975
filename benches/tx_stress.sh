#!/usr/bin/env bash
# tx_stress: one TX transient a case, each in its own ngspice run, then the figures over every case
# A second transient in one ngspice run of this circuit stopped on a timestep too small, so each case runs apart.
set -euo pipefail
root=$PWD
. "$root/benches/run_decks.sh"
cd "$SIGNOFF_DIR"

# load R (ohm), L (H) and C (F) in series at the board, and the PA's EMF amplitude (V): +20 dBm available into
# 50 ohm, into 3:1 (reflection 0.5 at 0, 45, ..., 315 degrees against 50 ohm at 2.44 GHz), then +23 dBm into 50 ohm
cases=(
  "50 1e-15 1 6.3246"
  "150 1e-15 1 6.3246"
  "69.074 4.248e-9 1 6.3246"
  "30 2.609e-9 1 6.3246"
  "19.161 1.178e-9 1 6.3246"
  "16.667 1e-15 1 6.3246"
  "19.161 1e-15 3.611e-12 6.3246"
  "30 1e-15 1.631e-12 6.3246"
  "69.074 1e-15 1.002e-12 6.3246"
  "50 1e-15 1 8.9337"
)
rm -f case_*.raw
for index in "${!cases[@]}"; do
  read -r resistance inductance capacitance emf <<< "${cases[$index]}"
  printf '* tx_stress case %s at %s\n.include %s\n.include %s\n.param load_r=%s load_l=%s load_c=%s pa_emf=%s\n.include %s\n.end\n' \
    "$index" "$SIGNOFF_CORNER" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$resistance" "$inductance" "$capacitance" "$emf" \
    "$root/benches/tx_stress.sp" > "case_$index.sp"
  run_case tx_stress "$index"
done

cd "$root"
python3 -m meas tx_stress --dir "$SIGNOFF_DIR"
