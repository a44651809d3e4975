#!/usr/bin/env bash
# sequencer_bench: the sequencer under Icarus drives the front-end's model through every mode change
set -euo pipefail
root=$PWD
model="$root/build/model/shivra.osdi"
design="$root/build/rtl/sequencer_probe.vvp"

for built in "$model" "$design"; do
  [ -f "$built" ] || { echo "sequencer_bench: $built is missing; make all builds it" >&2; exit 1; }
done

cd "$SIGNOFF_DIR"
ln -sf "$design" sequencer_probe.vvp
rm -f sequencer.txt failures.txt
PYTHONPATH="$root" python3 -m meas.sequencer stimulus stimulus.sp
printf '* sequencer_bench\n.include stimulus.sp\n.include %s\n.control\npre_osdi %s\n.endc\n.end\n' \
  "$root/benches/sequencer_bench.sp" "$model" > sequencer_bench.sp
if ! ngspice -b sequencer_bench.sp > sequencer_bench.log 2>&1 || grep -qiE 'error|timestep too small|interrupted' sequencer_bench.log; then
  echo "sequencer_bench: ngspice failed; see $SIGNOFF_DIR/sequencer_bench.log" >&2
  exit 1
fi

cd "$root"
python3 -m meas sequencer_bench --dir "$SIGNOFF_DIR"
