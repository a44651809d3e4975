#!/usr/bin/env bash
# sequence: the macro through PD, RX, TX and RX again, and the static RX front-end's gain from .ac
# The co-simulation runs once a deck, so the .ac has a deck of its own.
set -euo pipefail
root=$PWD
. "$root/benches/run_decks.sh"
cd "$SIGNOFF_DIR"
ln -sf "$root/build/rtl/sequencer.vvp" sequencer.vvp

for part in sequence_static sequence_tran; do
  printf '* %s at %s\n.include %s\n.include %s\n.include %s\n.end\n' "$part" "$SIGNOFF_CORNER" \
    "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST" "$root/benches/$part.sp" > "$part.sp"
  run_deck sequence "$part"
done

cd "$root"
python3 -m meas sequence --dir "$SIGNOFF_DIR"
