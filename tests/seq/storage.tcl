# tclsh tests/seq/storage.tcl NETLIST INCLUDE

lassign $argv netlist_path include_path
if {$include_path eq ""} {
  puts stderr "usage: tclsh tests/seq/storage.tcl NETLIST INCLUDE"
  exit 2
}

set netlist_file [open $netlist_path]
set netlist [read $netlist_file]
close $netlist_file

# cell instances with their pins
set flops {}
set latches {}
set pattern {(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(([^;]*)\);}
foreach {- type instance body} [regexp -all -inline $pattern $netlist] {
  set pins [dict create]
  foreach {- pin net} [regexp -all -inline {\.(\w+)\(([^()]*)\)} $body] {
    dict set pins $pin [string trim $net]
  }
  switch -glob -- $type {
    sky130_fd_sc_hd__dfrtp_* { lappend flops $instance $pins }
    sky130_fd_sc_hd__dlxtn_* { lappend latches $instance $pins }
    sky130_fd_sc_hd__df* -
    sky130_fd_sc_hd__dl* -
    sky130_fd_sc_hd__sdf* -
    sky130_fd_sc_hd__edf* {
      puts stderr "storage.tcl: $instance is a $type, which the preload does not handle"
      exit 1
    }
  }
}

# The testbench loads the latch through clk and en, so it must be the clock
# gate, and it checks the value that the latch took.
if {[llength $latches] != 2} {
  puts stderr "storage.tcl: expected one dlxtn latch, found [expr {[llength $latches] / 2}]"
  exit 1
}
lassign $latches latch latch_pins
if {[dict get $latch_pins D] ne "en"} {
  puts stderr "storage.tcl: latch $latch does not take en on D"
  exit 1
}

set clocks [lsort -unique [lmap {instance pins} $flops {dict get $pins CLK}]]
if {[llength $flops] == 0 || [llength $clocks] != 1} {
  puts stderr "storage.tcl: the flops do not share one clock net ($clocks)"
  exit 1
}
set clock [lindex $clocks 0]
set count [expr {[llength $flops] / 2}]

# tasks
set lines {}
lappend lines "// written by tests/seq/storage.tcl from $netlist_path"
lappend lines "localparam int FLOPS = $count;"
lappend lines "logic \[FLOPS-1:0\] flop_value;"
lappend lines ""
lappend lines "// forces each flop's D and clock, and keeps its clear off"
lappend lines "task automatic hold_flops;"
set index 0
foreach {instance pins} $flops {
  lappend lines "  force dut.$instance.RESET = 1'b0;"
  # Icarus evaluates a forced expression once, so each level gets its own force.
  lappend lines "  case (flop_value\[$index\])"
  lappend lines "    1'b0: force dut.$instance.D = 1'b0;"
  lappend lines "    1'b1: force dut.$instance.D = 1'b1;"
  lappend lines "    default: force dut.$instance.D = 1'bx;"
  lappend lines "  endcase"
  incr index
}
lappend lines "  force dut.$clock = 1'b0;"
lappend lines "endtask"
lappend lines ""
lappend lines "task automatic capture_flops;"
lappend lines "  force dut.$clock = 1'b1;"
lappend lines "endtask"
lappend lines ""
lappend lines "task automatic release_data;"
foreach {instance pins} $flops {
  lappend lines "  release dut.$instance.D;"
}
lappend lines "endtask"
lappend lines ""
lappend lines "task automatic release_flops;"
foreach {instance pins} $flops {
  lappend lines "  release dut.$instance.RESET;"
}
lappend lines "  release dut.$clock;"
lappend lines "endtask"
lappend lines ""
set outputs [lreverse [lmap {instance pins} $flops {string cat "dut.$instance.Q"}]]
lappend lines "function automatic logic \[FLOPS-1:0\] flop_state;"
lappend lines "  return {[join $outputs {, }]};"
lappend lines "endfunction"
lappend lines ""
lappend lines "function automatic logic latch_state;"
lappend lines "  return dut.$latch.Q;"
lappend lines "endfunction"

set include_file [open $include_path w]
puts $include_file [join $lines "\n"]
close $include_file
