#!/usr/bin/env bash
set -euo pipefail
root=$PWD
cd "$SIGNOFF_DIR"
here=$PWD

fail() { echo "Error: $*"; exit 1; }

# CLOCKS
# The highest clock that the datasheet allows takes every case and the lowest the 27 C ones,
# since temperature moves only R_T. Above the range, CE has not settled before the first
# strobe and the search must miss.
slow_clock_ns=10000
fast_clock_ns=1000
beyond_clock_ns=100

# MODEL PARAMETERS FROM OWN BLOCK RUNS
# Every block at the bench's typical corner, then the T-network alone at the kit's high and
# low resistors, which come with capacitors of the same side.
cp "$SIGNOFF_HEADER" header_typical.spice
header() {
  sed -E "s|parameters_(res\|cap)_[a-z]+\.spice|parameters_\1_$1.spice|; s|rescap/res_[a-z]+__cap_[a-z]+|rescap/res_$1__cap_$1|" \
    "$SIGNOFF_HEADER" > "header_$1.spice"
  [ "$(grep -cE "parameters_res_$1|parameters_cap_$1|rescap/res_$1__cap_$1" "header_$1.spice")" -eq 4 ] \
    || fail "the resistor and capacitor lines of $SIGNOFF_HEADER were not found"
}

blocks() {
  mkdir -p "$1"
  (cd "$root" && SIGNOFF_DIR=$here/$1 SIGNOFF_HEADER=$here/header_$2.spice benches/model.sh "$3") > "$1.log" 2>&1 \
    || { tail -5 "$1.log"; fail "block runs of $1 failed"; }
  [ -s "$1/model.params" ] || fail "$1 left no model.params"
}

header high
header low
blocks typical typical params
blocks res_high high tnet
blocks res_low low tnet

# the T-network's keys of one run over every other key of the typical run
tnet_keys='^(r1_ohm|r3_ohm|g_fixed_s|g_half_s|g_branch_[0-9]+|rt_tc_per_k) '
for corner in typical high low; do
  source_dir=typical
  [ "$corner" = typical ] || source_dir=res_$corner
  { grep -vE "$tnet_keys" typical/model.params; grep -E "$tnet_keys" "$source_dir/model.params"; } > "res_$corner.params"
  [ "$(grep -cE "$tnet_keys" "res_$corner.params")" -eq 11 ] || fail "res_$corner.params lacks T-network keys"
done

# COMPARATOR OFFSETS
# offset_case NAME SOURCE SHIFT SWAPPED_SHIFT: the trip point of each swap position moved at the tap
offset_case() {
  awk -v shift="$3" -v swapped="$4" '
    $1 == "cmp_offset_v" {$2 = $2 + shift; found++}
    $1 == "cmp_offset_swap_v" {$2 = $2 + swapped; found++}
    {print}
    END {exit found != 2}' "$2.params" > "$1.params" || fail "$2.params lacks the comparator's offsets"
}

# A shift common to both positions moves the trip point: 2 mV at the tap moves the trimmed
# code by several LSB either way.
cases=()
for corner in typical high low; do
  for shift in -2e-3 0 2e-3; do
    offset_case "${corner}_cmp_${shift}" "res_$corner" "$shift" "$shift"
    cases+=("${corner}_cmp_${shift}")
  done
done

# Input-pair mismatch moves the two positions in opposite directions, and their mean must
# stay put: 5 mV at the tap moves each search by about five codes.
split_cases=()
for corner in typical high low; do
  for split in "-5e-3 5e-3" "5e-3 -5e-3"; do
    set -- $split
    offset_case "${corner}_split_$1" "res_$corner" "$1" "$2"
    split_cases+=("${corner}_split_$1")
  done
done

# 45 mV in one position alone puts that search's target beyond the top of the ladder, which
# the tap reaches 30 mV above TREF at tt.
offset_case typical_end res_typical 45e-3 0

# CONTROLLER AROUND THE MODEL
iverilog -g2012 -o logic.vvp "$root/rtl/empstat_trim.sv" "$root/rtl/empstat_model.sv" "$root/benches/logic_tb.sv"
iverilog -g2012 -o reset.vvp "$root/rtl/empstat_trim.sv" "$root/benches/logic_reset_tb.sv"

total=0
failures=0
saturated=0
declare -A results
run_case() {
  local log=$1
  shift
  vvp -n logic.vvp "$@" > "$log" 2>&1 || { tail -5 "$log"; fail "$log: the simulation stopped"; }
  if grep -qiE "^(error|fatal)|warning" "$log"; then grep -iE "error|fatal|warning" "$log" | head -5; fail "$log"; fi
  local count beyond
  count=$(awk '$1 == "failures" && $2 == "=" {print $3}' "$log")
  beyond=$(awk '$1 == "saturated" && $2 == "=" {print $3}' "$log")
  [[ $count =~ ^[0-9]+$ ]] || fail "$log printed no failure count"
  [[ $beyond =~ ^[0-9]+$ ]] || fail "$log printed no saturated count"
  grep '^FAIL' "$log" || true
  failures=$((failures + count))
  saturated=$((saturated + beyond))
  total=$((total + 1))
  # A failing case may end with unknown results, which then fail every comparison below.
  local result
  result=$(awk '$1 == "result" && NF == 5 {print $2, $3, $4, $5}' "$log")
  if [[ $result =~ ^[0-9]+\ [0-9]+\ [0-9]+\ [01]$ ]]; then
    results[$log]=$result
  elif [ "$count" -gt 0 ]; then
    results[$log]=unknown
  else
    fail "$log printed no result line"
  fi
}

# code_n and flag of one case
known() { [ "${results[$1]}" != unknown ]; }
code_n() { set -- ${results[$1]}; echo "$3"; }
flagged() { set -- ${results[$1]}; echo "$4"; }

for name in "${cases[@]}"; do
  for temp in 0 27 70; do
    run_case "case_${name}_${temp}c_${fast_clock_ns}ns.log" +params="$name.params" +temp="$temp" +clock_ns="$fast_clock_ns"
  done
  run_case "case_${name}_27c_${slow_clock_ns}ns.log" +params="$name.params" +temp=27 +clock_ns="$slow_clock_ns"
done
run_case "case_beyond_range_${beyond_clock_ns}ns.log" +params=res_typical.params +temp=27 +clock_ns="$beyond_clock_ns" +expect_miss=1

# MEAN AGAINST THE UNSPLIT CASE
# Each search truncates, so the mean may move by one half LSB. A case whose search ended at
# an end code is flagged, and its mean can't be compared.
for name in "${split_cases[@]}"; do
  base=${name%_split_*}_cmp_0
  for temp in 0 27 70; do
    log=case_${name}_${temp}c_${fast_clock_ns}ns.log
    base_log=case_${base}_${temp}c_${fast_clock_ns}ns.log
    run_case "$log" +params="$name.params" +temp="$temp" +clock_ns="$fast_clock_ns"
    if ! known "$log" || ! known "$base_log"; then
      echo "FAIL $log: unknown result, mean not compared"
      failures=$((failures + 1))
      continue
    fi
    if [ "$(flagged "$log")" = 1 ] || [ "$(flagged "$base_log")" = 1 ]; then
      echo "$log: flagged, mean not compared"
      continue
    fi
    moved=$(( $(code_n "$log") - $(code_n "$base_log") ))
    if [ "${moved#-}" -gt 1 ]; then
      echo "FAIL $log: code_n $(code_n "$log"), $(code_n "$base_log") without the split"
      failures=$((failures + 1))
    fi
  done
done

# ONE SEARCH AT THE END OF THE LADDER
log=case_typical_end_27c_${fast_clock_ns}ns.log
run_case "$log" +params=typical_end.params +temp=27 +clock_ns="$fast_clock_ns"
set -- ${results[$log]} x x x x
if [ "$1" != 63 ] || [ "$4" != 1 ]; then
  echo "FAIL $log: first search ended at $1 with flag $4, expected 63 and a flag"
  failures=$((failures + 1))
fi

# RESET TEST
vvp -n reset.vvp > reset.log 2>&1 || { tail -5 reset.log; fail "the reset test stopped"; }
unknown=$(awk '$1 == "reset_unknown" && $2 == "=" {print $3}' reset.log)
[[ $unknown =~ ^[0-9]+$ ]] || fail "the reset test printed no count"
grep '^unknown' reset.log || true

echo "cases = $total"
echo "saturated_cases = $saturated"
echo "failures = $failures"
echo "reset_unknown = $unknown"
