#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# scan.tcl    Charge scan of the model with walk correction
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches model.tcl]

namespace eval scan {
    variable corners {tt ss_hot ff_cold}
    variable points 32
    # walk correction: TOA as a polynomial in TOT of this order
    variable order 3
}

# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

# "scan CHARGE TOA_PS TOT_NS" lines of the model's scan run
proc scan::read {path} {
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set rows {}
    foreach line [split $text "\n"] {
        if {![string match "scan *" $line]} {
            continue
        }
        if {[llength $line] != 4} {
            error "$path: garbled scan line '$line'"
        }
        lassign $line -> charge toa tot
        foreach value [list $charge $toa $tot] {
            if {![string is double -strict $value]} {
                error "$path: '$value' is not a number in '$line'"
            }
        }
        if {$toa < 0 || $tot < 0} {
            error "$path: no output at $charge fC"
        }
        lappend rows [list $charge $toa $tot]
    }
    if {[llength $rows] == 0} {
        error "$path: no scan lines"
    }
    return $rows
}

# parameters.txt of a model bench run, as a dict
proc scan::parameters {path} {
    set handle [open $path r]
    set lines [split [string trim [::read $handle]] "\n"]
    close $handle
    set parameters [dict create]
    foreach line $lines {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 1]]} {
            error "$path: garbled line '$line'"
        }
        dict set parameters {*}$line
    }
    return $parameters
}

# ----------------------------------------------------------------------
# Walk correction
# ----------------------------------------------------------------------

# least-squares polynomial, coefficients from the constant up
proc scan::polyfit {xs ys order} {
    set size [expr {$order + 1}]
    if {[llength $xs] < $size || [llength $xs] != [llength $ys]} {
        error "polynomial of order $order needs $size or more pairs"
    }
    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            set sum 0.0
            foreach x $xs {
                set sum [expr {$sum + $x ** ($row + $column)}]
            }
            lappend line $sum
        }
        set sum 0.0
        foreach x $xs y $ys {
            set sum [expr {$sum + $y * $x ** $row}]
        }
        lappend line $sum
        lappend matrix $line
    }

    # Gaussian elimination with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "polynomial fit: singular system"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            set line [lindex $matrix $row]
            set top [lindex $matrix $column]
            lset matrix $row [lmap a $line b $top {expr {$a - $factor * $b}}]
        }
    }
    set coefficients {}
    for {set row 0} {$row < $size} {incr row} {
        lappend coefficients [expr {[lindex $matrix $row $size] / [lindex $matrix $row $row]}]
    }
    return $coefficients
}

proc scan::polynomial {coefficients x} {
    set value 0.0
    foreach coefficient [lreverse $coefficients] {
        set value [expr {$value * $x + $coefficient}]
    }
    return $value
}

# TOA less its fit against TOT, in the unit of TOA
proc scan::residuals {rows order} {
    set toas [lmap row $rows {lindex $row 1}]
    set tots [lmap row $rows {lindex $row 2}]
    set coefficients [polyfit $tots $toas $order]
    return [lmap toa $toas tot $tots {expr {$toa - [polynomial $coefficients $tot]}}]
}

proc scan::rms {values} {
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------
proc scan::main {arguments} {
    variable corners
    variable points
    variable order
    set options [dict create -signoff signoff -cores 3 -out build/scan]
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "usage: scan.tcl ?-signoff CMD? ?-cores N? ?-out DIR?"
        }
        dict set options $key $value
    }
    cd $::root
    set out [file normalize [dict get $options -out]]
    file mkdir $out

    # block runs and fit at each corner, then the transistors at tt
    set runs [file join $out runs]
    set command [list {*}[dict get $options -signoff] sim signoff/pewtick.toml model \
                     --corner [join $corners ,] -j [dict get $options -cores] --out $runs]
    puts "== [join $command]"
    # signoff exits 1 when a row of the bench misses (model_firing at
    # ss_hot); each corner's parameters file, read below, is the check.
    catch {exec {*}$command >@stdout 2>@stderr}
    set check [file join $out check]
    set command [list {*}[dict get $options -signoff] sim benches/plots.toml waveforms \
                     --corner tt --out $check]
    puts "== [join $command]"
    exec {*}$command >@stdout 2>@stderr

    set summary {}
    foreach corner $corners {
        set folder [file join $runs spec model $corner]
        set parameters [parameters [file join $folder parameters.txt]]
        set rows [read [model::icarus $folder $parameters [list +scan=$points]]]
        set residuals [residuals $rows $order]
        set handle [open [file join $out $corner.dat] w]
        puts $handle "# model charge scan at $corner, written by make scan (model/scan.tcl)"
        puts $handle "# residual: TOA less a polynomial of order $order in TOT, fitted by least squares"
        puts $handle "# charge_fc toa_ps tot_ns residual_ps"
        foreach row $rows residual $residuals {
            puts $handle [format "%9.4f %10.3f %9.4f %8.3f" {*}$row $residual]
        }
        close $handle
        lappend summary [format "%-8s %3d points  TOA %7.1f to %7.1f ps  TOT %6.3f to %6.3f ns  residual rms %5.2f ps, worst %6.2f ps" \
            $corner [llength $rows] [lindex $rows end 1] [lindex $rows 0 1] [lindex $rows 0 2] [lindex $rows end 2] \
            [rms $residuals] [fit::worst $residuals]]

        if {$corner eq "tt"} {
            set log [lindex [glob [file join $check spec waveforms tt run.log]] 0]
            set names {}
            foreach label {2p5 15 100} {
                lappend names toa_ps_$label tot_ns_$label
            }
            set transistors [fit::figures $log $names]
            set handle [open [file join $out check_tt.dat] w]
            puts $handle "# model against the transistors (extracted core) at tt, written by make scan"
            puts $handle "# charge_fc toa_model_ps toa_transistor_ps tot_model_ns tot_transistor_ns"
            foreach label {2p5 15 100} charge {2.5 15 100} {
                set model [fit::figures [model::icarus $folder $parameters [list +charge=$charge]] {toa_ps tot_ns}]
                set line [format "%6.1f %9.1f %9.1f %8.3f %8.3f" $charge [dict get $model toa_ps] \
                              [dict get $transistors toa_ps_$label] [dict get $model tot_ns] \
                              [dict get $transistors tot_ns_$label]]
                puts $handle $line
                lappend summary "tt check  $line"
            }
            close $handle
        }
    }
    set handle [open [file join $out summary.txt] w]
    puts $handle [join $summary "\n"]
    close $handle
    puts [join $summary "\n"]
}

if {[info exists argv0] && [file tail $argv0] eq "scan.tcl"} {
    if {[catch {scan::main $argv} message]} {
        puts stderr "scan: $message"
        exit 1
    }
}
