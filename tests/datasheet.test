package require tcltest 2.5
namespace import tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases datasheet]
source [file join $root scripts datasheet_plots.tcl]
source [file join $root scripts datasheet_table.tcl]
cd $root

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] datasheet-test-[pid]]
file delete -force $scratch
file mkdir $scratch

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no error"
    }
    return $message
}

# sweep table

test sweep-1 {levels sorted by input power, kinds apart, undefined load kept empty} -body {
    set rows [datasheet::read_sweep [file join $cases run spec sweep tt sweep_table.txt]]
    list [lmap row [dict get $rows dut] {dict get $row pav_dbm}] \
        [lmap row [dict get $rows dut] {dict get $row rload_ohm}] \
        [lmap row [dict get $rows ref] {dict get $row pout_dbm}]
} -result {{-20.0 -10.0 0.0} {{} 164.0 182.69} {10.221 10.45}}

test sweep-2 {phase against the lowest level, unwrapped across 180 degrees} -body {
    set rows [datasheet::read_sweep [file join $cases run spec sweep tt sweep_table.txt]]
    lmap phase [datasheet::ampm [dict get $rows dut]] {format %.2f $phase}
} -result {0.00 -6.00 -15.00}

test sweep-3 {plot data of one level, load and passive efficiency written as NaN where undefined} -body {
    set rows [datasheet::read_sweep [file join $cases run spec sweep tt sweep_table.txt]]
    lrange [datasheet::sweep_data [dict get $rows dut]] 0 1
} -result {{-20.000 -10.0000 10.0000 1.380 0.000 NaN 2.100 NaN} {-10.000 0.5000 10.5000 4.000 -6.000 164.000 9.500 42.100}}

test sweep-4 {missing table fails} -body {
    failure {datasheet::read_sweep [file join $cases run spec sweep ff_cold sweep_table.txt]}
} -match glob -result {*ff_cold/sweep_table.txt: no such file}

test sweep-5 {garbled number fails} -body {
    failure {datasheet::read_sweep [file join $cases garbled_number.txt]}
} -match glob -result {*garbled_number.txt:3: '0.5x0' is not a number}

test sweep-6 {short line fails} -body {
    failure {datasheet::read_sweep [file join $cases ragged.txt]}
} -match glob -result {*ragged.txt:3: 8 fields under a header of 12}

test sweep-7 {missing load column fails} -body {
    failure {datasheet::read_sweep [file join $cases no_load_column.txt]}
} -match glob -result {*no_load_column.txt:1: no column rload_ohm}

test sweep-7a {missing device efficiency column fails} -body {
    failure {datasheet::read_sweep [file join $cases no_device_column.txt]}
} -match glob -result {*no_device_column.txt:1: no column device_eff_pct}

test sweep-7b {passive efficiency of a dash is undefined, of a word garbled} -body {
    set rows [datasheet::read_sweep [file join $cases run spec sweep tt sweep_table.txt]]
    list [lmap row [dict get $rows dut] {dict get $row passive_eff_pct}] \
        [failure {datasheet::read_sweep [file join $cases garbled_passive.txt]}]
} -match glob -result {{{} 42.1 56.9} {*garbled_passive.txt:2: 'none' is not a number}}

test sweep-8 {unknown kind fails} -body {
    failure {datasheet::read_sweep [file join $cases wrong_kind.txt]}
} -match glob -result {*wrong_kind.txt:3: kind 'aux' is neither dut nor ref}

# wake waveform

test wake-1 {time in ns and every trace in order} -body {
    datasheet::wake_data [datasheet::read_wake [file join $cases run spec wake tt wake_wave.txt]]
} -result {{0.0000 0.00000 0.00000 0.00000 0.00000 0.00000 0.00000} {1.0000 1.80000 0.00000 0.00000 0.00000 0.00000 0.00000} {2.0000 1.80000 1.80000 0.00000 0.00000 0.50000 0.40000} {3.0000 1.80000 1.80000 1.80000 1.80000 0.64000 0.52000}}

test wake-2 {missing trace fails} -body {
    failure {datasheet::read_wake [file join $cases wake_no_vga.txt]}
} -match glob -result {*wake_no_vga.txt: no column vga}

# whole plot run, stopped before gnuplot

test plots-1 {missing run folder fails} -body {
    failure {datasheet::main [file join $cases nothing] $scratch $scratch "test"}
} -match glob -result {*nothing: no such run folder}

test plots-2 {run folder without the ss_hot sweep fails} -setup {
    file mkdir [file join $scratch partial spec sweep tt]
    file copy [file join $cases run spec sweep tt sweep_table.txt] [file join $scratch partial spec sweep tt]
} -body {
    failure {datasheet::main [file join $scratch partial] $scratch $scratch "test"}
} -match glob -result {*ss_hot/sweep_table.txt: no such file}

test plots-3 {run folder without the wake waveform fails} -setup {
    file mkdir [file join $scratch nowake spec sweep]
    foreach corner {tt ss_hot} {
        file copy [file join $cases run spec sweep $corner] [file join $scratch nowake spec sweep]
    }
} -body {
    failure {datasheet::main [file join $scratch nowake] $scratch $scratch "test"}
} -match glob -result {*wake/tt/wake_wave.txt: no such file}

test plots-5 {sweep without the aux-off reference fails} -setup {
    file mkdir [file join $scratch noref spec sweep tt]
    set channel [open [file join $scratch noref spec sweep tt sweep_table.txt] w]
    foreach line [split [table::read_file [file join $cases run spec sweep tt sweep_table.txt]] \n] {
        if {![string match ref* $line]} {
            puts $channel $line
        }
    }
    close $channel
} -body {
    failure {datasheet::main [file join $scratch noref] $scratch $scratch "test"}
} -match glob -result {*noref/spec/sweep/tt/sweep_table.txt: fewer than two aux-off levels}

test plots-4 {run name with a quote is refused} -body {
    failure {datasheet::main [file join $cases run] $scratch $scratch "the run's name"}
} -match glob -result {the run name may not hold a single quote*}

# electrical characteristics table

test table-1 {least and greatest over corners in either order, typical at tt} -body {
    list [table::figures {{ss_hot 14.19} {{tt vpa=1.6} 15.62} {ss_cold 15.76} {{ff_cold vpa=1.6} 15.73}}] \
        [table::figures {{ss_cold 15.76} {{ff_cold vpa=1.6} 15.73} {{tt vpa=1.6} 15.62} {ss_hot 14.19}}]
} -result [lrepeat 2 {{14.19 (ss\_hot)} 15.62 {15.76 (ss\_cold)}}]

test table-2 {samples give their range and their count} -body {
    table::figures {{{tt sample 2} 27.2} {{tt sample 1} 28.0} {{tt sample 3} 27.9}}
} -result {27.2 {3 samples at tt} 28}

test table-3 {a row at tt alone has only its typical value} -body {
    table::figures {{tt 23.26}}
} -result {{} 23.26 {}}

proc table_row {path row} {
    set lines [split [table::read_file $path] \n]
    set start [lsearch -exact $lines "   * - ``$row``"]
    if {$start < 0} {
        return "no row $row"
    }
    lmap line [lrange $lines [expr {$start + 3}] [expr {$start + 9}]] {string range $line 7 end}
}

test table-4 {written rows: figures, limit, source and verdict} -body {
    set output [file join $scratch table.rst]
    table::main signoff/angdor.toml [file join $cases values values.csv] "test run" $output
    list [table_row $output psat] [table_row $output quiescent] [table_row $output load_ratio] \
        [table_row $output model_agreement]
} -result [list \
    {{14.19 (ss\_hot)} 15.62 {15.76 (ss\_cold)} {at least 12} dBm {extracted stage} met} \
    [list \u2013 23.26 \u2013 {at most 25} mA {extracted stage} met] \
    [list {1.138 (tt)} 1.138 {1.16 (ss\_hot)} {at least 1.5} \u2013 {extracted stage} {missed (on the pending list)}] \
    [list \u2013 \u2013 \u2013 {at most 0.5} dB model {pending, not yet run}]]

test table-11 {a row held at tt alone ignores other corners} -body {
    set output [file join $scratch table.rst]
    table::main signoff/angdor.toml [file join $cases values values.csv] "test run" $output
    lrange [table_row $output function_tt] 0 2
} -result [list \u2013 16.47 \u2013]

test table-5 {the generated file says what wrote it and from which run} -body {
    set output [file join $scratch table.rst]
    table::main signoff/angdor.toml [file join $cases values values.csv] "test run" $output
    lrange [split [table::read_file $output] \n] 0 1
} -result {{.. Generated by scripts/datasheet_table.tcl from the spec/values.csv and} {   spec/table.md of test run.}}

test table-6 {missing values fail} -body {
    failure {table::main signoff/angdor.toml [file join $cases none values.csv] "test run" [file join $scratch none.rst]}
} -match glob -result {*none/values.csv: no such file}

test table-7 {garbled value fails} -body {
    failure {table::main signoff/angdor.toml [file join $cases garbled_values values.csv] "test run" [file join $scratch bad.rst]}
} -match glob -result {*garbled_values/values.csv:3: 'fourteen' is not a number}

test table-8 {a row that the configuration lacks fails} -body {
    failure {table::main signoff/angdor.toml [file join $cases unknown_row values.csv] "test run" [file join $scratch bad.rst]}
} -match glob -result {*row noise_floor is not in signoff/angdor.toml}

test table-9 {a row judged twice keeps its miss in either order} -body {
    set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|"
    set met "| load | at least 1.5 | 1.6 |  | tt | 1.6 | 1.6 | met on the schematic |"
    set missed "| load | at least 1.5 | 1.1 |  | ss_hot | 1.1 | 1.1 | missed on the schematic |"
    set unmeasured "| load | at least 1.5 |  |  |  |  |  | not measured |"
    set verdicts {}
    foreach order [list [list $met $missed] [list $missed $met] [list $met $missed $unmeasured $met]] {
        set path [file join $scratch status.md]
        set channel [open $path w]
        puts $channel [join [list $header {*}$order] \n]
        close $channel
        lappend verdicts [dict get [table::read_status $path] load]
    }
    return $verdicts
} -result {{missed on the schematic} {missed on the schematic} {missed on the schematic;not measured}}

test table-9a {an escaped pipe stays inside its cell, a bare one splits it} -body {
    set header "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|"
    set path [file join $scratch pipes.md]
    set channel [open $path w]
    puts $channel "$header\n| load as \\|Z\\|^2/Re(Z) | at least 1.5 | 1.6 |  | tt | 1.6 | 1.6 | met on the schematic |"
    close $channel
    set escaped [dict keys [table::read_status $path]]
    set channel [open $path w]
    puts $channel "$header\n| load as |Z|^2/Re(Z) | at least 1.5 | 1.6 |  | tt | 1.6 | 1.6 | met on the schematic |"
    close $channel
    list $escaped [failure {table::read_status $path}]
} -match glob -result {{{load as |Z|^2/Re(Z)}} {*cannot read*}}

test table-10 {verdicts shown without the netlist} -body {
    list [table::verdict_text "met on the schematic (stretch)"] \
        [table::verdict_text "missed on the schematic;not measured"]
} -result {{met (stretch)} {missed, not measured}}

file delete -force $scratch
cleanupTests
