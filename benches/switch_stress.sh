#!/usr/bin/env bash
# switch_stress: the front-end through every mode change in the sequencer's order and through power-up in
# the stated supply orders, antenna idle and PA off; then the figures over each whole record
set -euo pipefail
root=$PWD
. "$root/benches/run_decks.sh"
cd "$SIGNOFF_DIR"

# control levels in the sequencer's order at 32 MHz: wake at 20 ns (N_BIAS 8, N_GUARD 2), RX to TX at 700 ns
# (GUARD_CLOSE and SWITCH_ON N_GAP 3 each), TX held 100 ns, back to RX from 987.5 ns (PA_STOP N_PA 2, SHUNT_ON
# N_SHUNT 5, SWITCH_OFF N_GAP 3, N_GUARD 2), power-down at 1500 ns; edges of 200 ps
modes='
.param vdd_start={vdd} vddh_start={vddh} t_vdd=1n t_vddh=1n
vbias bias_level 0 pwl(0 0 20n 0 20.2n {vdd} 1500n {vdd} 1500.2n 0)
vguard guard_level 0 pwl(0 {vdd} 270n {vdd} 270.2n 0 700n 0 700.2n {vdd} 1300n {vdd} 1300.2n 0 1500n 0 1500.2n {vdd})
vlna lna_level 0 pwl(0 0 332.5n 0 332.7n {vdd} 700n {vdd} 700.2n 0 1362.5n 0 1362.7n {vdd} 1500n {vdd} 1500.2n 0)
vtx tx_on_level 0 pwl(0 0 793.75n 0 793.95n {vdd} 1206.25n {vdd} 1206.45n 0)
vshunt shunt_off_level 0 pwl(0 0 793.75n 0 793.95n {vdd} 1050n {vdd} 1050.2n 0)'
# power-up from 0 V in power-down, the sequencer's outputs at their reset levels (guard high, with vdd), in
# either of the stated supply orders: vddh first, or both together
powerdown='
vbias bias_level 0 0
vguard guard_level vdd 0
vlna lna_level 0 0
vtx tx_on_level 0 0
vshunt shunt_off_level 0 0'
# a reset in settled TX, PA stopped: rst_n gives the power-down levels at once, so tx_on and shunt_off fall
# together at 100 ns (a listed case, printed apart from the rows' cases)
reset='
.param vdd_start={vdd} vddh_start={vddh} t_vdd=1n t_vddh=1n
vbias bias_level 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
vguard guard_level 0 {vdd}
vlna lna_level 0 0
vtx tx_on_level 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
vshunt shunt_off_level 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)'
cases=(
  "1700n|$modes"
  "1000n|.param vdd_start=0 vddh_start=0 t_vdd=510n t_vddh=10n$powerdown"
  "1000n|.param vdd_start=0 vddh_start=0 t_vdd=10n t_vddh=10n$powerdown"
  "600n|$reset"
)
names=("mode changes" "power-up, vddh 500 ns before vdd" "power-up, vdd and vddh together" "reset in TX")
rm -f case_*.raw
for index in "${!cases[@]}"; do
  stop=${cases[$index]%%|*}
  levels=${cases[$index]#*|}
  # a 12.5 ps step limit: the 200 ps control edges kick floating bias nodes for about 100 ps, whose peak grew
  # from 1.84 to 1.93 V as the limit went from 50 to 6.25 ps (doc/run_tables.rst)
  {
    printf '* switch_stress case %s at %s: %s\n.include %s\n.include %s\n' \
      "$index" "$SIGNOFF_CORNER" "${names[$index]}" "$SIGNOFF_HEADER" "$SIGNOFF_NETLIST"
    printf '%s\n.include %s\n' "$levels" "$root/benches/switch_stress.sp"
    printf '.control\nset num_threads=1\nlisting expand\nsave all\ntran 12.5p %s 0 12.5p\nwrite stress.raw\n.endc\n.end\n' "$stop"
  } > "case_$index.sp"
  run_case switch_stress "$index"
done

cd "$root"
python3 -m meas switch_stress --dir "$SIGNOFF_DIR"
