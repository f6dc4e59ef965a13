#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# servo_removed.tcl    Threshold spread with and without the servo
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] samples.tcl]

namespace eval servo_removed {}

# one temperature
# Returns the row's text for the runs of both configurations at one
# temperature, and the runs that gave no value.
proc servo_removed::row {temp channel copy} {
    set pattern "*_temp_${temp}_sample_*"
    lassign [samples::collect $channel $pattern qth_fc] with failed_with
    lassign [samples::collect $copy $pattern qth_fc] without failed_without
    set failed [concat [lmap run $failed_with {list channel $run}] [lmap run $failed_without {list copy $run}]]
    if {[llength $with] < 2 || [llength $without] < 2} {
        return [list [format "%7s  %d and %d runs, no statistics" $temp [llength $with] [llength $without]] $failed]
    }
    lassign [samples::statistics $with] mean_with sigma_with
    lassign [samples::statistics $without] mean_without sigma_without
    set removed [expr {3 * ($sigma_without - $sigma_with)}]
    set text [format "%7s  %4d  %7.4f  %7.4f  %7.4f  %4d  %7.4f  %7.4f  %7.4f  %7.4f" $temp \
                  [llength $with] $mean_with $sigma_with [expr {3 * $sigma_with}] \
                  [llength $without] $mean_without $sigma_without [expr {3 * $sigma_without}] $removed]
    return [list $text $failed]
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
if {[info exists argv0] && [file tail $argv0] eq "servo_removed.tcl"} {
    set options [dict create -samples 30 -cores 8 -signoff signoff -out build/servo_removed]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            puts stderr "usage: servo_removed.tcl ?-samples N? ?-cores N? ?-signoff CMD? ?-out DIR?"
            exit 2
        }
        dict set options $key $value
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set out [dict get $options -out]
    set temps {-40.0 125.0}

    # Both runs take the threshold row's seeds, so sample N has the same
    # seed in each; the copy has fewer devices, so a seed does not give
    # every shared device the same draw.
    set all [dict create]
    foreach {label configuration} {channel signoff/pewtick.toml copy benches/noservo.toml} {
        set folder [file join $out $label]
        set command [list {*}[dict get $options -signoff] sim $configuration threshold --corner tt \
                         --samples [dict get $options -samples] --at temp=-40,125 \
                         -j [dict get $options -cores] --out $folder]
        puts "== $label: [join $command]"
        # signoff exits 1 when the threshold row misses; the count of
        # samples read below is the check.
        catch {exec {*}$command >@stdout 2>@stderr}
        dict set all $label [samples::read_runs $folder threshold qth_fc]
    }

    set lines {}
    set missing {}
    foreach temp $temps {
        lassign [servo_removed::row $temp [dict get $all channel] [dict get $all copy]] text failed
        lappend lines $text
        foreach entry $failed {
            lassign $entry label run
            lappend missing "$label $run: [dict get $all $label $run error]"
        }
    }
    foreach label {channel copy} {
        set found [dict size [dict get $all $label]]
        set expected [expr {[llength $temps] * [dict get $options -samples]}]
        if {$found != $expected} {
            lappend missing "$label: $found runs found against $expected"
        }
    }

    puts ""
    puts "Firing charge at code 5 (fC), tt, with the servo and on the copy without it"
    puts [format "%7s  %4s  %7s  %7s  %7s  %4s  %7s  %7s  %7s  %7s" temp runs mean sigma 3sigma \
              runs mean sigma 3sigma removed]
    foreach line $lines {
        puts $line
    }
    puts "removed is 3 sigma without the servo less 3 sigma with it"
    if {[llength $missing] > 0} {
        puts "\nmissing:"
        foreach line $missing {
            puts "  $line"
        }
        exit 1
    }
}
