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

# branch: gain and phase of the gate against the source at the chain's levels
test model-branch-1 {levels in any order are sorted by source, with the gain as gate over source} -body {
    set table [model::branch_table {0.4 0.03 1.0} {0.52 0.042 1.05} {-82.0 -80.0 -86.0}]
    list [dict get $table sources] [lmap gain [dict get $table gains] {format %.3f $gain}] [dict get $table degrees]
} -result {{0.03 0.4 1.0} {1.400 1.300 1.050} {-80.0 -82.0 -86.0}}

test model-branch-2 {a phase that crosses 180 degrees is unwrapped against the level below} -body {
    dict get [model::branch_table {0.1 0.3 0.6} {0.14 0.4 0.7} {175.0 -178.0 -170.0}] degrees
} -result {175.0 182.0 190.0}

test model-branch-3 {a gate of zero, a garbled phase, a repeated source and one level fail} -body {
    list [error_code {model::branch_table {0.1 0.3} {0.14 0.0} {0.0 0.0}}] \
        [error_code {model::branch_table {0.1 0.3} {0.14 0.4} {0.0 x}}] \
        [error_code {model::branch_table {0.1 0.1 0.3} {0.14 0.14 0.4} {0.0 0.0 0.0}}] \
        [error_code {model::branch_table {0.1} {0.14} {0.0}}]
} -result {MODEL MODEL MODEL MODEL}

test model-phasor-1 {a current cut where the drain dips after the gate's peak leads the gate} -body {
    # the drain's trough falls 60 degrees after the gate's crest and reaches into the knee
    lassign [model::quasi_phasor $known 0.64 1.0 1.0 0.95 120.0] re im
    lassign [model::quasi_phasor $known 0.64 1.0 1.0 0.95 -120.0] late_re late_im
    list [expr {atan2($im, $re) > 0.05}] [expr {atan2($late_im, $late_re) < -0.05}]
} -result {1 1}

test model-phasor-2 {with the drain held, the phasor is the law's fundamental in phase with the gate} -body {
    # a small drive on the law's square-law part: fundamental = gm amplitude / 2
    set step 1e-4
    set gm [expr {([model::stage_current $known [expr {0.64 + $step}] 1.8] - [model::stage_current $known [expr {0.64 - $step}] 1.8]) / (2 * $step)}]
    lassign [model::quasi_phasor $known 0.64 0.002 1.8] re im
    list [expr {abs($re / ($gm * 0.001) - 1) < 1e-3}] [expr {abs($im) < 1e-12}]
} -result {1 1}

# stage drive: currents made by the law itself at a known scale of the gate
test model-drive-1 {currents made at 0.9 of the gate amplitude fit a scale of 0.9 at each level and keep their turn} -body {
    set amplitudes {0.8 0.1 1.2 0.4}
    set currents [lmap a $amplitudes {model::quasi_static $known 0.64 [expr {0.9 * $a}] 1.8}]
    set turns [lmap a $amplitudes {expr {-40.0 + 12.5 * $a}}]
    set fit [model::stage_drive $known 0.64 1.8 $amplitudes $currents $turns]
    list [dict get $fit amplitudes] [lmap gain [dict get $fit gains] {expr {abs($gain - 0.9) < 1e-3}}] \
        [lmap degree [dict get $fit degrees] {format %.3f $degree}]
} -result {{0.1 0.4 0.8 1.2} {1 1 1 1} {-38.750 -35.000 -30.000 -25.000}}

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
        [lmap degree [dict get $fit degrees] {expr {abs($degree + 30.0) < 0.01}}] \
        [expr {[lindex [dict get $flat scales] end] < 0.94}]
} -result {{1 1 1 1} {1 1 1 1} 1}

test model-drive-3 {levels below the least current are left out, and fewer than two left fail} -body {
    set amplitudes {0.1 0.4 0.8 1.2}
    set currents [lmap a $amplitudes {model::quasi_static $known 0.64 $a 1.8}]
    set fit [model::stage_drive $known 0.64 1.8 $amplitudes $currents {0 0 0 0} [expr {0.5 * [lindex $currents 1]}]]
    list [dict get $fit amplitudes] \
        [error_code {model::stage_drive $known 0.64 1.8 $amplitudes $currents {0 0 0 0} [lindex $currents 3]}]
} -result {{0.4 0.8 1.2} MODEL}

test model-drive-5 {turns are unwrapped across the table} -body {
    set amplitudes {0.2 0.4 0.6}
    set currents [lmap a $amplitudes {model::quasi_static $known 0.64 $a 1.8}]
    set fit [model::stage_drive $known 0.64 1.8 $amplitudes $currents {170.0 -175.0 -160.0}]
    lmap degree [dict get $fit degrees] {format %.1f $degree}
} -result {170.0 185.0 200.0}

test model-scale-1 {the table is linear between knots and held beyond its ends} -body {
    set table [dict create amplitudes {0.1 0.5 1.0} gains {0.5 0.9 1.0} degrees {-60.0 -40.0 -20.0}]
    concat [model::rf_scale $table 0.3] [model::rf_scale $table 0.75] [model::rf_scale $table 0.01] \
        [model::rf_scale $table 2.0]
} -match close -result {0.7 -50.0 0.95 -30.0 0.5 -60.0 1.0 -20.0}

# output capacitance: a junction and an internal node that joins below 0.6 V
set capacitance_known [dict create saturated_f 1.5e-12 junction_v 0.2 grading 0.15 triode_f 3.8e-12 \
    edge_v 0.6 width_v 0.08]

test model-output-0 {the curve holds half the internal node at its edge and none well above, in pF} -body {
    list [expr {1e12 * [model::output_capacitance $capacitance_known 0.6]}] \
        [expr {1e12 * [model::output_capacitance $capacitance_known 5.0]}]
} -match close -result [list [expr {1.5 * 4.0 ** -0.15 + 1.9}] [expr {1.5 * 26.0 ** -0.15}]]

proc capacitance_table {output {scale 1.0}} {
    set vds {}
    set values {}
    for {set k 0} {$k <= 54} {incr k} {
        lappend vds [expr {$k / 10.0}]
        lappend values [expr {$scale * [model::output_capacitance $output [expr {$k / 10.0}]]}]
    }
    list $vds $values
}

test model-output-1 {a known curve gives back its capacitance within 2% from 0 to 5.4 V} -body {
    lassign [capacitance_table $capacitance_known] vds values
    set fit [model::fit_output $vds $values]
    set worst 0.0
    foreach v {0.0 0.3 0.55 0.6 0.65 0.8 1.5 2.5 5.0} {
        set want [model::output_capacitance $capacitance_known $v]
        set worst [expr {max($worst, abs([model::output_capacitance $fit $v] / $want - 1))}]
    }
    list [expr {$worst < 0.02}] [expr {abs([dict get $fit edge_v] - 0.6) < 0.02}]
} -result {1 1}

test model-output-2 {twice the capacitance fits twice the capacitance} -body {
    lassign [capacitance_table $capacitance_known 2.0] vds values
    set fit [model::fit_output $vds $values]
    expr {abs([model::output_capacitance $fit 2.0] / [model::output_capacitance $capacitance_known 2.0] - 2) < 0.04}
} -result 1

test model-output-3 {a short table, a capacitance of zero and one that rises with the drain fail} -body {
    lassign [capacitance_table $capacitance_known] vds values
    list [error_code {model::fit_output [lrange $vds 0 5] [lrange $values 0 5]}] \
        [error_code {model::fit_output $vds [lreplace $values 3 3 0.0]}] \
        [error_code {model::fit_output $vds [lreverse $values]}]
} -result {MODEL MODEL MODEL}

test model-squares-1 {least squares gives back an exact line and fails when underdetermined} -body {
    set rows {}
    set rhs {}
    foreach x {0.0 1.0 2.0 3.0} {
        lappend rows [list 1.0 $x]
        lappend rhs [expr {2.0 - 0.5 * $x}]
    }
    list [lmap value [model::least_squares $rows $rhs] {format %.6f $value}] \
        [error_code {model::least_squares {{1.0 2.0} {2.0 4.0}} {1.0 2.0}}]
} -result {{2.000000 -0.500000} MODEL}

# feedback: loaded gates made from a known complex quadratic in the held gate's amplitude
proc feedback_table {re_0 im_0 re_1 im_1} {
    set forward {}
    set loaded {}
    set drains {}
    foreach a {0.05 0.2 0.5 0.8 1.2} phase {-80 -78 -75 -72 -70} {
        set angle [expr {$phase * acos(-1) / 180}]
        set held [list [expr {$a * cos($angle)}] [expr {$a * sin($angle)}]]
        set drain_angle [expr {$angle + 2.6}]
        set drain [list [expr {8 * $a * cos($drain_angle)}] [expr {8 * $a * sin($drain_angle)}]]
        set t_re [expr {$re_0 + $re_1 * $a}]
        set t_im [expr {$im_0 + $im_1 * $a}]
        lassign $drain d_re d_im
        lappend forward $held
        lappend loaded [list [expr {[lindex $held 0] + $t_re * $d_re - $t_im * $d_im}] \
            [expr {[lindex $held 1] + $t_re * $d_im + $t_im * $d_re}]]
        lappend drains $drain
    }
    list $forward $loaded $drains
}

test model-feedback-1 {a known reverse transfer is given back, its sign kept} -body {
    lassign [feedback_table -0.004 0.003 0.012 0.006] forward loaded drains
    set fit [model::fit_feedback $forward $loaded $drains]
    list [lmap key {re_0 im_0 re_1 im_1} {format %.5f [dict get $fit $key]}] \
        [expr {abs([dict get $fit re_2]) < 1e-6 && abs([dict get $fit im_2]) < 1e-6}] \
        [dict get $fit low_v] [dict get $fit high_v]
} -result {{-0.00400 0.00300 0.01200 0.00600} 1 0.05 1.2}

test model-feedback-2 {twice the gate change fits twice the transfer} -body {
    lassign [feedback_table -0.004 0.003 0.012 0.006] forward loaded drains
    set doubled [lmap held $forward swinging $loaded {
        list [expr {2 * [lindex $swinging 0] - [lindex $held 0]}] [expr {2 * [lindex $swinging 1] - [lindex $held 1]}]
    }]
    format %.5f [dict get [model::fit_feedback $forward $doubled $drains] re_1]
} -result 0.02400

test model-feedback-3 {two levels, a garbled phasor and a forward gate of zero fail} -body {
    lassign [feedback_table -0.004 0.003 0.012 0.006] forward loaded drains
    list [error_code {model::fit_feedback [lrange $forward 0 1] [lrange $loaded 0 1] [lrange $drains 0 1]}] \
        [error_code {model::fit_feedback $forward [lreplace $loaded 2 2 {0.1 x}] $drains}] \
        [error_code {model::fit_feedback [lreplace $forward 1 1 {0.0 0.0}] $loaded $drains}]
} -result {MODEL MODEL MODEL}

# side current: the drive table, the drain's harmonics and the output capacitance beyond its dc value
set flat_drive [dict create amplitudes {0.1 2.0} gains {1.0 1.0} degrees {0.0 0.0}]
set no_output [dict create saturated_f 0.0 junction_v 0.7 grading 0.3 triode_f 0.0 edge_v 0.6 width_v 0.08]

test model-side-1 {with no swing, no turn and no capacitance, the side current is the law's fundamental} -body {
    lassign [model::quasi_phasor $known 0.64 0.8 1.8] law_re law_im
    lassign [model::side_current $known $no_output $flat_drive 0.64 0.8 1.8 {{0.0 0.0}}] re im
    list [expr {abs($re / $law_re - 1) < 1e-9}] [expr {abs($im) < 1e-12}]
} -result {1 1}

test model-side-2 {a turn of the drive table turns the current by the same angle} -body {
    set turned [dict create amplitudes {0.1 2.0} gains {1.0 1.0} degrees {-30.0 -30.0}]
    lassign [model::side_current $known $no_output $turned 0.64 0.8 1.8 {{0.0 0.0}}] re im
    format %.3f [expr {atan2($im, $re) * 180 / acos(-1)}]
} -result -30.000

test model-side-3 {a fourth harmonic that lifts the drain's trough gives more current in the knee} -body {
    # the trough of the fundamental is at 180 degrees, where cos(4 x 180) = 1 lifts it
    set sinus [model::side_current $known $no_output $flat_drive 0.64 1.2 1.0 {{0.9 180.0}}]
    set lifted [model::side_current $known $no_output $flat_drive 0.64 1.2 1.0 {{0.9 180.0} {0.0 0.0} {0.0 0.0} {0.2 0.0}}]
    set sunk [model::side_current $known $no_output $flat_drive 0.64 1.2 1.0 {{0.9 180.0} {0.0 0.0} {0.0 0.0} {0.2 180.0}}]
    set size [lmap phasor [list $sunk $sinus $lifted] {expr {hypot([lindex $phasor 0], [lindex $phasor 1])}}]
    list [expr {[lindex $size 1] > [lindex $size 0]}] [expr {[lindex $size 2] > [lindex $size 1]}]
} -result {1 1}

test model-side-4 {a constant capacitance carries nothing beyond its dc value, and one in the trough leads the drain} -body {
    set constant [dict create saturated_f 2e-12 junction_v 0.7 grading 0.0 triode_f 0.0 edge_v 0.6 width_v 0.08]
    lassign [model::side_current $known $constant $flat_drive 0.64 0.0001 1.8 {{0.5 0.0}}] re im
    lassign [model::quasi_phasor $known 0.64 0.0001 1.8 0.5 0.0] law_re law_im
    # 1 pF only where the drain is below 1.55 V, 120 to 240 degrees of a 0.5 V swing about 1.8 V:
    # w C 0.5 / pi times the integral of sin^2 over that span, 0.6142, in quadrature ahead of the drain
    set trough [dict create saturated_f 0.0 junction_v 0.7 grading 0.0 triode_f 1e-12 edge_v 1.55 width_v 0.001]
    lassign [model::side_current $known $trough $flat_drive 0.64 0.0001 1.8 {{0.5 0.0}} 256] trough_re trough_im
    lassign [model::side_current $known $no_output $flat_drive 0.64 0.0001 1.8 {{0.5 0.0}} 256] base_re base_im
    set expected [expr {2 * acos(-1) * 900e6 * 1e-12 * 0.5 * 0.6142 / acos(-1)}]
    list [expr {abs($re - $law_re) < 1e-12 && abs($im - $law_im) < 1e-12}] \
        [expr {abs(($trough_im - $base_im) / $expected - 1) < 0.03}] [expr {abs($trough_re - $base_re) < 1e-3 * $expected}]
} -result {1 1 1}

test model-side-5 {a garbled harmonic, no fundamental and a gate of zero fail} -body {
    list [error_code {model::side_current $known $no_output $flat_drive 0.64 0.8 1.8 {{0.5 0.0} {0.1}}}] \
        [error_code {model::side_current $known $no_output $flat_drive 0.64 0.8 1.8 {}}] \
        [error_code {model::side_current $known $no_output $flat_drive 0.64 0.0 1.8 {{0.5 0.0}}}]
} -result {MODEL MODEL MODEL}

# admittance under drive: measured currents made from a known complex quadratic with no constant term
proc admittance_table {g_1 b_1 g_2 b_2} {
    set amplitudes {}
    set measured {}
    set predicted {}
    set drains {}
    foreach a {0.1 0.3 0.6 0.9 1.2} current {2e-3 8e-3 20e-3 35e-3 50e-3} phase {150 152 155 158 160} {
        set angle [expr {$phase * acos(-1) / 180}]
        set drain [list [expr {1.5 * $a * cos($angle)}] [expr {1.5 * $a * sin($angle)}]]
        set g [expr {($g_1 + $g_2 * $a) * $a}]
        set b [expr {($b_1 + $b_2 * $a) * $a}]
        lassign $drain d_re d_im
        lappend amplitudes $a
        lappend predicted [list $current 0.0]
        lappend measured [list [expr {$current + $g * $d_re - $b * $d_im}] [expr {$g * $d_im + $b * $d_re}]]
        lappend drains $drain
    }
    list $amplitudes $measured $predicted $drains
}

test model-admittance-1 {a known admittance under drive is given back, its signs kept} -body {
    lassign [admittance_table -1.2e-3 -2.0e-3 0.8e-3 0.5e-3] amplitudes measured predicted drains
    set fit [model::fit_admittance $amplitudes $measured $predicted $drains]
    list [lmap key {g_1 b_1 g_2 b_2} {format %.2e [dict get $fit $key]}] [dict get $fit high_v]
} -result {{-1.20e-03 -2.00e-03 8.00e-04 5.00e-04} 1.2}

test model-admittance-2 {the measured current less the model's is what counts, so the same model gives none} -body {
    lassign [admittance_table -1.2e-3 -2.0e-3 0.8e-3 0.5e-3] amplitudes measured predicted drains
    set fit [model::fit_admittance $amplitudes $measured $measured $drains]
    expr {max(abs([dict get $fit g_1]), abs([dict get $fit b_1]), abs([dict get $fit g_2]), abs([dict get $fit b_2])) < 1e-12}
} -result 1

test model-admittance-3 {levels below the least current are left out, and one level left, a garbled phasor and unequal lists fail} -body {
    lassign [admittance_table -1.2e-3 -2.0e-3 0.8e-3 0.5e-3] amplitudes measured predicted drains
    set fit [model::fit_admittance $amplitudes $measured $predicted $drains 5e-3]
    list [dict get $fit high_v] \
        [error_code {model::fit_admittance $amplitudes $measured $predicted $drains 40e-3}] \
        [error_code {model::fit_admittance $amplitudes [lreplace $measured 1 1 {0.01 x}] $predicted $drains}] \
        [error_code {model::fit_admittance [lrange $amplitudes 0 3] $measured $predicted $drains}]
} -result {1.2 MODEL MODEL MODEL}

test model-rows-1 {rows behind a tag are read in order} -body {
    lmap row [model::read_rows [file join $model_cases capacitance_rows.txt] output_capacitance 3] {
        lassign $row vds main aux
        list $vds [format %.2f [expr {1e12 * $main}]] [format %.2f [expr {1e12 * $aux}]]
    }
} -result {{0.0 5.30 5.40} {0.1 5.10 5.00} {0.2 4.90 4.90}}

test model-rows-2 {a missing tag, a short row and a garbled number fail} -body {
    set path [file join $model_cases capacitance_rows.txt]
    list [error_code {model::read_rows $path no_such_tag 3}] [error_code {model::read_rows $path output_capacitance 4}] \
        [error_code {model::read_rows [file join $model_cases capacitance_garbled.txt] output_capacitance 3}]
} -result {MODEL MODEL MODEL}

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
