# ----------------------------------------------------------------------
# test_plots.tcl    Tests of the plot collectors and scan checks
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches plots waveforms.tcl]
source [file join $root benches plots jitter_charge.tcl]
source [file join $root benches plots thresholds.tcl]
set cases [file join $root tests cases]

proc read_text {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# copy of a case with one file edited
# Returns the copy's folder under the test's own temporary folder.
proc edited {case file changes} {
    set copy [file join [temporaryDirectory] edited [file tail [file dirname $case]] [file tail $case]]
    file delete -force $copy
    file mkdir [file dirname $copy]
    file copy $case $copy
    set path [file join $copy $file]
    set text [read_text $path]
    foreach {from to} $changes {
        if {[string first $from $text] < 0} {
            error "'$from' is not in $path"
        }
    }
    write_text $path [string map $changes $text]
    return $copy
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# ----------------------------------------------------------------------
# Shared procs
# ----------------------------------------------------------------------
test charge_label {p stands for the decimal point} -body {
    list [plots::charge 2p5] [plots::charge 100] [plots::charge 0p75]
} -result {2.5 100 0.75}

test charge_bad {a label with a dot or letters fails} -body {
    list [catch {plots::charge 2.5}] [catch {plots::charge fc15}]
} -result {1 1}

test view_extracted {extracted cells from the run's netlist} -body {
    set cells [plots::extracted [file join $cases plots_waveforms tt]]
    list $cells [plots::view $cells] [plots::view {}] [plots::view {tia disc_stage1 servo}]
} -result {{tia servo} {extracted tia and servo} schematic {extracted tia, disc_stage1 and servo}}

test view_missing {a run without its netlist fails} -body {
    plots::extracted [file join $cases no_such_run]
} -returnCodes error -match glob -result {*cells.spice is missing}

test view_empty {a netlist without a subcircuit fails} -body {
    plots::extracted [edited [file join $cases plots_waveforms tt] cells.spice [list .subckt *subckt]]
} -returnCodes error -match glob -result {no subcircuit in *}

test corner_names {corner from run folder names} -body {
    list [plots::corner tt] [plots::corner build/x/ss_hot] [plots::corner tt_temp_-40.0_sample_3] \
         [catch {plots::corner waveforms}]
} -result {tt ss_hot tt 1}

test labels_quoted {quotes and newlines reach gnuplot escaped} -body {
    set path [file join [temporaryDirectory] labels.gp]
    plots::write_labels $path test [dict create text "a \"b\"\nc"]
    lindex [split [read_text $path] "\n"] 1
} -result {text = "a \"b\"\nc"}

# ----------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------
# The case has out rising 2.0, 1.5 and 1.0 ns after the starts at 20, 220
# and 420 ns, and high for 3.0, 5.0 and 7.5 ns.
test waveforms_known {figures, edges and windows of a known run} -body {
    set pulses [waveforms::collect [file join $cases plots_waveforms tt]]
    set window [dict get $pulses 15 rows]
    list [dict keys $pulses] [dict get $pulses 2p5 toa] [dict get $pulses 100 tot] \
         [dict get $pulses 15 charge] [lindex $window 0 0] [near [lindex $window 1 0] 1.4 1e-9] \
         [lindex $window 2 1] [lindex $window 2 4]
} -result {{2p5 15 100} 2000 7.5 15 0.0 1 450.0 1200.0}

test waveforms_edges {edges from the table alone} -body {
    set rows [waveforms::read_table [file join $cases plots_waveforms tt waveforms.dat] $waveforms::columns]
    lassign [waveforms::edges $rows 220e-9] rise fall
    list [near $rise 221.5e-9 1e-15] [near $fall 226.5e-9 1e-15]
} -result {1 1}

test waveforms_swapped {an arrival taken at out's falling edge fails} -body {
    waveforms::collect [edited [file join $cases plots_waveforms tt] run.log [list "toa_ps_15 = 1500" "toa_ps_15 = 6500"]]
} -returnCodes error -match glob -result {toa_ps_15 is 6500.00 in the log and 1500.00 from the table}

test waveforms_doubled {a doubled width fails} -body {
    waveforms::collect [edited [file join $cases plots_waveforms tt] run.log [list "tot_ns_100 = 7.5" "tot_ns_100 = 15"]]
} -returnCodes error -match glob -result {tot_ns_100 is 15.0000 *}

test waveforms_start {a start moved off the pulse fails} -body {
    waveforms::collect [edited [file join $cases plots_waveforms tt] run.log [list "start_ns_2p5 = 20" "start_ns_2p5 = 10"]]
} -returnCodes error -match glob -result {toa_ps_2p5 is *}

test waveforms_no_figure {a missing figure fails} -body {
    waveforms::collect [edited [file join $cases plots_waveforms tt] run.log [list "tot_ns_15 = 5\n" {}]]
} -returnCodes error -match glob -result {no tot_ns_15 in *}

test waveforms_garbled {a value that is not a number fails} -body {
    waveforms::collect [edited [file join $cases plots_waveforms tt] waveforms.dat [list "4.5000000e-01" "4.5e-01x"]]
} -returnCodes error -match glob -result {line * holds '4.5e-01x', not a number}

test waveforms_columns {a table without v(vdd) fails} -body {
    waveforms::collect [edited [file join $cases plots_waveforms tt] waveforms.dat [list "v(out)         v(vdd)" "v(out)"]]
} -returnCodes error -match glob -result {header of * not *}

test waveforms_missing {a run without its table fails} -body {
    set copy [edited [file join $cases plots_waveforms tt] run.log {}]
    file delete [file join $copy waveforms.dat]
    waveforms::collect $copy
} -returnCodes error -match glob -result {waveform table * is missing}

# ----------------------------------------------------------------------
# Jitter against charge
# ----------------------------------------------------------------------
# The case has 7.5 mV of noise and slopes that give 100 to 10 ps.
test jitter_known {rows of a known run, rising in charge} -body {
    lassign [jitter_charge::collect [file join $cases plots_jitter tt]] rows noise
    list $noise [llength $rows] [lindex $rows 0] [lindex $rows 3] [lindex $rows end]
} -result {7.5 7 {2.5 100 75} {15 30 250} {100 10 750}}

test jitter_swapped {two jitters swapped between charges fail} -body {
    jitter_charge::collect [edited [file join $cases plots_jitter tt] run.log \
                                [list "jitter_ps_5 = 60" "jitter_ps_5 = 40" "jitter_ps_10 = 40" "jitter_ps_10 = 60"]]
} -returnCodes error -match glob -result {jitter_ps_5 is 40, against 60 *}

test jitter_doubled {a doubled jitter fails} -body {
    jitter_charge::collect [edited [file join $cases plots_jitter tt] run.log [list "jitter_ps_100 = 10" "jitter_ps_100 = 20"]]
} -returnCodes error -match glob -result {jitter_ps_100 is 20, *}

test jitter_missing {a charge that did not print fails} -body {
    jitter_charge::collect [edited [file join $cases plots_jitter tt] run.log [list "jitter_ps_60 = 15\n" {}]]
} -returnCodes error -match glob -result {no jitter_ps_60 in *}

test jitter_garbled {a jitter of nan or with a unit fails} -body {
    list [catch {jitter_charge::collect [edited [file join $cases plots_jitter tt] run.log [list "jitter_ps_30 = 20" "jitter_ps_30 = nan"]]} message] \
         [string match "jitter_ps_30 is not a number *" $message] \
         [catch {jitter_charge::collect [edited [file join $cases plots_jitter tt] run.log [list "jitter_ps_30 = 20" "jitter_ps_30 = 20ps"]]} message] \
         [string match "jitter_ps_30 is not a number *" $message]
} -result {1 1 1 1}

test jitter_no_log {a run without its log fails} -body {
    jitter_charge::collect [file join $cases no_such_run]
} -returnCodes error -match glob -result {run log * is missing}

# ----------------------------------------------------------------------
# Threshold histograms
# ----------------------------------------------------------------------
# Two samples at each temperature. The copy's second sample at -40 C
# found no firing charge.
test thresholds_known {firing charges and unfired count of a known run} -body {
    set channel [thresholds::collect [file join $cases plots_thresholds channel] 2]
    set copy [thresholds::collect [file join $cases plots_thresholds copy] 2]
    list [dict get $channel -40.0 values] [dict get $channel 125.0 values] \
         [dict get $copy -40.0 values] [dict get $copy -40.0 unfired] [dict get $copy 125.0 unfired] \
         [dict get $copy view] [dict get $copy 125.0 corner]
} -result {{1.4 1.6} {1.5 1.7} 2.25 1 0 {extracted tia and servo} tt}

test thresholds_legend {mean and 3 sigma in the legend} -body {
    set channel [thresholds::collect [file join $cases plots_thresholds channel] 2]
    set copy [thresholds::collect [file join $cases plots_thresholds copy] 2]
    list [thresholds::legend "with" [dict get $channel -40.0] 2] [thresholds::legend "without" [dict get $copy -40.0] 2]
} -result {{with, 2 of 2 fire, mean 1.500 fC, 3 sigma 0.424 fC} {without, 1 of 2 fire}}

test thresholds_count {fewer runs than samples fail} -body {
    thresholds::collect [file join $cases plots_thresholds channel] 30
} -returnCodes error -match glob -result {* holds 2 runs at -40.0 C, not 30}

test thresholds_crash {a run that stopped without the search's line fails} -body {
    set copy [file join [temporaryDirectory] crashed]
    file delete -force $copy
    file copy [file join $cases plots_thresholds copy] $copy
    write_text [file join $copy spec threshold tt_temp_125.0_sample_1 run.log] "Error: timestep too small\n"
    thresholds::collect $copy 2
} -returnCodes error -match glob -result {tt_temp_125.0_sample_1 in *: no qth_fc in *}

test thresholds_garbled {a firing charge that is not a number fails} -body {
    set copy [file join [temporaryDirectory] garbled]
    file delete -force $copy
    file copy [file join $cases plots_thresholds channel] $copy
    write_text [file join $copy spec threshold tt_temp_-40.0_sample_2 run.log] "qth_fc = 1.6.0\n"
    thresholds::collect $copy 2
} -returnCodes error -match glob -result {*qth_fc is not a number*}

test thresholds_views {runs of mixed views fail} -body {
    set copy [file join [temporaryDirectory] mixed]
    file delete -force $copy
    file copy [file join $cases plots_thresholds channel] $copy
    write_text [file join $copy spec threshold tt_temp_125.0_sample_2 cells.spice] ".subckt tia in out\n.ends\n"
    thresholds::collect $copy 2
} -returnCodes error -match glob -result {the runs in * differ in view: *}

test thresholds_missing {a missing folder fails} -body {
    thresholds::collect [file join $cases no_such_folder] 2
} -returnCodes error -match glob -result {no threshold runs in *}

# ----------------------------------------------------------------------
# Scan plot checks
# ----------------------------------------------------------------------
# The scan plots are gnuplot alone, so their input checks are run here
# through gnuplot on the made-up scan and on broken copies of it. Without
# gnuplot these tests fail.
proc scan_plot {folder} {
    set output [file join [temporaryDirectory] scan.png]
    file delete $output
    set status [catch {exec gnuplot -e "scan='$folder'; output='$output'" \
                           [file join $::root benches plots scan_walk.gp] 2>@1} message]
    return [list $status [file exists $output] $message]
}

proc broken_scan {file from to} {
    set copy [file join [temporaryDirectory] scan]
    file delete -force $copy
    file copy [file join $::cases scan] $copy
    if {$from ne ""} {
        set path [file join $copy $file]
        write_text $path [regsub -line $from [read_text $path] $to]
    } else {
        file delete [file join $copy $file]
    }
    return $copy
}

test scan_good {the made-up scan is drawn} -body {
    lrange [scan_plot [file join $cases scan]] 0 1
} -result {0 1}

test scan_missing {a missing corner fails} -body {
    lassign [scan_plot [broken_scan ff_cold.dat "" ""]] status drawn message
    list $status [string match "*ff_cold.dat: missing*" $message]
} -result {1 1}

test scan_garbled {a row with a glued number fails} -body {
    lassign [scan_plot [broken_scan tt.dat {^13\.2267 } "13.2x "]] status drawn message
    list $status [string match "*tt.dat: 31 of 32 lines are rows of four numbers*" $message]
} -result {1 1}

test scan_short_row {a row of three numbers fails} -body {
    lassign [scan_plot [broken_scan ss_hot.dat {^(100\.0000 +\S+ +\S+) +\S+$} {\1}]] status drawn message
    list $status [string match "*ss_hot.dat: 31 of 32 lines*" $message]
} -result {1 1}

test scan_range {a scan that stops short of 100 fC fails} -body {
    lassign [scan_plot [broken_scan tt.dat {^100\.0000 .*$} ""]] status drawn message
    list $status [string match "*tt.dat: charge runs from 2.5 to 88.7811 fC, not 2.5 to 100*" $message]
} -result {1 1}

test scan_check_rows {a comparison with two rows fails} -body {
    lassign [scan_plot [broken_scan check_tt.dat {^100 .*$} ""]] status drawn message
    list $status [string match "*check_tt.dat: 2 rows of five numbers in 2 lines, 3 expected*" $message]
} -result {1 1}

removeDirectory edited
removeDirectory mixed
removeDirectory garbled
removeDirectory crashed
removeDirectory scan
removeFile labels.gp
removeFile scan.png
cleanupTests
