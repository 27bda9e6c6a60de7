package require csv

namespace eval table {
    variable number_pattern {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}

    # benches whose figures come from the model or the logic rather than a netlist of the macro
    variable planned_sources {
        model model
        seq_test {RTL and model}
        seq_reset {RTL and gate netlist}
        flow {routed layout}
    }
}

proc table::fail {message} {
    return -level 2 -code error -errorcode {DATASHEET} $message
}

proc table::read_file {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    fconfigure $channel -encoding utf-8
    set text [read $channel]
    close $channel
    return $text
}

# A TOML value as these configurations write it: a string, a number, a
# boolean, or a one-line array or inline table kept as its text.
proc table::toml_value {text where} {
    variable number_pattern
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"$} $text -> string]} {
        return $string
    }
    if {[regexp $number_pattern $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\[.*\]$} $text] || [regexp {^\{.*\}$} $text]} {
        return $text
    }
    fail "$where: cannot read the value '$text'"
}

# tables of a configuration and of its includes, as a list of {section dict}
proc table::read_toml {path} {
    set tables {}
    set section {}
    set current [dict create]
    set line_number 0
    foreach line [split [read_file $path] \n] {
        incr line_number
        set where "$path:$line_number"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?$} $line -> name]} {
            lappend tables [list $section $current]
            set section $name
            set current [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> key value]} {
            fail "$where: cannot read '$line'"
        }

        # a comment after the value
        regsub {\s+#[^"]*$} $value "" value
        dict set current $key [toml_value $value $where]
    }
    lappend tables [list $section $current]

    set result {}
    foreach entry $tables {
        lassign $entry section values
        if {$section eq "" && [dict exists $values include]} {
            set include [dict get $values include]
            lappend result {*}[read_toml $include]
        }
        lappend result $entry
    }
    return $result
}

proc table::sections {tables name} {
    set result {}
    foreach entry $tables {
        if {[lindex $entry 0] eq $name} {
            lappend result [lindex $entry 1]
        }
    }
    return $result
}

# values.csv as a dict: row -> list of {where value unit netlist}
proc table::read_values {path} {
    variable number_pattern
    set lines [split [string trimright [read_file $path] \n] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        fail "$path:1: unexpected header '[lindex $lines 0]'"
    }
    set values [dict create]
    set line_number 1
    foreach line [lrange $lines 1 end] {
        incr line_number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {
            fail "$path:$line_number: [llength $fields] fields, not 5"
        }
        lassign $fields row where value unit netlist
        if {![regexp $number_pattern $value]} {
            fail "$path:$line_number: '$value' is not a number"
        }
        if {$row eq "" || $where eq ""} {
            fail "$path:$line_number: no row or no place"
        }
        dict lappend values $row [list $where $value $unit $netlist]
    }
    return $values
}

# cells of a markdown table line, where \| is a pipe inside a cell
proc table::cells {line} {
    set line [string map [list "\\|" \x01] [string trim $line]]
    lmap cell [split [string trim $line |] |] {string map [list \x01 |] [string trim $cell]}
}

# signoff's own verdict on each row, from the table.md beside values.csv, by the row's about text
proc table::read_status {path} {
    set status [dict create]
    set lines [split [string trim [read_file $path]] \n]
    set header [cells [lindex $lines 0]]
    set row_column [lsearch $header Row]
    set status_column [lsearch $header Status]
    if {$row_column < 0 || $status_column < 0} {
        fail "$path: no Row or Status column"
    }
    foreach line [lrange $lines 2 end] {
        set cells [cells $line]
        if {[llength $cells] != [llength $header]} {
            fail "$path: cannot read '$line'"
        }
        set about [lindex $cells $row_column]
        set verdict [lindex $cells $status_column]

        # Tables of runs made apart and joined can judge a row more than once.
        # A pass then gives way, and other verdicts are listed side by side.
        if {![dict exists $status $about] || [string match met* [dict get $status $about]]} {
            dict set status $about $verdict
        } elseif {![string match met* $verdict] && $verdict ni [split [dict get $status $about] ";"]} {
            dict append status $about ";$verdict"
        }
    }
    return $status
}

# signoff's verdicts without the netlist, which the Source column gives
proc table::verdict_text {verdicts} {
    join [lmap part [split $verdicts ";"] {
        regsub { on the [^(]*} $part " " part
        string trim $part
    }] ", "
}

proc table::read_pending {path} {
    set keys {}
    foreach line [split [read_file $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lappend keys [lindex [split $line] 0]
    }
    return $keys
}

# cells that a deck instantiates, itself or through the circuit files it includes
proc table::deck_cells {path {depth 0}} {
    if {$depth > 4} {
        fail "$path: includes nested too deep"
    }
    set cells {}
    foreach line [split [read_file $path] \n] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> include]} {
            if {[file isfile $include]} {
                lappend cells {*}[deck_cells $include [expr {$depth + 1}]]
            }
        } elseif {[regexp -nocase {^x\S*\s.*?\s([A-Za-z_][A-Za-z0-9_]*)\s*$} $line -> cell]} {
            lappend cells $cell
        }
    }
    lsort -unique $cells
}

proc table::limit_text {spec} {
    set text ""
    if {[dict exists $spec min] && [dict exists $spec max]} {
        set text "[dict get $spec min] to [dict get $spec max]"
    } elseif {[dict exists $spec min]} {
        set text "at least [dict get $spec min]"
    } elseif {[dict exists $spec max]} {
        set text "at most [dict get $spec max]"
    }
    if {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"} {
        append text " (stretch)"
    }
    return $text
}

proc table::place {where} {
    regsub -all {_} $where {\\_} where
    return $where
}

# least, typical and greatest cells of one row
proc table::figures {entries} {
    set corners {}
    set samples {}
    foreach entry $entries {
        lassign $entry where value
        if {[string match *sample* $where]} {
            lappend samples [list $value $where]
        } else {
            lappend corners [list $value $where]
        }
    }
    if {[llength $samples] > 0 && [llength $corners] == 0} {
        set sorted [lsort -real -index 0 $samples]
        set count [llength $sorted]
        set note "$count samples at [lindex [split [lindex $sorted 0 1]] 0]"
        return [list [format %.4g [lindex $sorted 0 0]] $note [format %.4g [lindex $sorted end 0]]]
    }
    set typical ""
    foreach pair $corners {
        if {[lindex [split [lindex $pair 1]] 0] eq "tt"} {
            set typical [format %.4g [lindex $pair 0]]
            break
        }
    }
    if {[llength $corners] < 2} {
        return [list "" $typical ""]
    }
    set sorted [lsort -real -index 0 $corners]
    set least "[format %.4g [lindex $sorted 0 0]] ([place [lindex $sorted 0 1]])"
    set greatest "[format %.4g [lindex $sorted end 0]] ([place [lindex $sorted end 1]])"
    list $least $typical $greatest
}

# Signoff names a run schematic while any block in it is, so a bench that
# holds a drawn cell is named by that cell's extraction instead.
proc table::source {spec entries benches drawn} {
    variable planned_sources
    set bench [lindex [split [dict get $spec figure] .] 0]
    set netlist schematic
    if {[dict exists $planned_sources $bench]} {
        return [dict get $planned_sources $bench]
    }
    if {[llength $entries] > 0} {
        set netlists [lsort -unique [lmap entry $entries {lindex $entry 3}]]
        if {[llength $netlists] != 1} {
            return [join $netlists ", "]
        }
        set netlist [lindex $netlists 0]
    } elseif {![dict exists $benches $bench]} {
        fail "row [dict get $spec name]: bench $bench is neither in the configuration nor planned"
    }
    if {$netlist eq "schematic" && [dict exists $benches $bench]} {
        foreach cell [dict get $benches $bench] {
            if {$cell in $drawn} {
                return "extracted stage"
            }
        }
    }
    return $netlist
}

proc table::cell {text} {
    if {$text eq ""} {
        return "\u2013"
    }
    return $text
}

proc table::rst_table {title specs values status pending benches drawn name} {
    set lines [list $title [string repeat ~ [string length $title]] "" \
        ".. list-table::" \
        "   :header-rows: 1" \
        "   :widths: 34 11 9 11 12 6 11 16" "" \
        "   * - Row" "     - Min" "     - Typ (tt)" "     - Max" "     - Limit" "     - Unit" "     - Source" "     - Status"]
    foreach spec $specs {
        set row [dict get $spec name]
        set entries [expr {[dict exists $values $row] ? [dict get $values $row] : {}}]

        # runs made with --corner hold a row at corners that it does not name
        if {[dict exists $spec corners]} {
            set corners [regexp -all -inline {[A-Za-z0-9_]+} [dict get $spec corners]]
            set entries [lmap entry $entries {
                if {[lindex [split [lindex $entry 0]] 0] ni $corners} continue
                set entry
            }]
        }
        set about [expr {[dict exists $spec about] ? [dict get $spec about] : ""}]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        if {[llength $entries] > 0} {
            lassign [figures $entries] least typical greatest
            set verdict [expr {[dict exists $status $about] ? [dict get $status $about] : "not judged in this run"}]
            set verdict [verdict_text $verdict]
        } else {
            lassign {"" "" ""} least typical greatest
            set bench [lindex [split [dict get $spec figure] .] 0]
            if {[dict exists $status $about]} {
                set verdict [verdict_text [dict get $status $about]]
            } elseif {"$name:spec:$row" in $pending || ![dict exists $benches $bench]} {
                set verdict "pending, not yet run"
            } else {
                set verdict "not in this run"
            }
        }
        if {"$name:spec:$row" in $pending && $verdict ne "pending, not yet run"} {
            append verdict " (on the pending list)"
        }
        lappend lines "   * - ``$row``" "" "       $about" \
            "     - [cell $least]" "     - [cell $typical]" "     - [cell $greatest]" \
            "     - [limit_text $spec]" "     - [cell $unit]" \
            "     - [source $spec $entries $benches $drawn]" "     - $verdict"
    }
    lappend lines ""
    return $lines
}

proc table::main {config values_path run output} {
    set root_tables [read_toml $config]
    set name [file rootname [file tail $config]]
    set values [read_values $values_path]
    set status [read_status [file join [file dirname $values_path] table.md]]
    set pending [read_pending [file join [file dirname $config] pending]]

    set drawn {}
    foreach cell [sections $root_tables cell] {
        if {[dict exists $cell extracted]} {
            lappend drawn [dict get $cell name]
        }
    }
    set benches [dict create]
    foreach bench [sections $root_tables bench] {
        if {[dict exists $bench deck]} {
            dict set benches [dict get $bench name] [deck_cells [dict get $bench deck]]
        }
    }

    # the specification's rows come from the locked limits file, the project's from the configuration
    set limits_path ""
    foreach top [sections $root_tables ""] {
        if {[dict exists $top include]} {
            set limits_path [dict get $top include]
        }
    }
    if {$limits_path eq ""} {
        fail "$config: no included limits file"
    }
    set specified {}
    set own {}
    foreach spec [sections [read_toml $limits_path] spec] {
        lappend specified $spec
    }
    set names [lmap spec $specified {dict get $spec name}]
    foreach spec [sections $root_tables spec] {
        if {[dict get $spec name] ni $names} {
            lappend own $spec
        }
    }

    foreach row [dict keys $values] {
        if {$row ni [concat $names [lmap spec $own {dict get $spec name}]]} {
            fail "$values_path: row $row is not in $config"
        }
    }

    set lines [list ".. Generated by scripts/datasheet_table.tcl from the spec/values.csv and" \
        "   spec/table.md of $run." \
        "   Rerun make datasheet rather than editing this file." ""]
    lappend lines {*}[rst_table "Specification rows" $specified $values $status $pending $benches $drawn $name]
    lappend lines {*}[rst_table "Project rows" $own $values $status $pending $benches $drawn $name]
    set channel [open $output w]
    fconfigure $channel -encoding utf-8
    puts -nonewline $channel [join $lines \n]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/datasheet_table.tcl CONFIG VALUES_CSV RUN_NAME OUTPUT"
        exit 2
    }
    if {[catch {table::main {*}$argv} message]} {
        puts stderr "datasheet table: $message"
        exit 1
    }
}
