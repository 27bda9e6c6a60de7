namespace eval meas {
    variable terminals {d g s b}
}

proc meas::devices {data} {
    variable terminals
    set found {}
    foreach name [lrange [dict get $data names] 1 end] {
        if {![regexp {^(.+)\.([a-z]+)$} $name -> device terminal] || $terminal ni $terminals} {
            fail "[dict get $data file]: column $name is not DEVICE.d, .g, .s or .b"
        }
        if {$device ni $found} {
            lappend found $device
        }
    }
    foreach device $found {
        foreach terminal $terminals {
            column $data $device.$terminal
        }
    }
    return $found
}

proc meas::peak_terminal {data device} {
    variable terminals
    set nodes {}
    foreach terminal $terminals {
        lappend nodes [column $data $device.$terminal]
    }
    set peak 0.0
    foreach d [lindex $nodes 0] g [lindex $nodes 1] s [lindex $nodes 2] b [lindex $nodes 3] {
        set peak [expr {max($peak, abs($d - $g), abs($d - $s), abs($d - $b),
                            abs($g - $s), abs($g - $b), abs($s - $b))}]
    }
    return $peak
}

proc meas::worst {values} {
    if {[dict size $values] == 0} {
        fail "no values to pick the worst from"
    }
    set worst_name {}
    dict for {name value} $values {
        if {$worst_name eq "" || $value > $worst_value} {
            set worst_name $name
            set worst_value $value
        }
    }
    list $worst_name $worst_value
}

proc meas::worst_device {data devices} {
    set peaks {}
    foreach device $devices {
        dict set peaks $device [peak_terminal $data $device]
    }
    worst $peaks
}
