# sourced by the sequencer's command benches, with $bench set to the bench's name

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/$bench}
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
mkdir -p "$work"

fail() {
  echo "$bench: $*" >&2
  exit 1
}

# netlist of this tree's RTL
rm -rf "$work/synth"
mkdir -p "$work/synth"
ln -s "$root/rtl" "$work/synth/rtl"
(cd "$work/synth" && yosys -q -l synth.log -c "$root/scripts/synth_sequencer.tcl" > /dev/null) ||
  fail "synthesis failed, see $work/synth/synth.log"
netlist=$work/synth/build/sequencer_cells.v
