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

# largest contributors
# The feedback resistor's three parts add to 24 % of the power, and the
# parent line that repeats them is left out.
proc largest {name} {
    lassign [noise_share::read_summary [file join $::cases $name]] total sources
    return [noise_share::contributors $total $sources]
}

proc rounded {entries} {
    set result {}
    foreach entry $entries {
        lassign $entry device share
        lappend result $device [format %.2f $share]
    }
    return $result
}

test contributors_known {five largest devices of a summary with a known answer} -body {
    rounded [largest noise_devices.txt]
} -result {xchan.xcore.xtia.xn1 36.00 xchan.xcore.xsrv.xmp_out 25.00 xchan.xcore.xtia.xrf 24.00 xchan.xcore.xs1.xm_inp 9.00 xchan.xcore.xbias.xr_core 4.00}

test contributors_reversed {the same summary in reverse order ranks the same} -body {
    rounded [largest noise_devices_reversed.txt]
} -result {xchan.xcore.xtia.xn1 36.00 xchan.xcore.xsrv.xmp_out 25.00 xchan.xcore.xtia.xrf 24.00 xchan.xcore.xs1.xm_inp 9.00 xchan.xcore.xbias.xr_core 4.00}

test contributors_two {two unequal devices in both orders} -body {
    set forward  [dict create n.xa.nm_idid 2e-4 n.xb.nm_idid 1e-4]
    set backward [dict create n.xb.nm_idid 1e-4 n.xa.nm_idid 2e-4]
    set total [expr {sqrt(5e-8)}]
    list [rounded [noise_share::contributors $total $forward 2]] \
         [rounded [noise_share::contributors $total $backward 2]]
} -result {{xa 80.00 xb 20.00} {xa 80.00 xb 20.00}}

test servo_share_devices {servo share of the same summary} -body {
    lassign [share noise_devices.txt] percent servo
    list [near $percent 25.0 0.01] [near $servo 5.0e-4 1e-9]
} -result {1 1}

test device_names {device of a source inside a kit device and at the top} -body {
    list [noise_share::device {n.xchan.xcore.xtia.xrf.nr1_body thermal noise}] \
         [noise_share::device r.xchan.xcore.xtia.xccb.r1] \
         [noise_share::device rthr0]
} -result {xchan.xcore.xtia.xrf xchan.xcore.xtia.xccb rthr0}

test figure_name {device path as a figure name} -body {
    noise_share::figure_name 3 xchan.xcore.xsrv.xmp_out
} -result noise_3_xchan_xcore_xsrv_xmp_out_pct

test contributors_few {fewer devices than asked for fail} -body {
    largest noise_few_devices.txt
} -returnCodes error -match glob -result {*only 2 noise sources*}

test contributors_garbled {a garbled summary fails before ranking} -body {
    largest noise_garbled.txt
} -returnCodes error -match glob -result {*unreadable line*}

test contributors_unbalanced {sources that do not add up fail before ranking} -body {
    lassign [noise_share::read_summary [file join $cases noise_unbalanced.txt]] total sources
    noise_share::contributors $total $sources 2
} -returnCodes error -match glob -result {*add up*}

test contributors_missing {a missing summary fails} -body {
    largest no_such_file.txt
} -returnCodes error -match glob -result {*missing*}

cleanupTests
