source [file join [file dirname [info script]] cases meas support.tcl]
source [file join $root meas model_fit.tcl]
set model_cases [file join $root tests cases model]
customMatch loose {within 0.03}

# a law like the drawn stage's at tt, sampled on the bench's grid
set known [dict create vt_v 0.54 slope_v 0.1 exponent 3.3 gain 1.05 imax_a 0.092 sharpness 1.25 \
    knee_v 0.4 knee_exponent 0.29 lambda 0.05]

proc stage_table {law} {
    set vgs {}
    set vds {}
    set current {}
    for {set g 3} {$g <= 18} {incr g} {
        for {set d 1} {$d <= 20} {incr d} {
            lappend vgs [expr {$g / 10.0}]
            lappend vds [expr {$d / 5.0}]
            lappend current [model::stage_current $law [expr {$g / 10.0}] [expr {$d / 5.0}]]
        }
    }
    list $vgs $vds $current
}

test model-stage-1 {the law gives its known current at the main bias} -body {
    # 0.1 ln(1 + e) = 0.13133 V overdrive at vgs 0.64
    set channel [expr {1.05 * 0.13133 ** 3.3}]
    set clipped [expr {$channel / (1 + ($channel / 0.092) ** 1.25) ** (1 / 1.25)}]
    set expected [expr {$clipped * (1 + 0.05 * 1.8)}]
    list [model::stage_current $known 0.64 1.8]
} -match close -result [list [expr {1.05 * 0.131326 ** 3.3 / (1 + (1.05 * 0.131326 ** 3.3 / 0.092) ** 1.25) ** 0.8 * 1.09}]]

test model-stage-2 {no current at zero or negative drain voltage} -body {
    list [model::stage_current $known 1.2 0.0] [model::stage_current $known 1.2 -0.5]
} -result {0.0 0.0}

test model-stage-3 {a fit to the law's own table gives back its currents within 3%} -body {
    lassign [stage_table $known] vgs vds current
    set law [model::fit_stage $vgs $vds $current 4.0]
    set worst 0.0
    foreach {g d} {0.64 1.8 0.8 1.8 1.0 0.4 1.2 2.5 1.6 0.8 0.52 1.8} {
        set want [model::stage_current $known $g $d]
        set worst [expr {max($worst, abs([model::stage_current $law $g $d] - $want) / ($want + 1e-3))}]
    }
    expr {$worst < 0.03}
} -result 1

test model-stage-4 {a table with twice the current fits twice the current} -body {
    lassign [stage_table $known] vgs vds current
    set law [model::fit_stage $vgs $vds [lmap i $current {expr {2 * $i}}] 4.0]
    expr {abs([model::stage_current $law 1.0 1.8] / [model::stage_current $known 1.0 1.8] - 2) < 0.06}
} -result 1

test model-stage-5 {too few points up to the drain limit fails} -body {
    error_code {model::fit_stage {0.5 0.6} {1.0 1.0} {1e-3 2e-3} 4.0}
} -result MODEL

# branch: a rapp curve of known swing, with a phase that moves 12 degrees at full compression
proc branch_table {gain swing smoothness clip} {
    set sources {}
    set gates {}
    set phases {}
    foreach source {0.02 0.1 0.2 0.4 0.6 0.8 1.2 2.0 3.0} {
        set gate [model::rapp $gain $swing $smoothness $source]
        lappend sources $source
        lappend gates $gate
        lappend phases [expr {-87.0 + $clip * (1.0 - $gate / ($gain * $source))}]
    }
    list $sources $gates $phases
}

test model-branch-1 {a rapp table gives back its swing, smoothness and turn} -body {
    lassign [branch_table 1.5 1.2 1.4 12.0] sources gates phases
    set fit [model::fit_branch $sources $gates $phases 1.5]
    list [expr {abs([dict get $fit swing_v] / 1.2 - 1) < 0.01}] \
        [expr {abs([dict get $fit smoothness] / 1.4 - 1) < 0.03}] \
        [expr {abs([dict get $fit clip_deg] - 12.0) < 0.1}]
} -result {1 1 1}

test model-branch-2 {twice the gate amplitude fits twice the swing, and a lagging turn stays negative} -body {
    lassign [branch_table 1.5 1.2 1.4 -12.0] sources gates phases
    set fit [model::fit_branch $sources [lmap g $gates {expr {2 * $g}}] $phases 3.0]
    list [expr {abs([dict get $fit swing_v] / 2.4 - 1) < 0.01}] [expr {abs([dict get $fit clip_deg] + 12.0) < 0.1}]
} -result {1 1}

test model-branch-3 {a gate of zero or a short table fails} -body {
    lassign [branch_table 1.5 1.2 1.4 12.0] sources gates phases
    list [error_code {model::fit_branch $sources [lreplace $gates 2 2 0.0] $phases 1.5}] \
        [error_code {model::fit_branch [lrange $sources 0 2] [lrange $gates 0 2] [lrange $phases 0 2] 1.5}]
} -result {MODEL MODEL}

test model-quadratic-1 {a quadratic through exact points, in any order} -body {
    set x {0.1 0.5 0.9 1.3}
    set y [lmap u $x {expr {0.8 + 0.2 * $u - 0.05 * $u * $u}}]
    set forward [model::quadratic $x $y]
    set backward [model::quadratic [lreverse $x] [lreverse $y]]
    lmap c [concat $forward $backward] {format %.6f $c}
} -result {0.800000 0.200000 -0.050000 0.800000 0.200000 -0.050000}

test model-quadratic-2 {two points fail} -body {
    error_code {model::quadratic {0.1 0.5} {1.0 2.0}}
} -result MODEL

# stage drive: currents made by the law itself at a known scale of the gate
test model-drive-1 {currents made at 0.9 of the gate amplitude fit a scale of 0.9 and keep their turn} -body {
    set amplitudes {0.1 0.4 0.8 1.2}
    set currents [lmap a $amplitudes {model::quasi_static $known 0.64 [expr {0.9 * $a}] 1.8}]
    set turns [lmap a $amplitudes {expr {-40.0 + 12.5 * $a}}]
    set fit [model::stage_drive $known 0.64 1.8 $amplitudes $currents $turns]
    set want {gain_0 0.9 gain_1 0.0 gain_2 0.0 deg_0 -40.0 deg_1 12.5 deg_2 0.0}
    list [lmap {key value} $want {expr {abs([dict get $fit $key] - $value) < 1e-3}}] \
        [dict get $fit low_v] [dict get $fit high_v]
} -result {{1 1 1 1 1 1} 0.1 1.2}

test model-drive-2 {twice the measured current fits a larger scale than the same current} -body {
    set amplitudes {0.05 0.1 0.15 0.2}
    set currents [lmap a $amplitudes {model::quasi_static $known 0.64 $a 1.8}]
    set same [model::stage_drive $known 0.64 1.8 $amplitudes $currents {0 0 0 0}]
    set twice [model::stage_drive $known 0.64 1.8 $amplitudes [lmap i $currents {expr {2 * $i}}] {0 0 0 0}]
    list [format %.4f [lindex [dict get $same scales] 1]] [expr {[lindex [dict get $twice scales] 1] > 1.2}]
} -result {1.0000 1}

test model-drive-4 {with the drain swinging into the knee, the same swing gives back the scale and turn} -body {
    set amplitudes {0.2 0.5 0.8 1.1}
    set drains {{0.4 180.0} {0.9 180.0} {1.2 175.0} {1.3 170.0}}
    set currents {}
    set turns {}
    foreach a $amplitudes d $drains {
        lassign [model::quasi_phasor $known 0.64 [expr {0.95 * $a}] 1.6 {*}$d] re im
        lappend currents [expr {hypot($re, $im)}]
        lappend turns [expr {atan2($im, $re) * 180 / acos(-1) - 30.0}]
    }
    set fit [model::stage_drive $known 0.64 1.6 $amplitudes $currents $turns 1e-3 $drains]
    set flat [model::stage_drive $known 0.64 1.6 $amplitudes $currents $turns 1e-3]
    list [lmap scale [dict get $fit scales] {expr {abs($scale - 0.95) < 1e-3}}] \
        [expr {abs([dict get $fit deg_0] + 30.0) < 0.01}] [expr {[lindex [dict get $flat scales] end] < 0.94}]
} -result {{1 1 1 1} 1 1}

test model-drive-3 {levels below the least current are left out, and fewer than three left fail} -body {
    set amplitudes {0.1 0.4 0.8 1.2}
    set currents [lmap a $amplitudes {model::quasi_static $known 0.64 $a 1.8}]
    set fit [model::stage_drive $known 0.64 1.8 $amplitudes $currents {0 0 0 0} [expr {0.5 * [lindex $currents 1]}]]
    list [dict get $fit low_v] \
        [error_code {model::stage_drive $known 0.64 1.8 $amplitudes $currents {0 0 0 0} [lindex $currents 2]}]
} -result {0.4 MODEL}

# first-order rise of 0.64 V, 40 ns delay, 50 ns time constant, from an enable at 100 ns
proc rise {delay tau final} {
    set time {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 0.5e-9}]
        lappend time $t
        set x [expr {($t - 100e-9 - $delay) / $tau}]
        lappend values [expr {$x > 0 ? $final * (1 - exp(-$x)) : 0.0}]
    }
    list $time $values
}

test model-wake-1 {delay and time constant of a known rise} -body {
    lassign [rise 40e-9 50e-9 0.64] time values
    set fit [model::first_order $time $values 100e-9 1e-6 0.0 0.64]
    list [expr {1e9 * [dict get $fit delay]}] [expr {1e9 * [dict get $fit tau]}]
} -match loose -result {40 50}

test model-wake-2 {a falling step is fitted as well as a rising one} -body {
    lassign [rise 10e-9 20e-9 0.5] time values
    set fit [model::first_order $time [lmap v $values {expr {1.0 - $v}}] 100e-9 1e-6 1.0 0.5]
    list [expr {1e9 * [dict get $fit delay]}] [expr {1e9 * [dict get $fit tau]}]
} -match loose -result {10 20}

test model-wake-3 {a level that never moves fails} -body {
    lassign [rise 10e-9 20e-9 0.5] time values
    error_code {model::first_order $time [lmap v $values {expr {0.5}}] 100e-9 1e-6 0.5 0.5}
} -result MODEL

test model-error-1 {the worst error is the larger magnitude, in either order} -body {
    list [model::worst_error {10.0 12.0} {10.3 11.6}] [model::worst_error {12.0 10.0} {11.6 10.3}] \
        [model::worst_error {10.0 12.0} {9.2 12.1}]
} -match close -result {0.4 0.4 0.8}

test model-error-2 {unequal lists fail} -body {
    error_code {model::worst_error {10.0 12.0} {10.3}}
} -result MODEL

test model-read-1 {a missing table fails} -body {
    error_code {model::read_columns [file join $model_cases no_such_table.txt] {vgs vds id_side}}
} -result MODEL

test model-read-2 {a garbled number fails} -body {
    error_code {model::read_columns [file join $model_cases stage_garbled.txt] {vgs vds id_side}}
} -result MODEL

test model-read-3 {a missing column fails} -body {
    error_code {model::read_columns [file join $model_cases stage_no_current.txt] {vgs vds id_side}}
} -result MODEL

test model-read-4 {a figure printed as nan fails, and so does one not printed} -body {
    list [error_code {model::read_figures [file join $model_cases figures_nan.txt] {vgm_v vga_v}}] \
        [error_code {model::read_figures [file join $model_cases figures_nan.txt] {vgm_v vcas_v}}]
} -result {MODEL MODEL}

file delete -force $scratch
cleanupTests
