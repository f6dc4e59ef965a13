#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# noise_share.tcl    Servo share and largest sources of output noise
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
    # Every prefix that ends before an underscore of some name is a parent.
    # Collecting them first keeps the pass linear in the number of names,
    # which runs to thousands with extracted cells.
    set parents [dict create]
    foreach name [dict keys $sources] {
        set start 0
        while {[set cut [string first "_" $name $start]] >= 0} {
            dict set parents [string range $name 0 [expr {$cut - 1}]] 1
            set start [expr {$cut + 1}]
        }
    }
    set result [dict create]
    dict for {name values} $sources {
        if {![dict exists $parents $name]} {
            dict set result $name $values
        }
    }
    return $result
}

# balance check
# Fails where the leaves do not add up to the total, and returns the
# total noise power.
proc noise_share::check_balance {total leaves} {
    set power_all 0.0
    dict for {name values} $leaves {
        foreach value $values {
            set power_all [expr {$power_all + $value * $value}]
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
    return $power_total
}

# servo share
# Returns the servo's share of the noise power in percent and its rms
# noise.
proc noise_share::servo_share {total sources {pattern *.xsrv.*}} {
    set leaves [leaves $sources]
    set power_total [check_balance $total $leaves]
    set power_servo 0.0
    dict for {name values} $leaves {
        if {[string match $pattern $name]} {
            foreach value $values {
                set power_servo [expr {$power_servo + $value * $value}]
            }
        }
    }
    return [list [expr {100.0 * $power_servo / $power_total}] [expr {sqrt($power_servo)}]]
}

# device of a source
# ngspice names a source inside a kit device as its type letter, the
# instance path and the primitive with the part of its noise, for
# example n.xchan.xcore.xtia.xrf.nr1_body thermal noise. The device is
# the instance path; a name without a path is its own device.
proc noise_share::device {name} {
    set parts [split $name .]
    if {[llength $parts] < 3} {
        return $name
    }
    return [join [lrange $parts 1 end-1] .]
}

# largest contributors
# Returns the count largest devices, largest first, each as its name and
# its share of the noise power in percent.
proc noise_share::contributors {total sources {count 5}} {
    set leaves [leaves $sources]
    set power_total [check_balance $total $leaves]
    set devices [dict create]
    dict for {name values} $leaves {
        set device [device $name]
        if {![dict exists $devices $device]} {
            dict set devices $device 0.0
        }
        foreach value $values {
            dict set devices $device [expr {[dict get $devices $device] + $value * $value}]
        }
    }
    if {[dict size $devices] < $count} {
        error "only [dict size $devices] noise sources, against $count asked for"
    }
    set ranked [lsort -stride 2 -index 1 -real -decreasing \
                    [lsort -stride 2 -index 0 [dict get $devices]]]
    set result {}
    foreach {device power} [lrange $ranked 0 [expr {2 * $count - 1}]] {
        lappend result [list $device [expr {100.0 * $power / $power_total}]]
    }
    return $result
}

# figure name
# signoff takes a figure name of letters, digits and underscores only, so
# the device path goes in with its dots as underscores.
proc noise_share::figure_name {rank device} {
    regsub -all {[^A-Za-z0-9_]} $device _ flat
    return "noise_${rank}_${flat}_pct"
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
        set largest [noise_share::contributors $total $sources]
    } message]} {
        puts stderr "noise_share: $message"
        exit 1
    }
    puts [format "servo_noise_pct = %.3f" $percent]
    puts [format "servo_noise_mv = %.5f" [expr {$servo * 1e3}]]
    set rank 0
    foreach entry $largest {
        lassign $entry device share
        incr rank
        puts [format "%s = %.3f" [noise_share::figure_name $rank $device] $share]
    }
}
