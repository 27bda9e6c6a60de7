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

# describing functions: a straight line and a hard limiter at twice its knee
test model-driver-1 {a line of slope 3 has a describing gain of 3} -body {
    set x {}
    for {set k -100} {$k <= 100} {incr k} {
        lappend x [expr {$k / 100.0}]
    }
    list [model::describing $x [lmap v $x {expr {3 * $v}}] 0.5]
} -match close -result 1.5

test model-driver-2 {a hard limiter driven to twice its knee gives 1.2188} -body {
    set x {}
    for {set k -400} {$k <= 400} {incr k} {
        lappend x [expr {$k / 100.0}]
    }
    # (2 / pi) (asin(1/2) + (1/2) sqrt(3/4)) times the amplitude of 2
    list [model::describing $x [lmap v $x {expr {max(-1.0, min(1.0, $v))}}] 2.0 512]
} -match close -result [list [expr {4 / acos(-1) * (asin(0.5) + 0.5 * sqrt(0.75))}]]

# the fundamental of a tanh limited at 2 V tends to 8/pi = 2.55 V, so the swing fits above 2 V
test model-driver-3 {a tanh curve fits its small-signal gain and a swing near its limit} -body {
    set x {}
    for {set k -80} {$k <= 80} {incr k} {
        lappend x [expr {$k / 100.0}]
    }
    set fit [model::fit_driver $x [lmap v $x {expr {2.0 * tanh(2.4 * $v)}}]]
    list [expr {abs([dict get $fit gain] / 4.8 - 1) < 0.01}] \
        [expr {[dict get $fit swing_v] > 2.2 && [dict get $fit swing_v] < 3.0}] \
        [expr {[dict get $fit rms] < 0.02}]
} -result {1 1 1}

test model-driver-4 {an inverting curve fails rather than fitting a negative gain} -body {
    set x {}
    for {set k -80} {$k <= 80} {incr k} {
        lappend x [expr {$k / 100.0}]
    }
    error_code {model::fit_driver $x [lmap v $x {expr {-2.0 * tanh(2.4 * $v)}}]}
} -result MODEL

test model-driver-5 {a table that does not straddle zero fails} -body {
    error_code {model::fit_driver {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1} {1 2 3 4 5 6 7 8 9 10 11}}
} -result MODEL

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
