#!/usr/bin/env bash
# usage: trim_share.sh BLOCK...
# Each block's own mismatch, the others' switched off, at the trim point; "all" keeps every block's.
set -euo pipefail
root=$PWD
cd "$SIGNOFF_DIR"
source "$root/benches/deck.sh"

# MISMATCH ON ONE BLOCK
# A later .param turns the kit's mismatch switch off everywhere, and the block's own
# .param turns it back on inside that subcircuit, so its devices keep the seed's draws.
quiet_header=$PWD/header_quiet.spice
{ cat "$SIGNOFF_HEADER"; echo ".param MC_MM_SWITCH=0"; } > "$quiet_header"
one_block() {
  awk -v cell="$1" '{ print } tolower($1) == ".subckt" && $2 == cell { print ".param MC_MM_SWITCH=1"; found++ }
                    END { exit found == 1 ? 0 : 1 }' "$SIGNOFF_NETLIST" > "netlist_$1.spice" \
    || { echo "Error: no single subcircuit $1 in $SIGNOFF_NETLIST"; exit 1; }
}

# COMPARATOR OFFSET
# Its own deck draws the comparator's devices apart from the macro's, an independent sample.
one_block cmp
SIGNOFF_NETLIST=$PWD/netlist_cmp.spice SIGNOFF_HEADER=$quiet_header deck cmp_offset_mc "" comparator.sp
SIGNOFF_NETLIST=$PWD/netlist_cmp.spice SIGNOFF_HEADER=$quiet_header run comparator.sp

# TRIM POINT, ONE BLOCK AT A TIME
for block in "$@"; do
  if [ "$block" = all ]; then
    deck trim_share "" point_all.sp
  else
    one_block "$block"
    SIGNOFF_NETLIST=$PWD/netlist_$block.spice SIGNOFF_HEADER=$quiet_header deck trim_share "" "point_$block.sp"
  fi
  run "point_$block.sp"
  if grep -q "^Error" "point_$block.log"; then grep "^Error" "point_$block.log"; exit 1; fi
done

python3 "$root/scripts/trim_share.py" comparator.log "$@"
