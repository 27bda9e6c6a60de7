#!/usr/bin/env bash
set -euo pipefail

bench=seq_reset
source "$(dirname "$0")/synthesise.sh"
tclsh "$root/tests/seq/storage.tcl" "$netlist" "$work/storage_cells.svh"

iverilog -g2012 -Wall -I "$root/tests/seq" -s reset_tb -o "$work/rtl.vvp" \
  "$root/rtl/sequencer.sv" "$root/tests/seq/reset_tb.sv" ||
  fail "the RTL bench does not compile"
iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#0.1 -DDUT=sequencer_cells \
  -DSTORAGE="\"$work/storage_cells.svh\"" -s reset_tb -o "$work/cells.vvp" \
  "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" "$netlist" "$root/tests/seq/reset_tb.sv" \
  2> "$work/cells_compile.log" ||
  { cat "$work/cells_compile.log" >&2; fail "the netlist bench does not compile"; }

# both views at once, about a minute each
vvp -N "$work/rtl.vvp" > "$work/rtl.log" 2>&1 &
rtl_run=$!
vvp -N "$work/cells.vvp" > "$work/cells.log" 2>&1 &
cells_run=$!
status=0
wait "$rtl_run" || { tail -n 20 "$work/rtl.log" >&2; status=1; }
wait "$cells_run" || { tail -n 20 "$work/cells.log" >&2; status=1; }
[ "$status" -eq 0 ] || fail "a reset run stopped"

total=0
for view in rtl cells; do
  log=$work/$view.log
  count=$(sed -n 's/^seq_reset\.unknowns = \([0-9][0-9]*\)$/\1/p' "$log")
  [ -n "$count" ] || fail "the $view run printed no unknown count"
  sed -n "s/^seq_reset: /seq_reset: $view, /p" "$log"
  echo "seq_reset: $view, $count unknown outputs"
  total=$(( total + count ))
done

echo "unknowns = $total"
