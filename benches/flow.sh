#!/usr/bin/env bash
set -euo pipefail
root=$PWD
flow_home=${FLOW_HOME:-/opt/orfs/flow}
cd "${SIGNOFF_DIR:?}"

fail() { echo "Error: $*" >&2; exit 1; }

# RUN THE STOCK FLOW
# Old reports must never be read as this run's, so the flow's folders start empty.
rm -rf objects results logs reports

# The final stage saves images through Qt, which would otherwise make its runtime folder in /tmp.
mkdir -p runtime && chmod 700 runtime
export XDG_RUNTIME_DIR=$SIGNOFF_DIR/runtime

start=$SECONDS
make -f "$flow_home/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$SIGNOFF_DIR" \
  NUM_CORES=2 finish > flow.log 2>&1 || { tail -30 flow.log; fail "the flow stopped, see $SIGNOFF_DIR/flow.log"; }
echo "flow finished in $((SECONDS - start)) s"

logs=logs/sky130hd/empstat_trim/base
reports=reports/sky130hd/empstat_trim/base
results=results/sky130hd/empstat_trim/base
for file in "$logs/5_2_route.log" "$reports/5_route_drc.rpt" "$logs/6_report.log" "$logs/6_report.json" \
  "$results/6_1_fill.sdc" "$results/6_final.gds"; do
  [ -f "$file" ] || fail "the flow left no $file"
done

# VIOLATIONS AFTER DETAILED ROUTE
# The router's report and its last count in the log must agree.
markers=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
routed=$(awk '/\[INFO DRT-0199\]/ {count = $NF} END {sub(/\.$/, "", count); print count}' "$logs/5_2_route.log")
[[ $routed =~ ^[0-9]+$ ]] || fail "no violation count from the detailed router in $logs/5_2_route.log"
[ "$markers" -eq "$routed" ] || fail "$reports/5_route_drc.rpt holds $markers violations, the router's log $routed"
antenna=$(awk '/\[INFO ANT-0002\]/ {count = $(NF - 2)} END {print count}' "$logs/5_2_route.log")
[[ $antenna =~ ^[0-9]+$ ]] || fail "no antenna check after detailed route in $logs/5_2_route.log"
violations=$((markers + antenna))

# FINAL SLACK
# The final report must have timed both corners with the derate, or its slack means nothing here.
for corner in slow fast; do
  grep -q "^read_liberty -corner $corner " "$logs/6_report.log" || fail "the final report did not load the $corner corner"
done
grep -q '^set_timing_derate -early 0.95' "$results/6_1_fill.sdc" || fail "no early derate in $results/6_1_fill.sdc"
grep -q '^set_timing_derate -late 1.05' "$results/6_1_fill.sdc" || fail "no late derate in $results/6_1_fill.sdc"
slacks=$(python3 - "$logs/6_report.json" <<'EOF'
import json, math, sys

metrics = json.load(open(sys.argv[1]))
for kind in ("setup", "hold"):
    slack = metrics.get(f"finish__timing__{kind}__ws")
    if not isinstance(slack, (int, float)) or not math.isfinite(slack) or abs(slack) > 1e29:
        sys.exit(f"Error: no final {kind} slack in {sys.argv[1]}")
    print(f"{kind}_slack_ns = {slack:.4f}")
EOF
) || fail "the final slack could not be read"

# FIGURES
echo "violations = $violations"
echo "$slacks"
