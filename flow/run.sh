#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
orfs=$work/orfs
flow_home=${FLOW_HOME:-/opt/orfs/flow}
mkdir -p "$work"
rm -rf "$orfs"

fail() {
  echo "flow: $*" >&2
  exit 1
}

orfs_make() {
  make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=2 "$@"
}

# stock flow, written only under $orfs
start=$(date +%s)
if ! orfs_make finish > "$work/orfs.log" 2>&1; then
  tail -n 40 "$work/orfs.log" >&2
  fail "the flow stopped, see $work/orfs.log"
fi
echo "flow: routed in $(( $(date +%s) - start )) s"

results=$orfs/results/sky130hd/sequencer/base
reports=$orfs/reports/sky130hd/sequencer/base
logs=$orfs/logs/sky130hd/sequencer/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" \
    "$reports/drt_antennas.log" "$logs/5_2_route.log"; do
  [ -f "$file" ] || fail "$file is missing"
done

# violations: the router's last DRC count, check_antennas' nets, and the
# max slew and capacitance checks at both corners
drc_line=$(grep -E 'DRT-0199' "$logs/5_2_route.log" | tail -n 1)
[[ $drc_line =~ Number\ of\ violations\ =\ ([0-9]+) ]] || fail "no violation count in $logs/5_2_route.log"
drc=${BASH_REMATCH[1]}
marked=$(grep -c 'violation type:' "$reports/5_route_drc.rpt" || true)
[ "$marked" -le "$drc" ] || drc=$marked
antenna_line=$(grep -E 'ANT-0002' "$logs/5_2_route.log" | tail -n 1)
[[ $antenna_line =~ Found\ ([0-9]+)\ net\ violations ]] || fail "no antenna count in $logs/5_2_route.log"
antenna=${BASH_REMATCH[1]}

value() {
  sed -n "s/^corner\.$1 = \([-0-9.e+]*\).*/\1/p" "$report" | head -n 1
}

# each corner alone
declare -A slack
electrical=0
for corner in slow fast; do
  name=${corner^^}_LIB_FILES
  liberty=$(orfs_make -s "print-$name" | sed -n "s/^$name: //p")
  [ -f "$liberty" ] || fail "no Liberty file for the $corner corner ($liberty)"
  report=$work/sta_$corner.log
  if ! LIBERTY=$liberty RESULTS=$results SDC=$root/flow/sequencer.sdc \
      openroad -no_splash -no_init -threads 1 -exit "$root/flow/report.tcl" > "$report" 2>&1; then
    tail -n 20 "$report" >&2
    fail "timing report at the $corner corner failed"
  fi
  grep -q '^\[ERROR' "$report" && fail "error in $report"

  setup=$(value setup_ns)
  hold=$(value hold_ns)
  gating=$(grep -c '^corner\.clock_gate_ns = ' "$report" || true)
  [ -n "$setup" ] && [ -n "$hold" ] || fail "no slack in $report"
  [ "$gating" -ge 2 ] || fail "the clock gate has no setup and hold check in $report"
  for check in slew capacitance; do
    count=$(value $check)
    [ -n "$count" ] || fail "no $check count in $report"
    electrical=$(( electrical + count ))
  done
  slack[$corner]=$(awk -v a="$setup" -v b="$hold" 'BEGIN { print (a < b) ? a : b }')
  echo "flow: $corner corner setup $setup ns, hold $hold ns"
  sed -n "s/^corner\.clock_gate_ns = \([-0-9.]*\) at \(.*\)/flow: $corner corner clock gate slack \1 ns at \2/p" "$report"
done

# Negative slack is left to the slack figures and is not counted again here.
echo "flow: $drc routing, $antenna antenna, $electrical slew or capacitance violations"
echo "violations = $(( drc + antenna + electrical ))"
echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
