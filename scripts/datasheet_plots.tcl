set here [file dirname [file normalize [info script]]]
source [file join $here .. meas wave.tcl]

namespace eval datasheet {
    variable sweep_columns {kind index pav_dbm pout_dbm gain_db de_pct phase_deg rload_ohm device_eff_pct passive_eff_pct}
    variable wake_columns {en bias_en drv_en ready vgm vga}
    variable sweep_corners {tt ss_hot}
    variable wake_corner tt
    variable figures {sweep_tt sweep_ss_hot sweep_efficiency sweep_ampm wake}
}

# rows of sweep_table.txt by kind, each sorted by input power
proc datasheet::read_sweep {path} {
    variable sweep_columns
    set header {}
    set rows [dict create dut {} ref {}]
    set seen {}
    set line_number 0
    foreach line [meas::read_lines $path] {
        incr line_number
        if {[string trim $line] eq ""} continue
        set where "$path:$line_number"
        if {[catch {llength $line}]} {
            meas::fail "$where: unreadable line"
        }
        if {$header eq ""} {
            set header [list {*}$line]
            foreach name $sweep_columns {
                if {$name ni $header} {
                    meas::fail "$where: no column $name"
                }
            }
            continue
        }
        if {[llength $line] != [llength $header]} {
            meas::fail "$where: [llength $line] fields under a header of [llength $header]"
        }
        set row [dict create]
        foreach name $header field $line {
            dict set row $name $field
        }
        set kind [dict get $row kind]
        if {$kind ni {dut ref}} {
            meas::fail "$where: kind '$kind' is neither dut nor ref"
        }
        if {![string is integer -strict [dict get $row index]]} {
            meas::fail "$where: index '[dict get $row index]' is not an integer"
        }
        if {[dict exists $seen $kind [dict get $row index]]} {
            meas::fail "$where: $kind [dict get $row index] appears twice"
        }
        dict set seen $kind [dict get $row index] 1

        # the main load and the passive efficiency are undefined where the stages
        # deliver no fundamental power
        foreach name [lrange $sweep_columns 2 end] {
            set field [dict get $row $name]
            if {$name in {rload_ohm passive_eff_pct} && $field eq "-"} {
                dict set row $name ""
            } else {
                dict set row $name [meas::number $field $where]
            }
        }
        dict lappend rows $kind $row
    }
    if {$header eq ""} {
        meas::fail "$path: empty file"
    }
    if {[llength [dict get $rows dut]] < 2} {
        meas::fail "$path: fewer than two dut levels"
    }
    dict for {kind list} $rows {
        dict set rows $kind [lsort -command {apply {{a b} {
            expr {[dict get $a pav_dbm] < [dict get $b pav_dbm] ? -1 : [dict get $a pav_dbm] > [dict get $b pav_dbm]}
        }}} $list]
    }
    return $rows
}

# phase of each level against the lowest level, unwrapped along the sweep
proc datasheet::ampm {rows} {
    set reference [dict get [lindex $rows 0] phase_deg]
    set previous 0.0
    set result {}
    foreach row $rows {
        set phase [expr {[dict get $row phase_deg] - $reference}]
        while {$phase - $previous > 180} {
            set phase [expr {$phase - 360}]
        }
        while {$phase - $previous < -180} {
            set phase [expr {$phase + 360}]
        }
        lappend result $phase
        set previous $phase
    }
    return $result
}

proc datasheet::read_wake {path} {
    variable wake_columns
    set data [meas::read_data $path]
    foreach name $wake_columns {
        meas::column $data $name
    }
    return $data
}

proc datasheet::write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc datasheet::sweep_data {rows} {
    set lines {}
    set shift [ampm $rows]
    foreach row $rows phase $shift {
        set optional {}
        foreach name {rload_ohm passive_eff_pct} {
            set value [dict get $row $name]
            if {$value eq ""} {
                lappend optional NaN
            } else {
                lappend optional [format %.3f $value]
            }
        }
        lappend lines [format "%.3f %.4f %.4f %.3f %.3f %s %.3f %s" \
            [dict get $row pav_dbm] [dict get $row pout_dbm] [dict get $row gain_db] \
            [dict get $row de_pct] $phase [lindex $optional 0] [dict get $row device_eff_pct] [lindex $optional 1]]
    }
    return $lines
}

proc datasheet::wake_data {data} {
    variable wake_columns
    set lines {}
    set columns [lmap name $wake_columns {meas::column $data $name}]
    set index 0
    foreach t [meas::column $data time] {
        set line [format %.4f [expr {$t * 1e9}]]
        foreach column $columns {
            append line [format " %.5f" [lindex $column $index]]
        }
        lappend lines $line
        incr index
    }
    return $lines
}

# gnuplot's enhanced text reads an underscore as a subscript
proc datasheet::title {run bench corner} {
    string map {_ \\_} [string map [list "{bench}" $bench "{corner}" $corner] $run]
}

proc datasheet::main {run_folder work_folder out_folder run} {
    variable sweep_corners
    variable wake_corner
    variable figures
    global here

    if {[string first ' $run] >= 0} {
        meas::fail "the run name may not hold a single quote, since gnuplot reads it quoted"
    }
    if {![file isdirectory $run_folder]} {
        meas::fail "$run_folder: no such run folder"
    }
    file mkdir $work_folder $out_folder

    foreach corner $sweep_corners {
        set path [file join $run_folder spec sweep $corner sweep_table.txt]
        set rows [read_sweep $path]
        if {[llength [dict get $rows ref]] < 2} {
            meas::fail "$path: fewer than two aux-off levels"
        }
        foreach kind {dut ref} {
            write_lines [file join $work_folder sweep_${corner}_$kind.dat] [sweep_data [dict get $rows $kind]]
        }
    }
    set wake [read_wake [file join $run_folder spec wake $wake_corner wake_wave.txt]]
    write_lines [file join $work_folder wake_$wake_corner.dat] [wake_data $wake]

    # Old figures are removed first, so that a figure gnuplot skipped cannot
    # pass for a new one.
    foreach name $figures {
        file delete [file join $out_folder $name.png]
    }
    set corners [join $sweep_corners " and "]
    exec gnuplot \
        -e "work = '$work_folder'; out = '$out_folder'" \
        -e "run_tt = '[title $run sweep tt]'" \
        -e "run_ss_hot = '[title $run sweep ss_hot]'" \
        -e "run_sweep = '[title $run sweep $corners]'" \
        -e "run_wake = '[title $run wake $wake_corner]'" \
        [file join $here datasheet.gp] 2>@1
    foreach name $figures {
        set path [file join $out_folder $name.png]
        if {![file isfile $path] || [file size $path] == 0} {
            meas::fail "$path was not written"
        }
        puts "wrote $path ([file size $path] bytes)"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh scripts/datasheet_plots.tcl RUN_FOLDER WORK_FOLDER OUT_FOLDER RUN_NAME"
        exit 2
    }
    if {[catch {datasheet::main {*}$argv} message]} {
        puts stderr "datasheet plots: $message"
        exit 1
    }
}
