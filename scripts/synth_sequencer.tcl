# yosys -c scripts/synth_sequencer.tcl, from the project root
yosys -import

set library $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $library/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set kit_spice $library/spice/sky130_fd_sc_hd.spice
file mkdir build

# synthesis
read_liberty -lib $liberty
read_slang rtl/sequencer.sv
synth -top sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# write_spice turns an output that aliases another net into an ideal
# jumper, so such outputs get a kit buffer instead
opt_clean -purge
insbuf -buf sky130_fd_sc_hd__buf_1 A X
yosys rename sequencer sequencer_cells
yosys rename -enumerate -pattern cell_% t:*
stat -liberty $liberty
check -assert
write_verilog -noattr build/sequencer_cells.v

# kit cell pin order, taken from the SPICE subcircuits
set ports [dict create]
set spice_file [open $kit_spice]
while {[gets $spice_file line] >= 0} {
  if {[regexp -nocase {^\.subckt\s+(sky130_fd_sc_hd__\S+)\s+(.*)$} $line -> cell pins]} {
    dict set ports $cell $pins
  }
}
close $spice_file

# blackboxes whose port order follows the kit's subcircuits
set cells [dict create]
set netlist_file [open build/sequencer_cells.v]
foreach line [split [read $netlist_file] "\n"] {
  if {[regexp {^\s*(sky130_fd_sc_hd__\S+)\s+(\S+)\s*\($} $line -> type instance]} {
    dict set cells $instance $type
  }
}
close $netlist_file

set stubs {}
foreach type [lsort -unique [dict values $cells]] {
  set pins [dict get $ports $type]
  append stubs "(* blackbox *)\nmodule $type ([join $pins {, }]);\n"
  foreach pin $pins {
    append stubs "  inout $pin;\n"
  }
  append stubs "endmodule\n"
}
set stub_file [open build/sequencer_stubs.v w]
puts -nonewline $stub_file $stubs
close $stub_file
read_verilog -lib -overwrite build/sequencer_stubs.v
file delete build/sequencer_stubs.v

# supply pins
add -inout vdd 1 sequencer_cells
add -inout vss 1 sequencer_cells
yosys cd sequencer_cells
dict for {instance type} $cells {
  foreach pin [dict get $ports $type] {
    switch -- $pin {
      VPWR - VPB { connect -port $instance $pin vdd }
      VGND - VNB { connect -port $instance $pin vss }
    }
  }
}
yosys cd

# without a top attribute the module is written as a subcircuit
setattr -mod -unset top sequencer_cells
write_spice -neg vss -pos vdd build/sequencer_cells.spice

set spice_file [open build/sequencer_cells.spice]
set netlist [read $spice_file]
close $spice_file
if {[regexp -line {^[VvEeGgFfHhBb]\S*\s} $netlist jumper]} {
  error "build/sequencer_cells.spice holds an ideal element: $jumper"
}
