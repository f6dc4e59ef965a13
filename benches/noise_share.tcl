#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# noise_share.tcl    Servo share of the integrated output noise
# ----------------------------------------------------------------------

namespace eval noise_share {}

# summary reader
# Takes the lines 'name = value' that ngspice prints for the noise2 plot
# and returns a dict of the integrated output noise of each source.
proc noise_share::read_summary {path} {
    if {![file readable $path]} {
        error "noise summary $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set sources [dict create]
    set total ""
    foreach line [split $text "\n"] {
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^(\S.*?)\s*=\s*(\S+)$} $line -> name value]} {
            error "unreadable line in $path: $line"
        }
        if {![string is double -strict $value]} {
            error "value is not a number in $path: $line"
        }
        if {$name eq "onoise_total"} {
            set total $value
        } elseif {[string match "onoise_total_*" $name]} {
            dict lappend sources [string range $name 13 end] $value
        }
    }
    if {$total eq ""} {
        error "no onoise_total in $path"
    }
    if {[dict size $sources] == 0} {
        error "no noise sources in $path"
    }
    return [list $total $sources]
}

# leaf sources
# A device's own line repeats the sum of its parts, so a name that
# prefixes another name is left out.
proc noise_share::leaves {sources} {
    set names [dict keys $sources]
    set result [dict create]
    foreach name $names {
        set parent 0
        foreach other $names {
            if {$other ne $name && [string first "${name}_" $other] == 0} {
                set parent 1
                break
            }
        }
        if {!$parent} {
            dict set result $name [dict get $sources $name]
        }
    }
    return $result
}

# servo share
# Returns the servo's share of the noise power in percent and its rms
# noise, and fails where the leaves do not add up to the total.
proc noise_share::servo_share {total sources {pattern *.xsrv.*}} {
    set power_all 0.0
    set power_servo 0.0
    dict for {name values} [leaves $sources] {
        foreach value $values {
            set power [expr {$value * $value}]
            set power_all [expr {$power_all + $power}]
            if {[string match $pattern $name]} {
                set power_servo [expr {$power_servo + $power}]
            }
        }
    }
    set power_total [expr {$total * $total}]
    if {$power_total <= 0.0} {
        error "total noise is zero"
    }
    if {abs($power_all - $power_total) > 0.05 * $power_total} {
        error [format "sources add up to %.4g V rms against a total of %.4g V rms" \
                   [expr {sqrt($power_all)}] $total]
    }
    return [list [expr {100.0 * $power_servo / $power_total}] [expr {sqrt($power_servo)}]]
}

# command line
if {[info exists argv0] && [file tail $argv0] eq "noise_share.tcl"} {
    if {[llength $argv] > 0} {
        set path [lindex $argv 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set path [file join $env(SIGNOFF_DIR) noise_sources.txt]
    } else {
        puts stderr "usage: noise_share.tcl SUMMARY"
        exit 2
    }
    if {[catch {
        lassign [noise_share::read_summary $path] total sources
        lassign [noise_share::servo_share $total $sources] percent servo
    } message]} {
        puts stderr "noise_share: $message"
        exit 1
    }
    puts [format "servo_noise_pct = %.3f" $percent]
    puts [format "servo_noise_mv = %.5f" [expr {$servo * 1e3}]]
}
