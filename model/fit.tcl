# ----------------------------------------------------------------------
# fit.tcl    Parameter fit of the real-number model
# ----------------------------------------------------------------------

source [file join [file dirname [file dirname [file normalize [info script]]]] benches samples.tcl]

namespace eval fit {
    # model time step, as in the SystemVerilog model
    variable dt 1.0e-12
}

# ----------------------------------------------------------------------
# Reading ngspice output
# ----------------------------------------------------------------------

# figures printed as "name = number"
# ngspice also prints each meas result under its own name, so a name
# printed twice is refused rather than read as either value.
proc fit::figures {path names} {
    set figures [samples::read_log $path $names]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    foreach name $names {
        if {[regexp -all -line "^\\s*$name\\s*=" $text] > 1} {
            error "$path: $name printed twice"
        }
    }
    return $figures
}

# columns of a wrdata file with one scale and a header line
proc fit::table {path} {
    set handle [open $path r]
    set lines [split [string trim [read $handle]] "\n"]
    close $handle
    set header [lindex $lines 0]
    set width [llength $header]
    if {$width < 2 || [string is double -strict [lindex $header 0]]} {
        error "$path: no header line"
    }
    set columns [lrepeat $width {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != $width} {
            error "$path:$number: [llength $line] columns, expected $width"
        }
        set index 0
        foreach value $line {
            if {![string is double -strict $value]} {
                error "$path:$number: '$value' is not a number"
            }
            lset columns $index end+1 $value
            incr index
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        error "$path: no data"
    }
    return $columns
}

# first crossing of a level at or after a time
# edge is rise or fall; returns {} when there is none before the end.
proc fit::crossing {times values level edge from {to ""}} {
    set count [llength $times]
    for {set index 1} {$index < $count} {incr index} {
        set time [lindex $times $index]
        if {$time < $from} {
            continue
        }
        if {$to ne "" && $time > $to} {
            break
        }
        set before [lindex $values $index-1]
        set after [lindex $values $index]
        if {$edge eq "rise"} {
            set hit [expr {$before < $level && $after >= $level}]
        } elseif {$edge eq "fall"} {
            set hit [expr {$before > $level && $after <= $level}]
        } else {
            error "edge must be rise or fall, not $edge"
        }
        if {$hit} {
            set earlier [lindex $times $index-1]
            return [expr {$earlier + ($level - $before) / ($after - $before) * ($time - $earlier)}]
        }
    }
    return {}
}

# value at a time, by linear interpolation
proc fit::at {times values time} {
    set count [llength $times]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time outside the waveform"
    }
    for {set index 1} {$index < $count} {incr index} {
        if {[lindex $times $index] >= $time} {
            set t0 [lindex $times $index-1]
            set t1 [lindex $times $index]
            set v0 [lindex $values $index-1]
            set v1 [lindex $values $index]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
}

# ----------------------------------------------------------------------
# Small numerical helpers
# ----------------------------------------------------------------------

# least-squares line, returns {slope intercept}
proc fit::line {xs ys} {
    set count [llength $xs]
    if {$count < 2 || $count != [llength $ys]} {
        error "line fit needs two or more pairs"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "line fit needs two distinct x"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $count}]]
}

# value of largest magnitude, with its sign
proc fit::worst {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set result [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($result)} {
            set result $value
        }
    }
    return $result
}

proc fit::mean {values} {
    if {[llength $values] == 0} {
        error "no values"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# minimum of a function of one variable on [low, high] by golden section
proc fit::golden {function low high {steps 40}} {
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $low
    set b $high
    set c [expr {$b - $ratio * ($b - $a)}]
    set d [expr {$a + $ratio * ($b - $a)}]
    set fc [{*}$function $c]
    set fd [{*}$function $d]
    for {set step 0} {$step < $steps} {incr step} {
        if {$fc < $fd} {
            set b $d; set d $c; set fd $fc
            set c [expr {$b - $ratio * ($b - $a)}]
            set fc [{*}$function $c]
        } else {
            set a $c; set c $d; set fc $fd
            set d [expr {$a + $ratio * ($b - $a)}]
            set fd [{*}$function $d]
        }
    }
    return [expr {($a + $b) / 2.0}]
}

# minimum of a function of a point by Nelder and Mead's simplex
proc fit::simplex {function start scale {steps 200}} {
    set size [llength $start]
    set points [list $start]
    for {set axis 0} {$axis < $size} {incr axis} {
        set point $start
        lset point $axis [expr {[lindex $point $axis] + [lindex $scale $axis]}]
        lappend points $point
    }
    set costs [lmap point $points {{*}$function $point}]
    for {set step 0} {$step < $steps} {incr step} {
        set order [lsort -real -indices $costs]
        set points [lmap index $order {lindex $points $index}]
        set costs [lmap index $order {lindex $costs $index}]
        set centre [lrepeat $size 0.0]
        foreach point [lrange $points 0 end-1] {
            set centre [lmap c $centre p $point {expr {$c + $p / $size}}]
        }
        set last [lindex $points end]
        set reflected [lmap c $centre w $last {expr {2.0 * $c - $w}}]
        set reflected_cost [{*}$function $reflected]
        if {$reflected_cost < [lindex $costs 0]} {
            set expanded [lmap c $centre w $last {expr {3.0 * $c - 2.0 * $w}}]
            set expanded_cost [{*}$function $expanded]
            if {$expanded_cost < $reflected_cost} {
                lset points end $expanded; lset costs end $expanded_cost
            } else {
                lset points end $reflected; lset costs end $reflected_cost
            }
        } elseif {$reflected_cost < [lindex $costs end-1]} {
            lset points end $reflected; lset costs end $reflected_cost
        } else {
            set contracted [lmap c $centre w $last {expr {0.5 * ($c + $w)}}]
            set contracted_cost [{*}$function $contracted]
            if {$contracted_cost < [lindex $costs end]} {
                lset points end $contracted; lset costs end $contracted_cost
            } else {
                set best [lindex $points 0]
                for {set index 1} {$index <= $size} {incr index} {
                    set point [lmap b $best p [lindex $points $index] {expr {0.5 * ($b + $p)}}]
                    lset points $index $point
                    lset costs $index [{*}$function $point]
                }
            }
        }
    }
    set order [lsort -real -indices $costs]
    return [lindex $points [lindex $order 0]]
}

# ----------------------------------------------------------------------
# Model equations, stepped as the SystemVerilog model steps them
# ----------------------------------------------------------------------

# bench pulse: triangle of 1 ns, charge in fC, current in A
proc fit::sensor {charge time} {
    set peak [expr {2.0 * $charge * 1.0e-15 / 1.0e-9}]
    if {$time < 0.0 || $time > 1.0e-9} {
        return 0.0
    } elseif {$time < 0.5e-9} {
        return [expr {$peak * $time / 0.5e-9}]
    }
    return [expr {$peak * (1.0e-9 - $time) / 0.5e-9}]
}

# TIA output from rest, one sample a step from the start of the pulse
# Parameters: A0 tau Rf Cin, and headroom (rest level less the floor).
proc fit::tia_response {parameters charge duration} {
    variable dt
    dict with parameters {}
    set in 0.0
    set out 0.0
    set samples {}
    set steps [expr {int(round($duration / $dt))}]
    for {set step 0} {$step < $steps} {incr step} {
        set current [sensor $charge [expr {$step * $dt}]]
        set next_in [expr {$in + $dt / $Cin * ($current - ($in - $out) / $Rf)}]
        set out [expr {max($out + $dt / $tau * (-$A0 * $in - $out), -$headroom)}]
        set in $next_in
        lappend samples $out
    }
    return $samples
}

# both discriminator stages on a drop at the input
# Returns the times at which the drop through the two stage poles first
# rises past the threshold and then falls back below it ({} for none),
# and the peak of the filtered drop up to the return. limits holds the
# largest drive of each stage referred to the input, {} for none.
proc fit::disc_crossings {drops tau_d threshold {limits {}}} {
    variable dt
    if {$limits eq ""} {
        set limit1 Inf
        set limit2 Inf
    } else {
        lassign $limits limit1 limit2
    }
    set first 0.0
    set second 0.0
    set rise {}
    set peak 0.0
    set step 0
    foreach drop $drops {
        set drive [expr {max(-$limit1, min($limit1, $drop))}]
        set next_first [expr {$first + $dt / $tau_d * ($drive - $first)}]
        set drive [expr {max(-$limit2, min($limit2, $first))}]
        set second [expr {$second + $dt / $tau_d * ($drive - $second)}]
        set first $next_first
        if {$rise eq "" && $second > $threshold} {
            set rise [expr {$step * $dt}]
        } elseif {$rise ne "" && $second <= $threshold} {
            return [list $rise [expr {$step * $dt}] $peak]
        }
        set peak [expr {max($peak, $second)}]
        incr step
    }
    return [list $rise {} $peak]
}

# largest drive of each stage referred to the input
# swing1 is stage 1's largest output, swing2 the largest move of s2 from
# the common mode; both must be positive.
proc fit::stage_limits {A1 A2 swing1 swing2} {
    foreach name {A1 A2 swing1 swing2} {
        set value [set $name]
        if {![string is double -strict $value] || $value <= 0} {
            error "stage limits: $name must be a positive number, not '$value'"
        }
    }
    return [list [expr {$swing1 / $A1}] [expr {$swing2 / ($A1 * $A2)}]]
}

# ----------------------------------------------------------------------
# Fits
# ----------------------------------------------------------------------

# TIA pole and input capacitance from the response to the bench pulse
# A0 and Rf are measured; tau and Cin are fitted to the leading edge, from
# the start of the pulse to the peak, where the threshold is crossed.
proc fit::tia {times values start rest A0 Rf floor charge} {
    set peak_time {}
    set lowest $rest
    foreach time $times value $values {
        if {$time >= $start && $time <= $start + 10.0e-9 && $value < $lowest} {
            set lowest $value
            set peak_time $time
        }
    }
    if {$peak_time eq ""} {
        error "TIA fit: no pulse within 10 ns of $start s"
    }
    set window {}
    foreach time $times value $values {
        if {$time >= $start && $time <= $peak_time} {
            lappend window [expr {$time - $start}] [expr {$value - $rest}]
        }
    }
    if {[llength $window] < 20} {
        error "TIA fit: fewer than ten samples before the peak"
    }
    set duration [expr {$peak_time - $start + 2.0e-12}]
    set base [dict create A0 $A0 Rf $Rf headroom [expr {$rest - $floor}]]
    set cost [list apply {{base window charge duration point} {
        lassign $point log_tau log_cin
        set parameters [dict merge $base [dict create tau [expr {exp($log_tau)}] Cin [expr {exp($log_cin)}]]]
        set model [fit::tia_response $parameters $charge $duration]
        set sum 0.0
        foreach {time value} $window {
            set index [expr {min(int(round($time / $fit::dt)), [llength $model] - 1)}]
            set sum [expr {$sum + ([lindex $model $index] - $value) ** 2}]
        }
        return $sum
    }} $base $window $charge $duration]
    lassign [simplex $cost [list [expr {log(1.0e-9)}] [expr {log(4.0e-12)}]] {0.5 0.2} 60] log_tau log_cin
    return [dict merge $base [dict create tau [expr {exp($log_tau)}] Cin [expr {exp($log_cin)}]]]
}

# discriminator pole and output delays from the block's delays
# rises and falls are the block's out edges from the start of each pulse,
# for the TIA waveform scaled to each charge; drops of the model TIA to
# the same charges go through the model's stage poles and limits. With
# q_fire, the block's firing charge in fC, the output fires where the
# model's stages carry q_fire to their peak, and fire_level, that level
# at the input, replaces the threshold.
proc fit::disc {tia_parameters charges rises falls threshold {limits {}} {q_fire {}}} {
    if {$q_fire ne "" && (![string is double -strict $q_fire] || $q_fire <= 0)} {
        error "discriminator fit: the firing charge must be a positive number, not '$q_fire'"
    }
    set unit [lmap value [tia_response $tia_parameters 1.0 25.0e-9] {expr {-$value}}]
    set responses {}
    foreach charge $charges {
        lappend responses [lmap value $unit {expr {$charge * $value}}]
    }
    set cost [list apply {{unit responses rises threshold limits q_fire log_tau} {
        set tau_d [expr {exp($log_tau)}]
        set level [fit::fire_level $unit $tau_d $threshold $limits $q_fire]
        set residuals {}
        foreach drops $responses measured $rises {
            set rise [lindex [fit::disc_crossings $drops $tau_d $level $limits] 0]
            if {$rise eq ""} {
                return 1.0
            }
            lappend residuals [expr {$measured - $rise}]
        }
        set mean [fit::mean $residuals]
        return [tcl::mathop::+ {*}[lmap r $residuals {expr {($r - $mean) ** 2}}]]
    }} $unit $responses $rises $threshold $limits $q_fire]
    set tau_d [expr {exp([golden $cost [expr {log(20.0e-12)}] [expr {log(3.0e-9)}] 30])}]
    set level [fire_level $unit $tau_d $threshold $limits $q_fire]
    if {$limits ne "" && $level >= [lindex $limits 1]} {
        error "discriminator fit: the firing level lies beyond stage 2's swing"
    }

    # The release delay grows with the depth of the overdrive, as the
    # stages take longer to leave saturation, so it is fitted as a line in
    # the logarithm of the drop's peak over the firing level. The drop is
    # taken ahead of the stages, whose limits would flatten the depth.
    set rise_residuals {}
    set fall_residuals {}
    set depths {}
    foreach drops $responses rise $rises fall $falls {
        lassign [disc_crossings $drops $tau_d $level $limits] model_rise model_fall
        if {$model_rise eq "" || $model_fall eq ""} {
            error "discriminator fit: the model does not fire and return at every charge"
        }
        lappend rise_residuals [expr {$rise - $model_rise}]
        lappend fall_residuals [expr {$fall - $model_fall}]
        lappend depths [expr {log([tcl::mathfunc::max {*}$drops] / $level)}]
    }
    lassign [line $depths $fall_residuals] k_fall t_fall
    return [dict create tau_d $tau_d t_rise [mean $rise_residuals] t_fall $t_fall k_fall $k_fall \
                fire_level $level rise_residuals $rise_residuals fall_residuals $fall_residuals]
}

# input level at which the output fires
# The threshold itself, or with q_fire the peak of the unit drop through
# the stages times q_fire, since the stages are linear below their limits.
proc fit::fire_level {unit tau_d threshold limits q_fire} {
    if {$q_fire eq ""} {
        return $threshold
    }
    set peak [lindex [disc_crossings $unit $tau_d Inf $limits] 2]
    return [expr {$q_fire * $peak}]
}
