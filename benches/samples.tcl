# ----------------------------------------------------------------------
# samples.tcl    Figures of mismatch samples from their run logs
# ----------------------------------------------------------------------

namespace eval samples {}

# figures of one run
# Returns a dict of the figures named, each read from its line
# 'name = number' in the log; a missing log, name or number fails.
proc samples::read_log {path names} {
    if {![file readable $path]} {
        error "run log $path is missing"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            if {$name ni $names} {
                continue
            }
            # Tcl takes nan and inf as doubles, and ngspice prints them
            # for a measure that went wrong.
            if {![string is double -strict $value] || [catch {expr {abs($value) < Inf}} finite] || !$finite} {
                error "$name is not a number in $path: $line"
            }
            dict set figures $name $value
        }
    }
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "no $name in $path"
        }
    }
    return $figures
}

# runs of one bench
# Returns a dict from each run folder's name (such as
# tt_temp_125.0_sample_3) to its figures, or to the error that its log
# gave, under the key error.
proc samples::read_runs {folder bench names} {
    set runs [dict create]
    set paths [glob -nocomplain -directory [file join $folder spec $bench] -type d *_sample_*]
    foreach path [lsort -dictionary $paths] {
        set log [file join $path run.log]
        if {[catch {read_log $log $names} figures]} {
            set figures [dict create error $figures]
        }
        dict set runs [file tail $path] $figures
    }
    return $runs
}

# statistics
# Mean and sample standard deviation, as the 3sigma rows take them.
proc samples::statistics {values} {
    set count [llength $values]
    if {$count < 2} {
        error "statistics need at least two values, got $count"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($squares / ($count - 1))}]]
}

# range
proc samples::range {values} {
    if {[llength $values] == 0} {
        error "range of no values"
    }
    set sorted [lsort -real $values]
    return [list [lindex $sorted 0] [lindex $sorted end]]
}

# summary of a set of runs
# Returns the values of one figure over the runs whose folder name matches
# pattern, and the names of the runs that gave no value.
proc samples::collect {runs pattern name} {
    set values {}
    set failed {}
    dict for {run figures} $runs {
        if {![string match $pattern $run]} {
            continue
        }
        if {[dict exists $figures error]} {
            lappend failed $run
        } else {
            lappend values [dict get $figures $name]
        }
    }
    return [list $values $failed]
}
