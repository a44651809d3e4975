# Shell functions of the command benches, sourced from the run folder's bench script
# A failed run, an error, a too small timestep or an interrupt stops the bench.

# run_deck BENCH PART: ngspice on PART.sp in the current folder, its output in PART.log
run_deck() {
  local bench=$1 part=$2
  if ! ngspice -b "$part.sp" > "$part.log" 2>&1 || grep -qiE 'error|timestep too small|interrupted' "$part.log"; then
    echo "$bench: ngspice failed on $part; see $PWD/$part.log" >&2
    exit 1
  fi
}

# run_case BENCH INDEX: ngspice on case_INDEX.sp, stdout and stderr apart (stderr's warnings, unbuffered,
# would land inside the listing that the stress post reads), then its stress.raw kept as case_INDEX.raw
run_case() {
  local bench=$1 index=$2
  if ! ngspice -b "case_$index.sp" > "case_$index.log" 2> "case_$index.err" \
      || grep -qiE 'error|timestep too small|interrupted' "case_$index.log" "case_$index.err"; then
    echo "$bench: ngspice failed on case $index; see $PWD/case_$index.log and .err" >&2
    exit 1
  fi
  mv stress.raw "case_$index.raw"
}
