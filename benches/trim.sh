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

deck() {
  { echo "* $1"; cat "$SIGNOFF_HEADER"; echo ".include $SIGNOFF_NETLIST"
    sed "s|^\.include \.\./|.include $root/|; s|^\.include macro.inc|.include $root/benches/macro.inc|" "$root/benches/$1.sp"
    echo "$2"; echo ".end"; } > "$3"
}

run() {
  ngspice -b "$1" > "${1%.sp}.log" 2>&1 || { grep -iE "error|abort" "${1%.sp}.log" | head -5; exit 1; }
  if grep -qiE "^(error|fatal)|simulation\(s\) aborted|timestep too small" "${1%.sp}.log"; then
    grep -iE "^(error|fatal)|aborted|too small" "${1%.sp}.log" | head -5
    exit 1
  fi
}

# SEARCH
deck trim_search "$at_trim" search.sp
run search.sp
code=$(awk '$1 == "code" && $2 == "=" {print $3}' search.log)
[ -n "$code" ] || { echo "Error: the search printed no code"; exit 1; }
grep -E '^(code|done_end|tmode_end|tdone_us) = ' search.log

# READINGS WITH THE CODE LOADED
: > readings.txt
for condition in $conditions; do
  temp=${condition%%:*} vdd=${condition##*:}
  deck trim_read ".param code=$code
.param vdd=$vdd
.temp $temp" read.sp
  run read.sp
  awk '$1 == "reading" {print $2, $3}' read.log > readings_$temp.$vdd.txt
  [ -s readings_$temp.$vdd.txt ] || { echo "Error: no readings at $temp C, $vdd V"; exit 1; }
  cat readings_$temp.$vdd.txt >> readings.txt
done

python3 "$root/scripts/trim_residual.py" readings.txt
