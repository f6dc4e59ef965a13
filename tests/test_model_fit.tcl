# ----------------------------------------------------------------------
# test_model_fit.tcl    Tests of the model fit and the scan
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model scan.tcl]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ----------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------
test figures_known {figures by name, meas lines of other names ignored} -body {
    set figures [fit::figures [file join $cases model_figures.log] {a0 z0_ohm tia_floor_v}]
    list [dict get $figures a0] [dict get $figures z0_ohm] [dict get $figures tia_floor_v]
} -result {32.9271 11525.1 0.19615}

test figures_missing {a figure that was not printed fails} -body {
    fit::figures [file join $cases model_figures.log] {a0 vth_in_v}
} -returnCodes error -match glob -result {*no vth_in_v in*}

test figures_garbled {a figure with no number fails} -body {
    fit::figures [file join $cases model_figures_garbled.log] {vref_bl_v a0}
} -returnCodes error -match glob -result {*vref_bl_v is not a number*}

test figures_twice {a figure printed twice fails} -body {
    fit::figures [file join $cases model_figures_twice.log] {a0}
} -returnCodes error -match glob -result {*a0 printed twice*}

test figures_no_file {a missing log fails} -body {
    fit::figures [file join $cases no_such.log] {a0}
} -returnCodes error -match glob -result {*is missing*}

test table_known {wrdata columns} -body {
    lassign [fit::table [file join $cases model_table.txt]] times inputs outputs
    list [lindex $times 2] [lindex $inputs 1] [lindex $outputs 2]
} -result {2.0000000e-09 5.4000000e-01 1.2000000e+00}

test table_ragged {a short row fails} -body {
    fit::table [file join $cases model_table_ragged.txt]
} -returnCodes error -match glob -result {*:3: 2 columns, expected 3*}

test table_no_header {a table without its header line fails} -body {
    fit::table [file join $cases model_scan.log]
} -returnCodes error -match glob -result {*}

# ----------------------------------------------------------------------
# Crossings and lines
# ----------------------------------------------------------------------
test crossing_edges {a rising ramp crosses on rise only, at the right time} -body {
    set times {0 1e-9 2e-9 3e-9}
    set values {0 0.2 0.8 1.0}
    list [format %.4g [fit::crossing $times $values 0.5 rise 0]] [fit::crossing $times $values 0.5 fall 0]
} -result {1.5e-09 {}}

test crossing_window {a crossing before the window start is not taken} -body {
    set times {0 1 2 3 4 5}
    set values {0 1 0 0 1 0}
    fit::crossing $times $values 0.5 rise 1.5
} -result 3.5

test crossing_bad_edge {an unknown edge fails} -body {
    fit::crossing {0 1} {0 1} 0.5 up 0
} -returnCodes error -match glob -result {*rise or fall*}

test line_known {slope and intercept of an exact line} -body {
    lassign [fit::line {0 1 2 3} {1 3 5 7}] slope intercept
    list [near $slope 2.0 1e-9] [near $intercept 1.0 1e-9]
} -result {1 1}

test worst_orders {the largest magnitude in either order, with its sign} -body {
    list [fit::worst {1.0 -3.0 2.0}] [fit::worst {2.0 -3.0 1.0}] [fit::worst {3.0 -1.0}] [fit::worst {-1.0 3.0}]
} -result {-3.0 -3.0 3.0 3.0}

test worst_empty {no values fail} -body {
    fit::worst {}
} -returnCodes error -match glob -result {*no values*}

# ----------------------------------------------------------------------
# Fits on waveforms of known parameters
# ----------------------------------------------------------------------
# The waveforms are the model's own, so the fit must return the
# parameters that made them; a factor of 2 in either is far outside.
set known [dict create A0 30.0 Rf 12.0e3 headroom 0.35 tau 0.8e-9 Cin 4.5e-12]

test tia_known {TIA pole and input capacitance from a model waveform} -body {
    set response [fit::tia_response $known 15.0 8.0e-9]
    set times {}
    set values {}
    for {set index 0} {$index < [llength $response]} {incr index 5} {
        lappend times [expr {10.0e-9 + $index * 1.0e-12}]
        lappend values [expr {0.56 + [lindex $response $index]}]
    }
    set result [fit::tia [linsert $times 0 0.0] [linsert $values 0 0.56] 10.0e-9 0.56 30.0 12.0e3 0.21 15.0]
    list [near [dict get $result tau] 0.8e-9 0.03] [near [dict get $result Cin] 4.5e-12 0.03]
} -result {1 1}

# output edges of the model at 2.5 to 40 fC, tau_d 0.6 ns, delays 0.4
# and 0.3 ns
proc model_edges {parameters} {
    set unit [fit::tia_response $parameters 1.0 25.0e-9]
    set rises {}
    set falls {}
    foreach charge {2.5 6 15 40} {
        set drops [lmap value $unit {expr {-$charge * $value}}]
        lassign [fit::disc_crossings $drops 0.6e-9 0.004] rise fall
        lappend rises [expr {$rise + 0.4e-9}]
        lappend falls [expr {$fall + 0.3e-9}]
    }
    return [list $rises $falls]
}

test disc_known {stage pole and output delays from model crossings} -body {
    lassign [model_edges $known] rises falls
    set result [fit::disc $known {2.5 6 15 40} $rises $falls 0.004]
    list [near [dict get $result tau_d] 0.6e-9 0.03] [near [dict get $result t_rise] 0.4e-9 0.03] \
        [near [dict get $result t_fall] 0.3e-9 0.03]
} -result {1 1 1}

test disc_release_depth {a release delay that grows with the overdrive's depth} -body {
    set unit [fit::tia_response $known 1.0 25.0e-9]
    set rises {}
    set falls {}
    foreach charge {2.5 6 15 40} {
        set drops [lmap value $unit {expr {-$charge * $value}}]
        lassign [fit::disc_crossings $drops 0.6e-9 0.004] rise fall
        set depth [expr {[tcl::mathfunc::max {*}$drops] / 0.004}]
        lappend rises [expr {$rise + 0.4e-9}]
        lappend falls [expr {$fall + 0.3e-9 + 80.0e-12 * log($depth)}]
    }
    set result [fit::disc $known {2.5 6 15 40} $rises $falls 0.004]
    list [near [dict get $result k_fall] 80.0e-12 0.03] [near [dict get $result t_fall] 0.3e-9 0.03]
} -result {1 1}

test disc_firing_known {firing level and delays from model crossings with limits} -body {
    set limits {0.03 0.01}
    set unit [lmap value [fit::tia_response $known 1.0 25.0e-9] {expr {-$value}}]
    set level [fit::fire_level $unit 0.6e-9 0.004 $limits 1.3]
    set rises {}
    set falls {}
    foreach charge {2.5 6 15 40} {
        set drops [lmap value $unit {expr {$charge * $value}}]
        lassign [fit::disc_crossings $drops 0.6e-9 $level $limits] rise fall
        lappend rises [expr {$rise + 0.4e-9}]
        lappend falls [expr {$fall + 0.3e-9}]
    }
    set result [fit::disc $known {2.5 6 15 40} $rises $falls 0.004 $limits 1.3]
    list [expr {$level > 0.004}] [near [dict get $result fire_level] $level 0.03] \
        [near [dict get $result tau_d] 0.6e-9 0.03] [near [dict get $result t_rise] 0.4e-9 0.03]
} -result {1 1 1 1}

test disc_firing_bad {a firing charge that is not a positive number fails} -body {
    lassign [model_edges $known] rises falls
    list [catch {fit::disc $known {2.5 6 15 40} $rises $falls 0.004 {} -1.0}] \
        [catch {fit::disc $known {2.5 6 15 40} $rises $falls 0.004 {} 1.3x} message] $message
} -match glob -result {1 1 *not '1.3x'*}

test disc_limits_both_ways {each stage's drive is limited either way} -body {
    set high [lrepeat 20000 0.5]
    set low [lmap value $high {expr {-$value}}]
    set up [lindex [fit::disc_crossings $high 0.2e-9 1.0 {0.05 0.02}] 2]
    set down [lindex [fit::disc_crossings $low 0.2e-9 1.0 {0.05 0.02}] 2]
    set free [lindex [fit::disc_crossings $high 0.2e-9 1.0] 2]
    list [near $up 0.02 1e-6] [expr {$down == 0.0}] [near $free 0.5 1e-6]
} -result {1 1 1}

test stage_limits_known {stage drives referred to the input} -body {
    lmap value [fit::stage_limits 10.0 1.25 0.6 0.25] expected {0.06 0.02} {near $value $expected 1e-9}
} -result {1 1}

test stage_limits_bad {a missing or garbled swing fails} -body {
    list [catch {fit::stage_limits 10.0 1.25 {} 0.25} first] $first \
        [catch {fit::stage_limits 10.0 1.25 0.6 -0.2} second] $second
} -match glob -result {1 {*swing1 must be a positive number*} 1 {*swing2 must be a positive number*}}

test disc_swapped {rises and falls swapped do not give the same delays} -body {
    lassign [model_edges $known] rises falls
    set result [fit::disc $known {2.5 6 15 40} $falls $rises 0.004]
    near [dict get $result t_rise] 0.4e-9 0.03
} -result 0

# ----------------------------------------------------------------------
# Discriminator edges and servo steps of the block runs
# ----------------------------------------------------------------------
test disc_edges_missing {slots with no output give no edges} -body {
    set times {}
    set inputs {}
    set outputs {}
    for {set step 0} {$step <= 1000} {incr step} {
        lappend times [expr {$step * 100.0e-12}]
        lappend inputs 0.5
        lappend outputs 0.0
    }
    model::disc_edges $times $inputs $outputs 1.2
} -returnCodes error -match glob -result {*no whole output pulse from the short input*}

test disc_edges_skip {a slot that does not fire gives no edges, the others do} -body {
    set times {}
    set inputs {}
    set outputs {}
    set highs {{32e-9 36e-9} {52e-9 57e-9} {72e-9 78e-9} {90.5e-9 92.5e-9}}
    for {set step 0} {$step <= 2000} {incr step} {
        set time [expr {$step * 50.0e-12}]
        set level 0.0
        foreach high $highs {
            if {$time >= [lindex $high 0] && $time < [lindex $high 1]} {
                set level 1.2
            }
        }
        lappend times $time
        lappend inputs 0.5
        lappend outputs $level
    }
    lassign [model::disc_edges $times $inputs $outputs 1.2] rises falls width
    list [lindex $rises 0] [format %.3g [lindex $rises 2]] [format %.3g [lindex $falls 3]] [format %.3g $width]
} -result {{} 1.98e-09 7.98e-09 2e-09}

test drops_written {slots, the 1 fC pulse and vref_bl's kick are written as sources} -body {
    set times {}
    set values {}
    set references {}
    for {set step 0} {$step <= 400} {incr step} {
        set time [expr {$step * 0.1e-9}]
        set drop [expr {$time > 10.0e-9 && $time < 12.0e-9 ? -0.06 : 0.0}]
        lappend times $time
        lappend values [expr {0.55 + $drop}]
        lappend references [expr {0.54 + 0.03 * $drop}]
    }
    set path [makeFile {} model_drops.inc]
    model::write_drops $path $times $values 0.55 $references 0.54
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set sources [regexp -all -inline -line {^v\w+} $text]
    set near [lindex [regexp -inline {vnear  near  vss  dc 0 ac 0 pwl\(([^)]*)\)} $text] 1]
    set lowest [tcl::mathfunc::min {*}[lmap {time value} [string map {+ ""} $near] {set value}]]
    list $sources [near $lowest -0.004 1e-6] [regexp {\.param vbase = 0\.54} $text]
} -cleanup {
    removeFile model_drops.inc
} -result {{vdrop vnear vkick vnear_kick} 1 1}

test block_firing_known {the block's firing charge is read} -body {
    model::block_firing [dict create qfire_block_fc 1.182 a1 11.5]
} -result 1.182

test block_firing_none {a search whose upper end did not fire fails} -body {
    model::block_firing [dict create qfire_block_fc -1]
} -returnCodes error -match glob -result {*no firing charge*}

test servo_known {integrator gain, slew and output gain from straight ramps} -body {
    set times {}
    set vc {}
    set currents {}
    for {set step 0} {$step <= 300} {incr step} {
        set time [expr {$step * 0.1e-6}]
        if {$time < 2.0e-6} {
            set level 0.6
        } elseif {$time < 12.0e-6} {
            set level [expr {0.6 - 500.0 * ($time - 2.0e-6)}]
        } else {
            set level [expr {0.595 + 3.0e4 * ($time - 12.0e-6)}]
        }
        lappend times $time
        lappend vc $level
        lappend currents [expr {40.0e-6 * ($level - 0.6)}]
    }
    set result [model::servo_fit $times $vc $currents]
    list [near [dict get $result k_int] 2.5e5 1e-6] [near [dict get $result slew] 3.0e4 1e-6] \
        [near [dict get $result gm_out] 40.0e-6 1e-6]
} -result {1 1 1}

# ----------------------------------------------------------------------
# Scan and walk correction
# ----------------------------------------------------------------------
test scan_read {scan lines of the model} -body {
    set rows [scan::read [file join $cases model_scan.log]]
    list [llength $rows] [lindex $rows 1]
} -result {3 {15.0000 1430.000 5.7820}}

test scan_garbled {a short scan line fails} -body {
    scan::read [file join $cases model_scan_garbled.log]
} -returnCodes error -match glob -result {*garbled scan line*}

test scan_silent {a charge that gave no output fails} -body {
    scan::read [file join $cases model_scan_silent.log]
} -returnCodes error -match glob -result {*no output at 3.1000 fC*}

test polyfit_known {a cubic comes back exactly} -body {
    set xs {1 2 3 4 5 6}
    set ys [lmap x $xs {expr {5.0 - 2.0 * $x + 0.5 * $x ** 2 - 0.1 * $x ** 3}}]
    lmap value [scan::polyfit $xs $ys 3] expected {5.0 -2.0 0.5 -0.1} {near $value $expected 1e-6}
} -result {1 1 1 1}

test residuals_exact {TOA that is a polynomial in TOT leaves no residual} -body {
    set rows [lmap tot {1 2 3 5 8 13} {list 0 [expr {1000.0 + 200.0 / $tot}] $tot}]
    set quadratic [scan::residuals $rows 2]
    set cubic [scan::residuals [lmap row $rows {lreplace $row 1 1 [expr {300.0 - 4.0 * [lindex $row 2] ** 2}]}] 3]
    list [expr {abs([fit::worst $quadratic]) > 0.1}] [expr {abs([fit::worst $cubic]) < 1e-6}]
} -result {1 1}

test polyfit_short {too few pairs fail} -body {
    scan::polyfit {1 2 3} {1 2 3} 3
} -returnCodes error -match glob -result {*needs 4 or more pairs*}

cleanupTests
