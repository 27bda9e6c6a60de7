# openroad -exit report.tcl, with LIBERTY, RESULTS and SDC set
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

proc ns {seconds} {
  format %.4f [expr {$seconds * 1e9}]
}

puts "corner.setup_ns = [ns [sta::worst_slack_cmd max]]"
puts "corner.hold_ns = [ns [sta::worst_slack_cmd min]]"

# The clock gate is timed only if OpenSTA found its gating check on the
# and gate that drives gated_clk.
set gate [get_cells -of_objects [get_pins -of_objects [get_nets gated_clk] -filter "direction == output"]]
set enable [get_pins -of_objects $gate -filter "direction == input"]
foreach path [find_timing_paths -to $enable -path_delay min_max] {
  if {[$path check_role] ne "clock gating setup" && [$path check_role] ne "clock gating hold"} {
    continue
  }
  puts "corner.clock_gate_ns = [ns [$path slack]] at [get_full_name [$path pin]]"
}

puts "corner.slew = [sta::max_slew_violation_count]"
puts "corner.capacitance = [sta::max_capacitance_violation_count]"

report_checks -path_delay min_max -group_path_count 3 -format full_clock_expanded -digits 4
