#!/usr/bin/env bash
set -euo pipefail

bench=seq_test
source "$(dirname "$0")/synthesise.sh"

iverilog -g2012 -Wall -s wake_tb -o "$work/rtl.vvp" \
  "$root/rtl/sequencer.sv" "$root/model/angdor_wake.sv" "$root/tests/seq/wake_tb.sv" ||
  fail "the RTL bench does not compile"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -DDUT=sequencer_cells -s wake_tb -o "$work/cells.vvp" \
  "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" "$netlist" \
  "$root/model/angdor_wake.sv" "$root/tests/seq/wake_tb.sv" 2> "$work/cells_compile.log" ||
  { cat "$work/cells_compile.log" >&2; fail "the netlist bench does not compile"; }

# A failed check is counted in the figure, and only a run that stops short
# of its summary fails the command.
total=0
for view in rtl cells; do
  log=$work/$view.log
  vvp -N "$work/$view.vvp" > "$log" 2>&1 || { tail -n 20 "$log" >&2; fail "the $view run stopped"; }
  summary=$(sed -n 's/^seq_test\.failures = \([0-9][0-9]*\)$/\1/p' "$log")
  [ -n "$summary" ] || fail "the $view run printed no failure count"
  grep '^seq_test: fail' "$log" | sed "s/^seq_test:/seq_test: $view/" || true
  sed -n "s/^seq_test: \([0-9]* checks, [0-9]* failed\)$/seq_test: $view, \1/p" "$log"
  total=$(( total + summary ))
done

echo "failures = $total"
