# prints the results table of README.md from a sign-off run's spec/values.csv
# usage: tclsh scripts/results_table.tcl build/signoff/angdor/spec/values.csv

package require csv

set corners {tt ss_hot ss_cold ff_cold ff_hot_vpa_high}
set values {}
set units {}
set netlists {}
set rows {
    function_tt {at least 12}
    function {at least 12}
    psat {at least 12}
    de_backoff {at least 20}
    gain_backoff {at least 10}
    ampm {at most 10 (stretch)}
    stress_core {at most 1.98}
    stress_cascode {at most 5.5}
    quiescent {at most 25}
    powerdown {at most 10}
    wake_time {at most 1000}
    wake_bias {at most 2}
    startup {at least 0.9}
    stability {at least 1}
}

if {[llength $argv] != 1 || ![file isfile [lindex $argv 0]]} {
    puts stderr "usage: tclsh scripts/results_table.tcl VALUES_CSV"
    exit 2
}

set channel [open [lindex $argv 0]]
gets $channel header
if {$header ne "row,where,value,unit,netlist"} {
    puts stderr "unexpected header: $header"
    exit 1
}
while {[gets $channel line] >= 0} {
    lassign [csv::split $line] row where value unit netlist
    set corner [lindex $where 0]
    if {[string match *sample* $where]} continue
    if {[dict exists $values $row $corner]} continue
    dict set values $row $corner [format %.4g $value]
    dict set units $row $unit
    dict set netlists $row $netlist
}
close $channel

puts "| row | limit | unit | [join $corners { | }] | netlist |"
puts "|---|---|---|[string repeat ---| [llength $corners]]---|"
foreach {row limit} $rows {
    if {![dict exists $values $row]} {
        puts stderr "row $row has no value in the run"
        exit 1
    }
    set cells {}
    foreach corner $corners {
        if {[dict exists $values $row $corner]} {
            lappend cells [dict get $values $row $corner]
        } else {
            lappend cells ""
        }
    }
    puts "| $row | $limit | [dict get $units $row] | [join $cells { | }] | [dict get $netlists $row] |"
}
