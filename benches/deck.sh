# Sourced by the command benches, with root set to the project and the run folder current.

# deck NAME LINES [FILE]: benches/NAME.sp on this corner's header and netlist, LINES added before .end
deck() {
  { echo "* $1"; cat "$SIGNOFF_HEADER"; echo ".include $SIGNOFF_NETLIST"
    sed -E "1d; s|^(\s*)\.include \.\./|\1.include $root/|; s|^(\s*)\.include (\w+\.inc)|\1.include $root/benches/\2|" "$root/benches/$1.sp"
    echo "$2"; echo ".end"; } > "${3:-$1.sp}"
}

# run FILE [fallback]: ngspice in batch, line-buffered so that each op's notes on stderr stay
# ahead of its echoed reading. An op that converged only by the transient fallback is a
# snapshot, not a state, so it fails the run unless the caller counts those itself.
run() {
  local log=${1%.sp}.log
  local fatal='^(error|fatal)|simulation\(s\) aborted|timestep too small'
  [ "${2:-}" = fallback ] || fatal="$fatal|Transient op started"
  stdbuf -oL ngspice -b "$1" > "$log" 2>&1 || { grep -iE "error|abort" "$log" | head -5; exit 1; }
  if grep -qiE "$fatal" "$log"; then
    grep -iE "$fatal" "$log" | head -5 | sed 's/^/ngspice: /'
    exit 1
  fi
}

# seed_header SEED FILE: the corner's header with the kit's mismatch switched on at one fixed seed
seed_header() {
  sed -E "s/^\.param MC_MM_SWITCH=0$/.param MC_MM_SWITCH=1/; s/^\.option seed=[0-9]+/.option seed=$1/" \
    "$SIGNOFF_HEADER" > "$2"
  [ "$(grep -cE "^\.param MC_MM_SWITCH=1$|^\.option seed=$1 " "$2")" -eq 2 ] \
    || { echo "Error: the mismatch switch and seed lines of $SIGNOFF_HEADER were not found"; exit 1; }
}
