# ----------------------------------------------------------------------
# test_mismatch_split.tcl    Tests of the mismatch split and sample reader
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches mismatch_split.tcl]
source [file join $root benches servo_removed.tcl]
set cases [file join $root tests cases]

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# cell copies
test quiet_all {every kit device gets mm_ok=0, continuation and comment kept} -body {
    lassign [mismatch_split::quiet [read_text [file join $cases split_cell.spice]] \
                 {sg13_lv_nmos sg13_lv_pmos rppd cap_cmim}] text changed
    list $changed \
        [regexp -line {^xm_one .* ng=2 mm_ok=0$} $text] \
        [regexp -line {^\+ l=1u ng=1 mm_ok=0$} $text] \
        [regexp -line {^xm_two .*w=2u$} $text] \
        [regexp -line {^xr_one .*b=0 mm_ok=0 ; 5 kohm$} $text] \
        [regexp -line {^xc_one .*mm_ok=0$} $text] \
        [regexp -all {mm_ok} $text] \
        [regexp -line {^xmux .*split_mux$} $text] \
        [regexp -line {^\* rppd in a comment is no device$} $text]
} -result {4 1 1 1 1 1 4 1 1}

test quiet_passive {only rppd and cap_cmim change in the MOS variant} -body {
    lassign [mismatch_split::quiet [read_text [file join $cases split_cell.spice]] \
                 [mismatch_split::quieted mos split_cell]] text changed
    list $changed [regexp -all {mm_ok=0} $text] [regexp -line {^xm_one .*ng=2$} $text]
} -result {2 2 1}

test quiet_mos {only MOS change in the passive variant} -body {
    lassign [mismatch_split::quiet [read_text [file join $cases split_cell.spice]] \
                 [mismatch_split::quieted passive split_cell]] text changed
    list $changed [regexp -line {^xc_one .*mm_ok=1$} $text]
} -result {2 1}

test quieted_block {a block variant quiets every other cell and not its own} -body {
    list [llength [mismatch_split::quieted tia tia]] \
         [expr {"rppd" in [mismatch_split::quieted tia bias]}] \
         [expr {"sg13_lv_nmos" in [mismatch_split::quieted tia servo]}]
} -result {0 1 1}

test model_of_instance {the model is the last word without '='} -body {
    list [mismatch_split::model {{xm a b c d sg13_lv_nmos w=1u} {+ l=1u}}] \
         [mismatch_split::model {{* xm a b c d sg13_lv_nmos}}] \
         [mismatch_split::model {{m1 a b c d nmos w=1u}}]
} -result {sg13_lv_nmos {} {}}

test cells_list {cells from the sign-off configuration} -body {
    mismatch_split::cells [file join $root signoff pewtick.toml]
} -match glob -result {tia disc_stage1 disc_stage2 servo ladder bias*}

test cells_missing {a configuration without a cells list fails} -body {
    mismatch_split::cells [file join $cases split_cell.spice]
} -returnCodes error -match glob -result {*no cells list*}

# sample reader
test read_runs {two good runs and one that gave no firing charge} -body {
    set runs [samples::read_runs [file join $cases split_run] threshold {qth_fc servo_ua}]
    list [dict size $runs] \
         [dict get $runs tt_temp_125.0_sample_2 qth_fc] \
         [string match "*no qth_fc*" [dict get $runs tt_temp_125.0_sample_3 error]]
} -result {3 1.8 1}

test read_missing {a missing log fails} -body {
    samples::read_log [file join $cases no_such.log] qth_fc
} -returnCodes error -match glob -result {*missing*}

test read_garbled {a value that is not a number fails} -body {
    samples::read_log [file join $cases sample_garbled.log] {qth_fc servo_ua}
} -returnCodes error -match glob -result {*not a number*}

test statistics_known {mean and sample sigma of a known set} -body {
    lassign [samples::statistics {1.0 2.0 3.0 4.0}] mean sigma
    list [near $mean 2.5 1e-12] [near $sigma 1.2909944 1e-6]
} -result {1 1}

test statistics_one {one value gives no statistics} -body {
    samples::statistics {1.0}
} -returnCodes error -match glob -result {*at least two*}

test range_orders {range of unequal values in both orders} -body {
    list [samples::range {-0.5 0.25 0.1}] [samples::range {0.25 0.1 -0.5}]
} -result {{-0.5 0.25} {-0.5 0.25}}

test split_row {a row lists the run that gave no value} -body {
    set runs [samples::read_runs [file join $cases split_run] threshold $mismatch_split::figures]
    lassign [mismatch_split::row tia $runs] text failed notes
    list [regexp {^tia\s+2\s+1\.6500\s+0\.2121\s+0\.6364\s+-0\.500 to\s+0\.250\s+50\.000\s+2\.828\s+5\.66$} $text] \
         $failed $notes
} -result {1 tt_temp_125.0_sample_3 {}}

# temperatures
test temperatures_known {temperatures as signoff names them, in the order given} -body {
    list [mismatch_split::temperatures -40,125] [mismatch_split::temperatures { 125 , -40.0 }] \
         [mismatch_split::temperatures 27.5]
} -result {{-40.0 125.0} {125.0 -40.0} 27.5}

test temperatures_garbled {a word that is not a number fails} -body {
    mismatch_split::temperatures -40,hot
} -returnCodes error -match glob -result {*'hot' is not a number*}

test temperatures_empty {an empty list fails} -body {
    mismatch_split::temperatures ""
} -returnCodes error -match glob -result {*no temperature*}

test temperatures_twice {a temperature given twice fails} -body {
    mismatch_split::temperatures -40,125,-40.0
} -returnCodes error -match glob -result {*-40.0 twice*}

# tables
proc split_tables {case temps samples} {
    set runs [samples::read_runs [file join $::cases $case] threshold $mismatch_split::figures]
    return [mismatch_split::tables [dict create tia $runs] $temps $samples]
}

test tables_both {one table a temperature, each from its own runs} -body {
    lassign [split_tables split_both {-40.0 125.0} 2] lines problems
    list [llength $lines] \
         [string match "*, tt, -40 C" [lindex $lines 1]] \
         [regexp {^tia\s+2\s+1\.5000\s+0\.1414\s+0\.4243\s+-0\.100 to\s+0\.200\s+50\.000\s+7\.071\s+14\.14$} [lindex $lines 3]] \
         [string match "*, tt, 125 C" [lindex $lines 5]] \
         [regexp {^tia\s+2\s+1\.5200\s+0\.0283\s+0\.0849\s+0\.100 to\s+0\.300\s+50\.000\s+1\.414\s+2\.83$} [lindex $lines 7]] \
         $problems
} -result {8 1 1 1 1 {}}

test tables_order {the tables follow the order of the temperatures} -body {
    lassign [split_tables split_both {125.0 -40.0} 2] lines problems
    list [string match "*, tt, 125 C" [lindex $lines 1]] [regexp {^tia\s+2\s+1\.5200\s} [lindex $lines 3]] \
         [string match "*, tt, -40 C" [lindex $lines 5]] [regexp {^tia\s+2\s+1\.5000\s} [lindex $lines 7]] \
         $problems
} -result {1 1 1 1 {}}

test tables_missing_temperature {a temperature without runs and a failed run are problems} -body {
    lassign [split_tables split_run {-40.0 125.0} 3] lines problems
    list [regexp {^tia\s+0\s+no statistics$} [lindex $lines 3]] $problems
} -result {1 {{tia at -40.0 C: 0 runs found against 3 samples} {tia tt_temp_125.0_sample_3: no qth_fc in */run.log}}} \
  -match glob

test tables_unparsed {a line that the reader cannot parse fails its run} -body {
    lassign [split_tables split_unparsed -40.0 2] lines problems
    list [regexp {^tia\s+1\s+no statistics$} [lindex $lines 3]] [llength $problems] \
         [string match "tia tt_temp_-40.0_sample_2: no qth_fc in *" [lindex $problems 0]]
} -result {1 1 1}

test tables_flat {a response that never leaves zero is a problem} -body {
    lassign [split_tables split_flat -40.0 2] lines problems
    list [regexp {^tia\s+2\s+1\.5000\s.*\s+0\.000\s+0\.000\s+-$} [lindex $lines 3]] \
         [llength $problems] [string match "tia: s2's mean response is 0.0 *" [lindex $problems 0]]
} -result {1 1 1}

test tables_not_asked {runs at a temperature not asked for are a problem} -body {
    lassign [split_tables split_both -40.0 2] lines problems
    set problems
} -result {{tia: 2 runs at a temperature not asked for}}

test tables_short {fewer runs than samples is a problem} -body {
    lassign [split_tables split_both {-40.0 125.0} 3] lines problems
    set problems
} -result {{tia at -40.0 C: 2 runs found against 3 samples} {tia at 125.0 C: 2 runs found against 3 samples}}

test removed_row {spread removed at one temperature} -body {
    set channel [dict create \
        a_temp_125.0_sample_1 {qth_fc 1.4} a_temp_125.0_sample_2 {qth_fc 1.6} \
        a_temp_-40.0_sample_1 {qth_fc 9.0}]
    set copy [dict create \
        a_temp_125.0_sample_1 {qth_fc 1.0} a_temp_125.0_sample_2 {qth_fc 2.0} \
        a_temp_125.0_sample_3 {error {no qth_fc}}]
    lassign [servo_removed::row 125.0 $channel $copy] text failed
    list [lindex $text end] [lindex $text 2] $failed
} -result {1.6971 1.5000 {{copy a_temp_125.0_sample_3}}}

cleanupTests
