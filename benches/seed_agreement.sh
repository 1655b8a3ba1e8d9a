#!/usr/bin/env bash
# usage: seed_agreement.sh SEED
set -euo pipefail
root=$PWD
seed=${1:?seed}
cd "$SIGNOFF_DIR"
run_dir=$PWD
source "$root/benches/deck.sh"

# TRANSISTOR TRIM AT THE SEED
# Both searches, the readings at the stored code, and the comparator's trips strobed as in the search.
mkdir -p transistors model
(cd "$root" && SIGNOFF_DIR="$run_dir/transistors" benches/trim.sh seed "$seed") > transistors.log 2>&1 \
  || { tail -5 transistors.log; exit 1; }
# the bracket that the search's own decisions put on each trip
python3 "$root/scripts/search_decisions.py" transistors/search_wave_a.txt transistors/search_wave_b.txt >> transistors.log
code=$(awk '$1 == "code" && $2 == "=" {print $3}' transistors.log)
[[ $code =~ ^[0-9]+$ ]] || { echo "Error: the transistor trim printed no stored code"; exit 1; }

# MODEL AT THE SAME SEED
# Its own trim, then the transistors' stored code loaded and read at 4 uA.
seed_header "$seed" header_seed.spice
(cd "$root" && SIGNOFF_DIR="$run_dir/model" SIGNOFF_HEADER="$run_dir/header_seed.spice" benches/model.sh mismatch "$code") \
  > model.log 2>&1 || { tail -5 model.log; exit 1; }

python3 "$root/scripts/seed_agreement.py" transistors.log model.log
