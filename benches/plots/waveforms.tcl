#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# waveforms.tcl    Pulse windows and figures of the waveforms bench
# ----------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] plots.tcl]

namespace eval waveforms {
    variable labels  {2p5 15 100}
    variable columns {time v(xchan.tia_out) v(xchan.s2) v(xchan.xcore.vtrip) v(out) v(vdd)}
    variable before  2e-9
    variable after   18e-9
}

# wrdata table
# Returns the rows of a table written with wr_singlescale and
# wr_vecnames, after checking its header against the columns expected.
proc waveforms::read_table {path columns} {
    if {![file readable $path]} {
        error "waveform table $path is missing"
    }
    set handle [open $path r]
    set header [gets $handle]
    if {[regexp -all -inline {\S+} $header] ne $columns} {
        close $handle
        error "header of $path is '[string trim $header]', not '$columns'"
    }
    set rows {}
    set count [llength $columns]
    set number 1
    set last -Inf
    while {[gets $handle line] >= 0} {
        incr number
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] == 0} {
            continue
        }
        if {[llength $row] != $count} {
            close $handle
            error "line $number of $path has [llength $row] values, not $count"
        }
        foreach value $row {
            if {![string is double -strict $value]} {
                close $handle
                error "line $number of $path holds '$value', not a number"
            }
        }
        if {[lindex $row 0] <= $last} {
            close $handle
            error "time does not rise at line $number of $path"
        }
        set last [lindex $row 0]
        lappend rows $row
    }
    close $handle
    if {[llength $rows] < 2} {
        error "$path holds [llength $rows] rows"
    }
    return $rows
}

# crossings of out
# Returns the first rising and the following falling crossing of half
# the supply after start, each interpolated between samples, or an
# error where either is missing.
proc waveforms::edges {rows start} {
    set rise ""
    set previous ""
    foreach row $rows {
        lassign $row time tia s2 vtrip out vdd
        if {$time < $start} {
            continue
        }
        set level [expr {$vdd / 2.0}]
        if {$previous ne ""} {
            lassign $previous time_before out_before
            set crossing [expr {$time_before + ($level - $out_before) * ($time - $time_before) / ($out - $out_before)}]
            if {$rise eq "" && $out_before < $level && $out >= $level} {
                set rise $crossing
            } elseif {$rise ne "" && $out_before >= $level && $out < $level} {
                return [list $rise $crossing]
            }
        }
        set previous [list $time $out]
    }
    error "out has no [expr {$rise eq {} ? {rising} : {falling}}] crossing after [format %.6g $start] s"
}

# one pulse's window
# Returns the rows from before to after the start, with time in ns from
# the start and voltages in mV.
proc waveforms::window {rows start} {
    variable before
    variable after
    set result {}
    foreach row $rows {
        lassign $row time tia s2 vtrip out
        if {$time < $start - $before || $time > $start + $after} {
            continue
        }
        lappend result [list [expr {($time - $start) * 1e9}] [expr {$tia * 1e3}] \
                            [expr {$s2 * 1e3}] [expr {$vtrip * 1e3}] [expr {$out * 1e3}]]
    }
    if {[llength $result] < 2 || [lindex $result end 0] < $after * 1e9 * 0.99} {
        error "the table does not cover [format %.6g $start] s to [format %.6g [expr {$start + $after}]] s"
    }
    return $result
}

# figures of a run
# Reads start, arrival and width of each pulse from the log and checks
# them against out's crossings in the table, to 2 ps and 2 ps.
proc waveforms::collect {folder} {
    variable labels
    variable columns
    set names {}
    foreach label $labels {
        lappend names start_ns_$label toa_ps_$label tot_ns_$label
    }
    set figures [samples::read_log [file join $folder run.log] $names]
    set rows [read_table [file join $folder waveforms.dat] $columns]

    set pulses {}
    foreach label $labels {
        set start [expr {[dict get $figures start_ns_$label] * 1e-9}]
        set toa [dict get $figures toa_ps_$label]
        set tot [dict get $figures tot_ns_$label]
        lassign [edges $rows $start] rise fall
        set toa_table [expr {($rise - $start) * 1e12}]
        set tot_table [expr {($fall - $rise) * 1e9}]
        if {abs($toa_table - $toa) > 2.0} {
            error [format "toa_ps_%s is %.2f in the log and %.2f from the table" $label $toa $toa_table]
        }
        if {abs($tot_table - $tot) > 0.002} {
            error [format "tot_ns_%s is %.4f in the log and %.4f from the table" $label $tot $tot_table]
        }
        dict set pulses $label [dict create charge [plots::charge $label] toa $toa tot $tot \
                                    rows [window $rows $start]]
    }
    return $pulses
}

# data file for gnuplot
# One block a pulse, in the order of labels, so gnuplot's index picks it.
proc waveforms::format_data {pulses source} {
    set blocks {}
    dict for {label pulse} $pulses {
        set block "# [dict get $pulse charge] fC\n# time_ns  tia_out_mv  s2_mv  vtrip_mv  out_mv\n"
        foreach row [dict get $pulse rows] {
            append block [format "%.4f %.3f %.3f %.3f %.3f\n" {*}$row]
        }
        lappend blocks $block
    }
    return "# Generated by make plots from $source, not to be edited\n[join $blocks "\n\n"]"
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
if {[info exists argv0] && [file tail $argv0] eq "waveforms.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: waveforms.tcl RUN_FOLDER DATA LABELS"
        exit 2
    }
    lassign $argv folder data labels
    if {[catch {
        set pulses [waveforms::collect $folder]
        set corner [plots::corner $folder]
        set view [plots::view [plots::extracted $folder]]
    } message]} {
        puts stderr "waveforms.tcl: $message"
        exit 1
    }
    plots::write_file $data [waveforms::format_data $pulses "the waveforms bench, $corner, $view"]
    set settings [dict create footnote "Generated by make plots from benches/waveforms.sp at $corner, $view, code 5"]
    dict for {label pulse} $pulses {
        dict set settings title_$label [format "%s fC, TOA %.0f ps, TOT %.2f ns" \
                                            [dict get $pulse charge] [dict get $pulse toa] [dict get $pulse tot]]
    }
    plots::write_labels $labels waveforms.tcl $settings
    dict for {label pulse} $pulses {
        puts [format "%-4s fC  toa %8.1f ps  tot %6.3f ns" $label [dict get $pulse toa] [dict get $pulse tot]]
    }
}
