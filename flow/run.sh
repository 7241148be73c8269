#!/usr/bin/env bash
# hemdsm_cal place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
work=build/flow
results=$work/results/ihp-sg13g2/hemdsm_cal/base
logs=$work/logs/ihp-sg13g2/hemdsm_cal/base
platform_lib=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2/lib

fail() {
  echo "flow: $*" >&2
  exit 1
}

# run the stock flow from an empty folder
rm -rf "$work"
mkdir -p "$work"
echo "flow: stock flow into $work, log in $work/make.log"
/usr/bin/time -f "%e %U %S" -o "$work/time.txt" \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" \
  NUM_CORES=2 finish > "$work/make.log" 2>&1 \
  || { tail -n 30 "$work/make.log" >&2; fail "stock flow failed"; }
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json" "$logs/6_report.json"; do
  [[ -s $file ]] || fail "missing $file"
done
read -r wall user system < "$work/time.txt" || fail "no time in $work/time.txt"
echo "flow: stock flow took ${wall} s of wall time and $(python3 -c "print(round($user + $system))") CPU-s"

# time one corner at a time on the routed block, as sign-off does
corner_slack() {
  local name=$1 lib=$2 delay=$3 log=$work/slack_$1.log line
  echo "flow: $delay paths at the $name corner, log in $log"
  SLACK_LIB=$lib SLACK_DELAY=$delay SLACK_SDC=flow/constraint.sdc RESULTS=$results \
    openroad -no_init -exit -threads 1 flow/slack.tcl > "$log" 2>&1 \
    || fail "timing at the $name corner failed"
  if grep -q '^\[ERROR' "$log"; then
    fail "timing at the $name corner reported an error"
  fi
  line=$(grep -E '^worst_slack ' "$log") || fail "no worst slack in $log"
  [[ $line =~ ^worst_slack\ (-?[0-9]+\.[0-9]+)$ ]] || fail "unparsed slack line in $log: $line"
  slack=${BASH_REMATCH[1]}
}

corner_slack slow "$platform_lib/sg13g2_stdcell_slow_1p08V_125C.lib" max
setup=$slack
corner_slack fast "$platform_lib/sg13g2_stdcell_fast_1p32V_m40C.lib" min
hold=$slack

# read the violations left by the last detailed route iteration, and the block's size
summary=$(python3 - "$logs/5_2_route.json" "$logs/6_report.json" <<'PY'
import json
import sys

route = json.load(open(sys.argv[1]))
final = json.load(open(sys.argv[2]))
violations = route["detailedroute__route__drc_errors"]
cells = final["finish__design__instance__count__stdcell"]
area = final["finish__design__instance__area__stdcell"]
if not isinstance(violations, int) or violations < 0 or not isinstance(cells, int):
    sys.exit("flow: unreadable route or final metrics")
print(violations, cells, round(area))
PY
) || fail "no violation count or cell count in the metrics"
read -r violations cells area <<< "$summary"
echo "flow: $cells cells, $area um2 of cells in the core of flow/config.mk"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
