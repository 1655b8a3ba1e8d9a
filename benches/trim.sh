#!/usr/bin/env bash
# usage: trim.sh corner|nominal|seed [SEED]
set -euo pipefail
root=$PWD
mode=${1:?corner, nominal or seed}
cd "$SIGNOFF_DIR"

fail() { echo "Error: $*"; exit 1; }

iverilog -g2012 -o empstat_trim.vvp "$root/rtl/empstat_trim.sv"

# nominal: trim at 27 C and 1.8 V on this corner's process and resistors, then read there and at the range's ends
conditions="$SIGNOFF_TEMP:$SIGNOFF_VDD"
at_trim=""
if [ "$mode" = nominal ]; then
  at_trim=$'.temp 27\n.param vdd=1.8'
  conditions="27:1.8 0:1.62 0:1.98 70:1.62 70:1.98"
fi

source "$root/benches/deck.sh"

# seed: the kit's mismatch switched on at one fixed seed, in every deck of this run
if [ "$mode" = seed ]; then
  seed_header "${2:?seed}" header_seed.spice
  export SIGNOFF_HEADER=$PWD/header_seed.spice
fi

# TWO SEARCHES, IN PARALLEL
# Search A with the comparator's inputs as drawn, search B with them swapped. Each run keeps
# its own search: the last trial code less its bit when the decision dropped it.
deck trim_search "$at_trim
.param search=0" search_a.sp
deck trim_search "$at_trim
.param search=1" search_b.sp
(run search_a.sp fallback) & run_a=$!
(run search_b.sp fallback) & run_b=$!
status=0
wait $run_a || status=1
wait $run_b || status=1
[ "$status" -eq 0 ] || fail "a search run failed"
if grep -h "^Error" search_a.log search_b.log; then exit 1; fi

value() { awk -v key="$2" '$1 == key && $2 == "=" {print $3; n++} END {exit n == 1 ? 0 : 1}' "$1" \
  || fail "$1 printed no single $2"; }
trial_a=$(value search_a.log search_trial) decision_a=$(value search_a.log search_decision)
trial_b=$(value search_b.log search_trial) decision_b=$(value search_b.log search_decision)
for number in "$trial_a" "$decision_a" "$trial_b" "$decision_b"; do
  [[ $number =~ ^[0-9]+(\.0+)?(e\+?0+)?$ ]] || fail "unreadable search figure $number"
done
trial_a=${trial_a%%[.e]*} decision_a=${decision_a%%[.e]*} trial_b=${trial_b%%[.e]*} decision_b=${decision_b%%[.e]*}

# comparator high keeps the bit only in the swapped position
code_a=$((trial_a - decision_a))
code_b=$((trial_b - 1 + decision_b))
code=$((code_a + code_b + 1))
flag=0
for ended in $code_a $code_b; do
  if [ "$ended" -eq 0 ] || [ "$ended" -eq 63 ]; then flag=1; fi
done
echo "code_a = $code_a"
echo "code_b = $code_b"
echo "split_codes = $((code_a - code_b))"
echo "code = $code"
echo "flag = $flag"
grep -hE '^(tend_us|swap_us) = ' search_a.log search_b.log

# TRIP POINTS AT A SEED
# The comparator's trip in both positions, strobed as the search strobes it, runs in the same
# macro beside the readings.
run_trip=""
if [ "$mode" = seed ]; then
  deck trip_strobe "" trip.sp
  (run trip.sp) & run_trip=$!
fi

# READINGS WITH THE CODE LOADED
# Away from the trim temperature the host loads the stored code plus its temperature band's offset.
: > readings.txt
fallbacks=0
for condition in $conditions; do
  temp=${condition%%:*} vdd=${condition##*:}
  applied=$code
  if [ "$mode" = nominal ]; then
    applied=$(python3 "$root/scripts/trim_temperature.py" "$code" "$temp")
  fi
  name=${temp}c_${vdd/./v}
  echo "code_${name} = $applied"
  deck trim_read ".param code=$((applied >> 1)) half=$((applied & 1))
.param vdd=$vdd
.temp $temp" read_$name.sp
  run read_$name.sp fallback

  # a reading whose op only converged through the transient fallback is a snapshot, not a state
  awk '/Transient op started/ {fallback = 1}
       $1 == "reading" {print $2, $3, fallback + 0; fallback = 0}' read_$name.log > flagged_$name.txt
  [ -s flagged_$name.txt ] || fail "no readings at $temp C, $vdd V"
  awk -v at="$temp C, $vdd V, code $applied" '$3 == 1 {
    printf "Error: no converged op at %s, %.3g A (transient fallback, readout %.4g V)\n", at, $1, $2 }' flagged_$name.txt
  fallbacks=$((fallbacks + $(awk '$3 == 1' flagged_$name.txt | wc -l)))
  awk '{print $1, $2}' flagged_$name.txt >> readings.txt
done

if [ -n "$run_trip" ]; then
  wait $run_trip || fail "the trip run failed"
  if grep -h "^Error" trip.log; then exit 1; fi
  python3 "$root/scripts/trip_strobe.py" trip.log
fi

python3 "$root/scripts/trim_residual.py" readings.txt
echo "fallback_readings = $fallbacks"
[ "$fallbacks" -eq 0 ] || fail "$fallbacks readings converged only by ngspice's transient fallback"
