#!/usr/bin/env bash
# stile_seq through the stock OpenROAD flow (ihp-sg13g2), then one timing run per Liberty corner.
# Everything is written under build/flow; the flow's own `make lvs` is not run (it fails as installed).
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=$root/build/flow
work=$out/work
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"

rm -rf "$out"
mkdir -p "$work" "$out/home" "$out/tmp"

# the tools see a home and a temporary folder of their own; abc's line editor hangs on a
# command longer than the terminal's width, 80 columns unless told (notes/flow-abc-hang.md)
export HOME=$out/home TMPDIR=$out/tmp COLUMNS=1000
flow_make=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
           NUM_CORES=2)

# synthesis to the final report (extraction included): the stock stages, lvs left out
cd "$out"
if ! "${flow_make[@]}" finish > "$out/flow.log" 2>&1; then
  tail -n 30 "$out/flow.log" >&2
  echo "flow: a stage of the stock flow failed, see $out/flow.log" >&2
  exit 1
fi

# folders and Liberty as the flow's configuration names them
flow_var() {
  local value
  value=$("${flow_make[@]}" -s "print-$1" | sed -n "s/^$1: *//p")
  [[ -n $value ]] || { echo "flow: the configuration gives no $1" >&2; return 1; }
  echo "$value"
}
results=$(flow_var RESULTS_DIR)
logs=$(flow_var LOG_DIR)
reports=$(flow_var REPORTS_DIR)
sdc=$(flow_var SDC_FILE)
slow_libs=$(flow_var SLOW_LIB_FILES)
fast_libs=$(flow_var FAST_LIB_FILES)
declare -A lib=([slow]=$slow_libs [fast]=$fast_libs)
for f in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
  [[ -s $f ]] || { echo "flow: $f is missing" >&2; exit 1; }
done

# detailed-route violations as the router counted them, checked against its report's entries
route_violations=$(python3 -c '
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))' "$logs/5_2_route.json")
report=$reports/5_route_drc.rpt
[[ -f $report ]] || { echo "flow: $report is missing" >&2; exit 1; }
listed=$(grep -c 'violation type' "$report" || true)
if (( listed != route_violations )); then
  echo "flow: the router counted $route_violations violations, its report lists $listed" >&2
  exit 1
fi

# one openroad session per corner, with only that corner's Liberty loaded
declare -A slack
for corner in slow fast; do
  dir=$out/sta_$corner
  mkdir -p "$dir"
  if ! STA_ODB=$results/6_final.odb STA_SPEF=$results/6_final.spef STA_SDC=$sdc \
       STA_LIBS=${lib[$corner]} STA_OUT=$dir \
       openroad -no_init -no_splash -threads 1 -exit "$root/flow/sta.tcl" > "$dir/sta.log" 2>&1; then
    tail -n 20 "$dir/sta.log" >&2
    echo "flow: the $corner timing run failed" >&2
    exit 1
  fi
  if [[ -s $dir/check_setup.rpt ]]; then
    cat "$dir/check_setup.rpt" >&2
    echo "flow: check_setup finds points the SDC leaves untimed ($corner)" >&2
    exit 1
  fi
  slack[$corner]=$(awk '$1 ~ /^(setup|hold)_slack_ns$/ && $2 == "=" {
      n++; if (n == 1 || $3 < worst) worst = $3 }
    END { if (n != 2) exit 1; printf "%.4f\n", worst }' "$dir/figures.txt") \
    || { echo "flow: no setup and hold slack in $dir/figures.txt" >&2; exit 1; }
done

# the derate as the timer applied it (write_sdc's form: no type flag stands for cells and nets),
# the smallest of late and early
derate_pct=$(awk '$1 == "set_timing_derate" {
    kind = ""; types = "cell net"; value = ""
    for (i = 2; i <= NF; i++) {
      if ($i == "-early" || $i == "-late") kind = $i
      else if ($i == "-cell_delay") types = "cell"
      else if ($i == "-cell_check") types = "check"
      else if ($i == "-net_delay") types = "net"
      else if ($i ~ /^[0-9.]+$/) value = $i
    }
    if (kind == "" || value == "") next
    pct = (kind == "-late" ? value - 1 : 1 - value) * 100
    n = split(types, list, " ")
    for (j = 1; j <= n; j++) {
      if (list[j] == "check") continue
      key = kind list[j]
      if (!(key in least) || pct < least[key]) least[key] = pct
    }
  }
  END {
    if (length(least) != 4) exit 1
    for (key in least) if (!found++ || least[key] < smallest) smallest = least[key]
    printf "%.2f\n", smallest
  }' "$out/sta_slow/applied.sdc") \
  || { echo "flow: no late and early derate on cells and nets in the applied SDC" >&2; exit 1; }

echo "failing endpoints (corner, check, failing, of):"
for corner in slow fast; do
  awk -v c=$corner '$1 == "failing" { print "  " c, $2, $3, $4 }' "$out/sta_$corner/figures.txt"
done
echo "worst paths (corner, check, start, end, slack ns):"
for corner in slow fast; do
  awk -v c=$corner '$1 == "path" && shown[$2]++ < 5 { print "  " c, $2, $3, $4, $5 }' \
    "$out/sta_$corner/figures.txt"
done

echo "route_violations = $route_violations"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "derate_pct = $derate_pct"
