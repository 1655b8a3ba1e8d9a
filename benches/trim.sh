#!/usr/bin/env bash
# usage: trim.sh corner|nominal
set -euo pipefail
root=$PWD
mode=${1:?corner or nominal}
cd "$SIGNOFF_DIR"

iverilog -g2012 -o empstat_trim.vvp "$root/rtl/empstat_trim.sv"

# nominal: trim at 27 C and 1.8 V on this corner's process and resistors, then read at the range's ends
conditions="$SIGNOFF_TEMP:$SIGNOFF_VDD"
at_trim=""
if [ "$mode" = nominal ]; then
  at_trim=$'.temp 27\n.param vdd=1.8'
  conditions="0:1.62 0:1.98 70:1.62 70:1.98"
fi

source "$root/benches/deck.sh"

# SEARCH
deck trim_search "$at_trim" search.sp
run search.sp fallback
code=$(awk '$1 == "code" && $2 == "=" {print $3}' search.log)
[ -n "$code" ] || { echo "Error: the search printed no code"; exit 1; }
grep -E '^(code|done_end|tmode_end|tdone_us) = ' search.log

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
  deck trim_read ".param code=$applied
.param vdd=$vdd
.temp $temp" read_$name.sp
  run read_$name.sp fallback

  # a reading whose op only converged through the transient fallback is a snapshot, not a state
  awk '/Transient op started/ {fallback = 1}
       $1 == "reading" {print $2, $3, fallback + 0; fallback = 0}' read_$name.log > flagged_$name.txt
  [ -s flagged_$name.txt ] || { echo "Error: no readings at $temp C, $vdd V"; exit 1; }
  awk -v at="$temp C, $vdd V, code $applied" '$3 == 1 {
    printf "Error: no converged op at %s, %.3g A (transient fallback, readout %.4g V)\n", at, $1, $2 }' flagged_$name.txt
  fallbacks=$((fallbacks + $(awk '$3 == 1' flagged_$name.txt | wc -l)))
  awk '{print $1, $2}' flagged_$name.txt >> readings.txt
done

python3 "$root/scripts/trim_residual.py" readings.txt
echo "fallback_readings = $fallbacks"
[ "$fallbacks" -eq 0 ] || { echo "Error: $fallbacks readings converged only by ngspice's transient fallback"; exit 1; }
