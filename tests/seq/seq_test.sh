#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/seq_test}
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$work"

fail() {
  echo "seq_test: $*" >&2
  exit 1
}

# netlist of this tree's RTL
rm -rf "$work/synth"
mkdir -p "$work/synth"
ln -s "$root/rtl" "$work/synth/rtl"
(cd "$work/synth" && yosys -q -l synth.log -c "$root/scripts/synth_sequencer.tcl" > /dev/null) ||
  fail "synthesis failed, see $work/synth/synth.log"
netlist=$work/synth/build/sequencer_cells.v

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
