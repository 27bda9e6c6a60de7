source [file join [file dirname [info script]] cases meas support.tcl]

# reading

test read-1 {columns come back by name} -body {
    set data [meas::read_data [tone_file read1.txt {vout {0.25 0.0 0.0} ipa {0.0 1.0 60.0}} 2]]
    list [dict get $data names] [format %.6f [lindex [meas::column $data vout] 0]] \
        [format %.6f [lindex [meas::column $data ipa] 0]] [llength [meas::column $data time]]
} -result {{time vout ipa} 0.250000 0.500000 224}

test read-6 {decimal fields with leading zeros, large exponents refused} -body {
    set path [file join $scratch read6.txt]
    set channel [open $path w]
    puts $channel "time vout\n0 0010\n1e-11 00.5\n2e-11 1e+400"
    close $channel
    list [catch {meas::read_data $path} message] $message
} -result [list 1 "[file join $scratch read6.txt]:4: '1e+400' is out of range"]

test read-7 {leading zeros read as decimal} -body {
    set path [file join $scratch read7.txt]
    set channel [open $path w]
    puts $channel "time vout\n0 0010\n1e-11 00.5"
    close $channel
    set data [meas::read_data $path]
    expr {[lindex [meas::column $data vout] 0] + [lindex [meas::column $data vout] 1]}
} -result 10.5

test read-2 {file written by ngspice wrdata} -body {
    set here [pwd]
    cd $scratch
    exec ngspice -b [file join $cases wrdata.sp] > [file join $scratch ngspice.log] 2>@1
    cd $here
    set data [meas::read_data [file join $scratch wrdata.txt]]
    list {*}[meas::fundamental $data vin] {*}[meas::fundamental $data iload] [meas::mean $data vin]
} -cleanup {
    cd $root
} -match near -result {0.5 -60.0 0.01 -60.0 0.25}

test read-3 {missing file fails} -body {
    error_code {meas::read_data [file join $cases no_such_file.txt]}
} -result MEAS

set case_number 0
foreach {name message} {
    empty.txt            {empty file}
    header_only.txt      {fewer than two rows}
    no_header.txt        {not time}
    not_numeric.txt      {'abc' is not a number}
    nan.txt              {'nan' is not a number}
    ragged.txt           {2 fields under a header of 3}
    time_backwards.txt   {time is not increasing}
    time_repeated.txt    {time is not increasing}
    wild_step.txt        {time step varies}
    first_not_time.txt   {not time}
    duplicate_column.txt {appears twice}
} {
    incr case_number
    test read-garbled-$case_number "$name fails" -body {
        list [error_code {meas::read_data [file join $cases $name]}] \
            [catch {meas::read_data [file join $cases $name]} text] [string match *$message* $text]
    } -result {MEAS 1 1}
}

test read-4 {slightly uneven step is resampled} -body {
    set time {}
    set values {}
    set step 10e-12
    for {set k 0} {$k <= 889} {incr k} {
        set t [expr {$k * $step + ($k % 2 ? 0.05 * $step : 0.0)}]
        lappend time $t
        lappend values [expr {0.8 * cos(2 * acos(-1) * 900e6 * $t - 0.5)}]
    }
    synthetic::write_table [file join $scratch uneven.txt] {time vout} [list $time $values]
    set data [meas::read_data [file join $scratch uneven.txt]]
    set steps [lmap a [lrange [meas::column $data time] 0 end-1] b [lrange [meas::column $data time] 1 end] {expr {$b - $a}}]
    lassign [meas::fundamental $data vout] amplitude phase
    set step [dict get $data step]
    list [expr {max(abs([tcl::mathfunc::max {*}$steps] / $step - 1), abs([tcl::mathfunc::min {*}$steps] / $step - 1)) < 1e-6}] \
        $amplitude $phase
} -match close -result [list 1 0.8 [expr {-0.5 * 180 / acos(-1)}]]

test read-5 {missing column fails} -body {
    set data [meas::read_data [tone_file read5.txt {vout {0.0 1.0 0.0}} 2]]
    list [error_code {meas::column $data vin}] [catch {meas::column $data vin} text] $text
} -match glob -result {MEAS 1 {*no column vin}}

# fundamental and mean

test fundamental-1 {amplitude and phase beside dc and a third harmonic} -body {
    set data [meas::read_data [tone_file fund1.txt {vout {0.3 0.37 25.0 0.2}}]]
    meas::fundamental $data vout
} -match near -result {0.37 25.0}

test fundamental-2 {phase sign is cos-referenced} -body {
    set data [meas::read_data [tone_file fund2.txt {lag {0.0 1.5 -120.0} sine {0.0 2.0 -90.0}}]]
    list {*}[meas::fundamental $data lag] {*}[meas::fundamental $data sine]
} -match near -result {1.5 -120.0 2.0 -90.0}

test fundamental-3 {coarse step not commensurate with the period} -body {
    set data [meas::read_data [tone_file fund3.txt {vout {0.0 1.0 40.0}} 8 [expr {1 / (900e6 * 19.3)}]]]
    meas::fundamental $data vout
} -match close -result {1.0 40.0}

test fundamental-4 {only the last whole cycles count} -body {
    set data [meas::read_data [tone_file fund4.txt {vout {0.0 1.0 10.0}} 10 [expr {1 / (900e6 * 100)}]]]
    set time [meas::column $data time]
    set values [lmap t $time x [meas::column $data vout] {expr {$t < 4.505 / 900e6 ? 3 * $x : $x}}]
    dict set data columns vout $values
    lassign [meas::fundamental $data vout 5] amplitude phase
    lassign [meas::fundamental $data vout 10] whole
    list [format %.6f $amplitude] [format %.4f $phase] [format %.2f $whole]
} -result {1.000000 10.0000 1.90}

test fundamental-5 {frequency other than f0} -body {
    set data [meas::read_data [tone_file fund5.txt {vout {0.0 0.5 10.0}} 8]]
    set time [meas::column $data time]
    dict set data columns half [lmap t $time {expr {0.7 * cos(2 * acos(-1) * 450e6 * $t + 0.2)}}]
    lassign [meas::fundamental $data half 3 450e6] amplitude phase
    list [format %.5f $amplitude] [format %.3f $phase] [format %.5f [lindex [meas::fundamental $data half 4] 0]]
} -result [list 0.70000 [format %.3f [expr {0.2 * 180 / acos(-1)}]] 0.00000]

test fundamental-6 {fewer cycles than asked fails} -body {
    set data [meas::read_data [tone_file fund6.txt {vout {0.0 1.0 0.0}} 3]]
    list [error_code {meas::fundamental $data vout 4}] [catch {meas::fundamental $data vout 3}] \
        [error_code {meas::fundamental $data vout 0}] [error_code {meas::fundamental $data vout two}]
} -result {MEAS 0 MEAS MEAS}

test mean-1 {dc mean over whole cycles} -body {
    set data [meas::read_data [tone_file mean1.txt {ipa {0.0123 0.02 70.0 0.01}}]]
    meas::mean $data ipa
} -match near -result 0.0123

test mean-2 {mean of the last cycles only} -body {
    set data [meas::read_data [tone_file mean2.txt {ipa {0.0 0.0 0.0}} 10 [expr {1 / (900e6 * 100)}]]]
    dict set data columns ipa [lmap t [meas::column $data time] {expr {$t < 4.505 / 900e6 ? 0.5 : 0.2}}]
    list [meas::mean $data ipa 5] [meas::mean $data ipa 10]
} -match near -result {0.2 0.33515}

test minimum-1 {least value over the window} -body {
    set data [meas::read_data [tone_file min1.txt {idrv {0.006 0.004 0.0}} 4 [expr {1 / (900e6 * 100)}]]]
    meas::minimum $data idrv 2
} -match near -result 0.002

test maximum-1 {largest value over the window} -body {
    set data [meas::read_data [tone_file max1.txt {idrv {0.006 0.004 0.0}} 4 [expr {1 / (900e6 * 100)}]]]
    meas::maximum $data idrv 2
} -match near -result 0.010

# power and gain

test power-1 {amplitude into a resistance} -body {
    list [meas::power 1.0 50] [meas::power 2.0 50] [meas::dbm 0.01] [meas::dbm 1e-3] [meas::dbm 2e-6]
} -match near -result {0.01 0.04 10.0 0.0 -26.9897}

test power-2 {gain in dB} -body {
    list [meas::gain_db 0.1 0.001] [meas::gain_db 0.001 0.1]
} -match near -result {20.0 -20.0}

test power-3 {no power has no dBm} -body {
    list [error_code {meas::dbm 0}] [error_code {meas::dbm -1e-3}] [error_code {meas::power 1 0}] \
        [error_code {meas::gain_db 0 1}]
} -result {MEAS MEAS MEAS MEAS}

# compression

set sweep_pin  {-16 -11 -6 -4 -2 0 2}
set sweep_pout {4.0 9.2 13.6 15.0 16.0 16.5 16.8}

test compression-1 {known 3 dB point} -body {
    set sat [meas::compression $sweep_pin $sweep_pout]
    list [dict get $sat pin_dbm] [dict get $sat pout_dbm] [dict get $sat gain_ss_db] {*}[dict get $sat position]
} -match near -result {-0.666667 16.333333 20.0 4 0.666667}

test compression-2 {small-signal gain is the lowest level even with expansion} -body {
    set sat [meas::compression {0 2 4 6 8 10} {10 13 16 15 16.5 16.5}]
    list [dict get $sat pin_dbm] [dict get $sat pout_dbm] [dict get $sat gain_ss_db]
} -match near -result {9.5 16.5 10.0}

test compression-3 {first crossing wins} -body {
    set sat [meas::compression {0 1 2 3} {10 7.9 10 8}]
    dict get $sat pin_dbm
} -match near -result [expr {1 - 0.1 / 3.1}]

test compression-4 {sweep that never compresses fails} -body {
    error_code {meas::compression {0 2 4 6} {10 12 13.5 14.1}}
} -result MEAS

test compression-5 {bad levels fail} -body {
    list [error_code {meas::compression {0 2 2 4} {10 12 13 13}}] \
        [error_code {meas::compression {0 4 2 6} {10 12 13 13}}] \
        [error_code {meas::compression {0 2 4} {10 12}}] \
        [error_code {meas::compression {0} {10}}]
} -result {MEAS MEAS MEAS MEAS}

# back-off

test backoff-1 {value at psat - 6 dB} -body {
    set gains [lmap i $sweep_pin o $sweep_pout {expr {$o - $i}}]
    list [meas::backoff $sweep_pout {4 8 18 24 30 36 38} 16.333333] [meas::backoff $sweep_pout $gains 16.333333]
} -match near -result [list [expr {8 + 10 * (10.333333 - 9.2) / 4.4}] [expr {20.2 - 0.6 * (10.333333 - 9.2) / 4.4}]]

test backoff-2 {exact level and both ends} -body {
    list [meas::at_output {1 2 3} {10 20 30} 2] [meas::at_output {1 2 3} {10 20 30} 1] [meas::at_output {1 2 3} {10 20 30} 3]
} -match near -result {20 10 30}

test backoff-3 {back-off outside the sweep fails} -body {
    list [error_code {meas::backoff {10 12 14} {1 2 3} 15.9}] [error_code {meas::at_output {10 12 14} {1 2 3} 14.1}] \
        [error_code {meas::at_output {10 12 14} {1 2} 12}]
} -result {MEAS MEAS MEAS}

# phase

test phase-1 {wrap} -body {
    list [meas::wrap 190] [meas::wrap -190] [meas::wrap 180] [meas::wrap -180] [meas::wrap 725]
} -match near -result {-170 170 180 180 5}

test phase-2 {unwrap across 180 in both directions} -body {
    concat [meas::unwrap {170 178 -176 -170}] [meas::unwrap {-170 -178 176 170}]
} -match near -result {170 178 184 190 -170 -178 -184 -190}

set ampm_pout {0 2 4 6 8 10 12 14 15 16}

test ampm-1 {known spread with both ends between levels} -body {
    meas::ampm $ampm_pout {-100 -100 -101 -102 -104 -106 -108 -111 -114 -118} 15.5
} -match near -result [expr {-101.75 + 116.0}]

# The phase falls from the window's low end, so the present level closest above it
# leaves out the largest phase. Read at the sampled levels alone the span is 18.
test ampm-5 {extreme at the window's low end between two levels} -body {
    meas::ampm $ampm_pout {30 30 30 20 16 12 8 4 2 0} 15.5
} -match near -result 21.5

test ampm-6 {extreme inside the window counts} -body {
    meas::ampm $ampm_pout {0 0 0 2 9 3 1 0 0 0} 15.5
} -match near -result 9.0

test ampm-2 {spread across the 180 degree cut} -body {
    list [meas::ampm {2 4 6 8 10 12} {170 178 -176 -172 -170 -170} 12] \
        [meas::ampm {2 4 6 8 10 12} {-170 -178 176 172 170 170} 12]
} -match near -result {20.0 20.0}

test ampm-3 {levels above psat are left out} -body {
    meas::ampm {0 2 4 6 8 10 12 12.5} {0 0 1 2 2 2 4 30} 12
} -match near -result 4.0

test ampm-4 {sweep that starts too high, or too sparse over the window, fails} -body {
    list [error_code {meas::ampm {5 7 9 11 12} {0 1 2 3 3} 12}] \
        [error_code {meas::ampm {0 2 4 9 12} {0 1 2 3 3} 12}] \
        [error_code {meas::ampm {0 2 4 6 8 12} {0 1 2 3 4 5} 11}] \
        [error_code {meas::ampm {0 5 10} {0 1} 10}]
} -result {MEAS MEAS MEAS MEAS}

# terminal voltages

proc stress_data {name devices} {
    global scratch
    synthetic::stress_run [file join $scratch $name] $devices
    meas::read_data [file join $scratch $name stress.txt]
}

set device_a {core_a {{0.8 1.0 0.0} {0.5 0.5 180.0} {0.3 0.0 0.0} {0.3 0.0 0.0}}}
set device_b {core_b {{0.5 0.0 0.0} {0.0 1.0 0.0} {0.2 0.0 0.0} {-0.9 0.0 0.0}}}

test peak-1 {largest difference of any terminal pair} -body {
    set data [stress_data peak1 [concat $device_a $device_b]]
    list [meas::peak_terminal $data core_a] [meas::peak_terminal $data core_b]
} -match near -result {1.8 1.9}

test peak-2 {worst device in both orders} -body {
    set first [stress_data peak2a [concat $device_a $device_b]]
    set second [stress_data peak2b [concat $device_b $device_a]]
    concat [meas::worst_device $first {core_a core_b}] [meas::worst_device $second {core_b core_a}] \
        [meas::worst_device $first {core_b core_a}]
} -result {core_b 1.9 core_b 1.9 core_b 1.9}

test peak-3 {worst follows the values, not the names} -body {
    set swapped [string map {core_a core_x core_b core_a} [concat $device_a $device_b]]
    set swapped [string map {core_x core_b} $swapped]
    set data [stress_data peak3 $swapped]
    meas::worst_device $data {core_a core_b}
} -result {core_a 1.9}

test worst-1 {worst of a list in both orders and below zero} -body {
    list [meas::worst {a 1 b 2}] [meas::worst {b 2 a 1}] [meas::worst {a -3 b -1}] [meas::worst {b -1 a -3}]
} -result {{b 2} {b 2} {b -1} {b -1}}

test worst-2 {nothing to pick fails} -body {
    error_code {meas::worst {}}
} -result MEAS

test devices-1 {device list from the header} -body {
    meas::devices [stress_data devices1 [concat $device_b $device_a]]
} -result {core_b core_a}

test devices-2 {missing terminal or stray column fails} -body {
    set data [stress_data devices2 $device_a]
    set short $data
    dict set short names {time core_a.d core_a.g core_a.s}
    dict unset short columns core_a.b
    set stray $data
    dict lappend stray names core_a.x
    dict set stray columns core_a.x [dict get $data columns core_a.d]
    list [error_code {meas::devices $short}] [error_code {meas::devices $stray}] [error_code {meas::peak_terminal $data core_z}]
} -result {MEAS MEAS MEAS}

file delete -force $scratch
cleanupTests
