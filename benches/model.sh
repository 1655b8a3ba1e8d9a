#!/usr/bin/env bash
# usage: model.sh [agreement|rt|params|tnet|mismatch [CODE]]
# params and tnet stop at the parameter file, for the logic bench's own block runs; mismatch
# with a stored code also reads the trimmed model at that code
set -euo pipefail
root=$PWD
mode=${1:-agreement}
case $mode in
  agreement | rt | params | tnet | mismatch) ;;
  *) echo "Error: unknown mode $mode"; exit 1 ;;
esac
cd "$SIGNOFF_DIR"

# A mismatch record without the kit's mismatch would only repeat the nominal sample.
if [ "$mode" = mismatch ] && ! grep -qiE '^\.param +mc_mm_switch *= *1\b' "$SIGNOFF_HEADER"; then
  echo "Error: $SIGNOFF_HEADER does not switch mismatch on; run with --samples"
  exit 1
fi

source "$root/benches/deck.sh"

# the second temperature is the far end of 0 to 70 C
second_temp=$(awk -v t="$SIGNOFF_TEMP" 'BEGIN { print (t <= 35 ? 70 : 0) }')

# BLOCK RUNS
deck model_tnet ".param second_temp=$second_temp"
run model_tnet.sp
blocks=()
if [ "$mode" != rt ] && [ "$mode" != tnet ]; then
  for block in model_core model_readout model_cmp model_trim; do
    deck $block ""
    run $block.sp
  done
  blocks=(--core model_core.log --readout model_readout.log --cmp model_cmp.log --trim model_trim.txt)
fi

# PARAMETERS
python3 "$root/scripts/model_params.py" --temp "$SIGNOFF_TEMP" --cell "$root/benches/macro.inc" \
  --tnet model_tnet.log "${blocks[@]}" --out model.params
case $mode in params | tnet) exit 0 ;; esac

# MODEL
iverilog -g2012 -o model.vvp "$root/rtl/empstat_model.sv" "$root/benches/model_tb.sv"
model() {
  vvp -n model.vvp +params=model.params +vdd="$SIGNOFF_VDD" +temp_c="$SIGNOFF_TEMP" +settle_s=100e-6 "$@" > model_run.log 2>&1
  grep -q '^model_done' model_run.log || { tail -5 model_run.log; exit 1; }
  if grep -qiE "error|fatal|warning" model_run.log; then grep -iE "error|fatal|warning" model_run.log | head -5; exit 1; fi
}

if [ "$mode" = rt ]; then
  model +run=rt
  python3 "$root/scripts/model_figures.py" rt model_run.log
  exit 0
fi

# ONE TRIM OF THIS SAMPLE, AS IN SILICON
# The block decks draw this seed's mismatch in their own device order, so the parameters that
# mismatch moves are measured again in the whole macro, which draws as the transistor trim does.
if [ "$mode" = mismatch ]; then
  deck model_seed ""
  run model_seed.sp
  python3 "$root/scripts/model_seed.py" model.params model_seed.log seed.params
  iverilog -g2012 -o mismatch.vvp "$root/rtl/empstat_trim.sv" "$root/rtl/empstat_model.sv" "$root/benches/model_mismatch_tb.sv"
  loaded=()
  [ -z "${2:-}" ] || loaded=(+code="$2")
  vvp -n mismatch.vvp +params=seed.params +vdd="$SIGNOFF_VDD" +temp_c="$SIGNOFF_TEMP" +settle_s=100e-6 "${loaded[@]}" > mismatch_run.log 2>&1
  grep -q '^model_done' mismatch_run.log || { tail -5 mismatch_run.log; exit 1; }
  if grep -qiE "error|fatal|warning" mismatch_run.log; then grep -iE "error|fatal|warning" mismatch_run.log | head -5; exit 1; fi
  python3 "$root/scripts/model_figures.py" mismatch mismatch_run.log "$SIGNOFF_TEMP"
  exit 0
fi

model +run=dcsweep
cp model_run.log model_sweep.log

# TRANSISTOR MACRO OVER THE SAME SWEEP
deck model_macro ""
run model_macro.sp
python3 "$root/scripts/model_figures.py" agreement model_macro.log model_sweep.log
