#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# mismatch_split.tcl    Threshold mismatch split by block
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] samples.tcl]

namespace eval mismatch_split {
    variable mos       {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos sg13_hv_pmos}
    variable passive   {rppd rhigh rsil cap_cmim cap_rfcmim}
    variable variants  {tia disc_stage1 disc_stage2 servo ladder bias mos passive}
    variable figures   {qth_fc servo_ua s2_mv_per_fc}
}

# ----------------------------------------------------------------------
# Cell copies
# ----------------------------------------------------------------------

# logical lines
# Returns the text's lines in groups, each a line and the '+' lines that
# continue it.
proc mismatch_split::logical_lines {text} {
    set groups {}
    set group {}
    foreach line [split $text "\n"] {
        if {[string match "+*" [string trimleft $line]] && [llength $group] > 0} {
            lappend group $line
            continue
        }
        if {[llength $group] > 0} {
            lappend groups $group
        }
        set group [list $line]
    }
    if {[llength $group] > 0} {
        lappend groups $group
    }
    return $groups
}

# model of an instance
# The model of a subcircuit instance is its last word without '='.
proc mismatch_split::model {group} {
    set words {}
    foreach line $group {
        regsub {;.*$} $line {} line
        set line [string trimleft $line]
        if {[string index $line 0] eq "+"} {
            set line [string range $line 1 end]
        }
        lappend words {*}[regexp -all -inline {\S+} $line]
    }
    if {![string match -nocase x* [lindex $words 0]]} {
        return ""
    }
    set model ""
    foreach word [lrange $words 1 end] {
        if {[string first = $word] < 0} {
            set model $word
        }
    }
    return [string tolower $model]
}

# mismatch off
# Returns the text with mm_ok=0 on every instance of the models listed,
# and the number of instances changed.
proc mismatch_split::quiet {text models} {
    set result {}
    set changed 0
    foreach group [logical_lines $text] {
        if {[model $group] in $models} {
            incr changed
            if {[regexp -nocase {mm_ok\s*=\s*\S+} [join $group "\n"]]} {
                set fixed {}
                foreach line $group {
                    regsub -nocase {mm_ok\s*=\s*[^\s;]+} $line {mm_ok=0} line
                    lappend fixed $line
                }
                set group $fixed
            } else {
                set last [lindex $group end]
                if {[regexp {^([^;]*?)(\s*;.*)$} $last -> body comment]} {
                    set last "$body mm_ok=0$comment"
                } else {
                    set last "[string trimright $last] mm_ok=0"
                }
                lset group end $last
            }
        }
        lappend result {*}$group
    }
    return [list [join $result "\n"] $changed]
}

# models quieted in one cell of one variant
proc mismatch_split::quieted {variant cell} {
    variable mos
    variable passive
    switch -- $variant {
        mos     { return $passive }
        passive { return $mos }
        default {
            if {$cell eq $variant} {
                return {}
            }
            return [concat $mos $passive]
        }
    }
}

# cells of the channel
# Read from the [library] cells list of the sign-off configuration.
proc mismatch_split::cells {configuration} {
    set handle [open $configuration r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^\s*cells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "no cells list in $configuration"
    }
    set cells [regexp -all -inline {[A-Za-z0-9_]+} $list]
    if {[llength $cells] == 0} {
        error "empty cells list in $configuration"
    }
    return $cells
}

# one variant
# Writes the copies and a configuration that runs the threshold bench on
# them, and returns the configuration's path.
proc mismatch_split::write_variant {variant cells folder} {
    file mkdir [file join $folder cells]
    foreach cell $cells {
        set handle [open [file join cells $cell.spice] r]
        set text [read $handle]
        close $handle
        lassign [quiet $text [quieted $variant $cell]] copy changed
        set handle [open [file join $folder cells $cell.spice] w]
        puts -nonewline $handle $copy
        close $handle
    }
    set configuration [file join $folder split.toml]
    set handle [open $configuration w]
    puts $handle "# Written by benches/mismatch_split.tcl for the $variant variant."
    puts $handle ""
    puts $handle "include = \"signoff/pewtick.limits.toml\""
    puts $handle ""
    puts $handle "\[library\]"
    puts $handle "cells     = \[[join [lmap cell $cells {format {"%s"} $cell}] {, }]\]"
    puts $handle "schematic = \"$folder/cells/{cell}.spice\""
    puts $handle ""
    puts $handle "\[\[bench\]\]"
    puts $handle "name    = \"threshold\""
    puts $handle "deck    = \"benches/threshold.sp\""
    puts $handle "minutes = 20"
    close $handle
    return $configuration
}

# ----------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------

# temperatures
# Returns the temperatures of a comma list as signoff spells them in its
# run folders, so -40 becomes -40.0.
proc mismatch_split::temperatures {text} {
    set temps {}
    foreach word [split $text ,] {
        set word [string trim $word]
        if {![string is double -strict $word]} {
            error "temperature '$word' is not a number in '$text'"
        }
        set temp [expr {double($word)}]
        if {$temp in $temps} {
            error "temperature $temp twice in '$text'"
        }
        lappend temps $temp
    }
    if {[llength $temps] == 0} {
        error "no temperature in '$text'"
    }
    return $temps
}

# runs at one temperature
proc mismatch_split::at {runs temp} {
    return [dict filter $runs key "*_temp_${temp}_sample_*"]
}

# one row
# Returns the row's text, the runs that gave no value, and the problems
# that the values show.
proc mismatch_split::row {label runs} {
    lassign [samples::collect $runs * qth_fc] charges failed
    lassign [samples::collect $runs * servo_ua] currents
    lassign [samples::collect $runs * s2_mv_per_fc] responses
    if {[llength $charges] < 2} {
        return [list [format "%-12s %4d  no statistics" $label [llength $charges]] $failed {}]
    }
    lassign [samples::statistics $charges] mean sigma
    lassign [samples::range $currents] low high
    lassign [samples::statistics $responses] response response_sigma
    set text [format "%-12s %4d  %7.4f  %7.4f  %7.4f  %7.3f to %7.3f" \
                  $label [llength $charges] $mean $sigma [expr {3 * $sigma}] $low $high]

    # A response at or below zero means that s2 did not move, and a
    # relative spread of it would mean nothing.
    if {$response <= 0} {
        append text [format "  %8.3f  %7.3f  %6s" $response $response_sigma -]
        return [list $text $failed [list "$label: s2's mean response is $response mV/fC"]]
    }
    append text [format "  %8.3f  %7.3f  %6.2f" $response $response_sigma [expr {100 * $response_sigma / $response}]]
    return [list $text $failed {}]
}

# one table a temperature
# all maps each variant to its runs. Returns the tables' lines and the
# problems found, among them every temperature with fewer runs than
# samples and every run at a temperature not asked for.
proc mismatch_split::tables {all temps samples} {
    set lines {}
    set problems {}
    set title "Firing charge at code 5 (fC), servo current at rest (uA) and s2's response (mV/fC)"
    foreach temp $temps {
        lappend lines "" [format "%s, tt, %g C" $title $temp]
        lappend lines [format "%-12s %4s  %7s  %7s  %7s  %-18s  %8s  %7s  %6s" \
                           variant runs mean sigma 3sigma "servo_ua range" s2_mv_fc sigma sigma%]
        dict for {variant runs} $all {
            set here [at $runs $temp]
            lassign [row $variant $here] text failed notes
            lappend lines $text
            foreach run $failed {
                lappend problems "$variant $run: [dict get $here $run error]"
            }
            lappend problems {*}$notes
            if {[dict size $here] != $samples} {
                lappend problems "$variant at $temp C: [dict size $here] runs found against $samples samples"
            }
        }
    }

    # runs at no temperature asked for
    dict for {variant runs} $all {
        set asked 0
        foreach temp $temps {
            incr asked [dict size [at $runs $temp]]
        }
        if {$asked != [dict size $runs]} {
            lappend problems "$variant: [expr {[dict size $runs] - $asked}] runs at a temperature not asked for"
        }
    }
    return [list $lines $problems]
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
if {[info exists argv0] && [file tail $argv0] eq "mismatch_split.tcl"} {
    set usage "usage: mismatch_split.tcl ?-samples N? ?-cores N? ?-temps T,T? ?-variants A,B? ?-signoff CMD? ?-out DIR?"
    set options [dict create -samples 20 -cores 8 -temps -40,125 -variants [join $mismatch_split::variants ,] \
                     -signoff signoff -out build/mismatch_split]
    foreach {key value} $argv {
        if {![dict exists $options $key]} {
            puts stderr $usage
            exit 2
        }
        dict set options $key $value
    }
    set samples [dict get $options -samples]
    if {![string is integer -strict $samples] || $samples < 2} {
        puts stderr "mismatch_split: -samples must be 2 or more, for a sigma"
        exit 2
    }
    if {[catch {mismatch_split::temperatures [dict get $options -temps]} temps]} {
        puts stderr "mismatch_split: $temps"
        exit 2
    }
    set variants [split [dict get $options -variants] ,]
    foreach variant $variants {
        if {$variant ni $mismatch_split::variants} {
            puts stderr "mismatch_split: unknown variant $variant"
            exit 2
        }
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    cd $root
    set out [dict get $options -out]

    # one signoff call a variant, at every temperature
    set cells [mismatch_split::cells signoff/pewtick.toml]
    set all [dict create]
    foreach variant $variants {
        set folder [file join $out $variant]
        file delete -force $folder
        set configuration [mismatch_split::write_variant $variant $cells $folder]
        set command [list {*}[dict get $options -signoff] sim $configuration threshold --corner tt \
                         --samples $samples --at temp=[join $temps ,] \
                         -j [dict get $options -cores] --out [file join $folder run]]
        puts "== $variant: [join $command]"
        # signoff exits 1 when the threshold row misses, which it may
        # here; the runs counted by the tables are the check.
        catch {exec {*}$command >@stdout 2>@stderr}
        dict set all $variant [samples::read_runs [file join $folder run] threshold $mismatch_split::figures]
    }

    lassign [mismatch_split::tables $all $temps $samples] lines problems
    puts [join $lines "\n"]
    if {[llength $problems] > 0} {
        puts "\nmissing:"
        foreach line $problems {
            puts "  $line"
        }
        exit 1
    }
}
