# run_case BENCH INDEX: ngspice on case_INDEX.sp in the current folder, stdout and stderr apart (stderr's
# warnings, unbuffered, would land inside the listing that the stress post reads), then its stress.raw kept as
# case_INDEX.raw; a failed run, an error, a too small timestep or an interrupt stops the bench
run_case() {
  local bench=$1 index=$2
  if ! ngspice -b "case_$index.sp" > "case_$index.log" 2> "case_$index.err" \
      || grep -qiE 'error|timestep too small|interrupted' "case_$index.log" "case_$index.err"; then
    echo "$bench: ngspice failed on case $index; see $PWD/case_$index.log and .err" >&2
    exit 1
  fi
  mv stress.raw "case_$index.raw"
}
