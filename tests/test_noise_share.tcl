# ----------------------------------------------------------------------
# test_noise_share.tcl    Tests of the servo noise share
# ----------------------------------------------------------------------

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches noise_share.tcl]
set cases [file join $root tests cases]

proc share {name} {
    lassign [noise_share::read_summary [file join $::cases $name]] total sources
    return [noise_share::servo_share $total $sources]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# known answer
# 0.3 mV of servo and 0.4 mV of TIA make 0.5 mV, so the servo holds
# 36 % of the power; the device lines that repeat their parts are left out.
test known_share {servo share of a summary with a known answer} -body {
    lassign [share noise_known.txt] percent servo
    list [near $percent 36.0 0.01] [near $servo 3.0e-4 1e-9]
} -result {1 1}

test other_pattern {the same summary read for the TIA's share} -body {
    lassign [share noise_known.txt] percent servo
    lassign [noise_share::read_summary [file join $cases noise_known.txt]] total sources
    lassign [noise_share::servo_share $total $sources *.xtia.*] tia_percent tia
    list [near $tia_percent 64.0 0.01] [near [expr {$percent + $tia_percent}] 100.0 0.01]
} -result {1 1}

test leaves_only {a device line that prefixes its parts is not a leaf} -body {
    lsort [dict keys [noise_share::leaves [dict create a 1 a_b 2 a_c 3 d 4]]]
} -result {a_b a_c d}

# bad input
test missing_file {a missing summary fails} -body {
    share no_such_file.txt
} -returnCodes error -match glob -result {*missing*}

test garbled_line {a line without a value fails} -body {
    share noise_garbled.txt
} -returnCodes error -match glob -result {*unreadable line*}

test unbalanced {sources that do not add up to the total fail} -body {
    share noise_unbalanced.txt
} -returnCodes error -match glob -result {*add up*}

test no_total {a summary without the total fails} -body {
    share noise_no_total.txt
} -returnCodes error -match glob -result {*no onoise_total*}

cleanupTests
