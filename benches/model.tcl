#!/usr/bin/env tclsh
# ----------------------------------------------------------------------
# model.tcl    Model bench: block runs, fit, model against channel
# ----------------------------------------------------------------------

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model fit.tcl]

namespace eval model {
    variable root $::root
    variable cells {tia disc_stage1 disc_stage2 servo ladder pewtick pewtick_tb}

    # charges of the discriminator run, fC, 20 ns apart from 10 ns
    variable charges {2.5 6 15 40}
    variable slot_start 10.0e-9
    variable slot_pitch 20.0e-9
    variable short_start 90.0e-9

    # one pulse of 1 fC ahead of the slots, scaled by the firing search
    variable near_start 0.5e-9
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the model bench runs under signoff"
    }
    return $::env($name)
}

# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------

# start-up file: the kit's, on one thread
proc model::spice_init {folder} {
    set kit [file join [environment PDK_ROOT] ihp-sg13g2 libs.tech ngspice .spiceinit]
    file mkdir [file join $folder spice]
    set handle [open $kit r]
    set text [read $handle]
    close $handle
    set handle [open [file join $folder spice .spiceinit] w]
    puts $handle $text
    puts $handle "set num_threads=1"
    close $handle
}

# one deck: its title, the corner, the cells and the deck's body
# Fails on a non-zero exit or any error line in the log.
proc model::spice {folder deck {includes {}}} {
    variable root
    set name [file rootname [file tail $deck]]
    set handle [open [file join $root $deck] r]
    set lines [split [read $handle] "\n"]
    close $handle
    set handle [open [file join $folder $name.sp] w]
    puts $handle [lindex $lines 0]
    puts $handle ".include [environment SIGNOFF_HEADER]"
    puts $handle ".include [environment SIGNOFF_NETLIST]"
    foreach include $includes {
        puts $handle ".include $include"
    }
    puts $handle [join [lrange $lines 1 end] "\n"]
    close $handle

    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    set ::env(SPICE_USERINIT_DIR) [file join $folder spice]
    set ::env(PDK) ihp-sg13g2
    set status [catch {exec ngspice -b $name.sp >$log 2>@1} message]
    cd $here
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        error "$name: ngspice failed: $message"
    }
    foreach line [split $text "\n"] {
        if {[regexp {^\s*Error\M} $line] || [regexp {Reference value.*Error} $line]} {
            error "$name: $line"
        }
    }
    return $log
}

# ----------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------

# TIA waveform scaled to each charge, as the discriminator's input
# references is vref_bl over the same run. Stage 1's input pair kicks it
# by about 3 % of the TIA's drop, so inn carries that move too.
proc model::write_drops {path times values rest references vbase} {
    variable charges
    variable slot_start
    variable slot_pitch
    variable short_start
    variable near_start
    set points [list 0 0]
    set kicks [list 0 0]
    set slot 0
    foreach charge $charges {
        set offset [expr {$slot_start + $slot * $slot_pitch}]
        set scale [expr {$charge / 15.0}]
        lappend points {*}[pulse_points $times $values $rest $scale $offset]
        lappend kicks {*}[pulse_points $times $references $vbase $scale $offset]
        incr slot
    }
    foreach {time value} [list 0 0 50e-12 -0.1 400e-12 -0.1 450e-12 0] {
        lappend points [format %.6e [expr {$short_start + $time}]] $value
    }
    set near [list 0 0 {*}[pulse_points $times $values $rest [expr {1.0 / 15.0}] $near_start]]
    set near_kick [list 0 0 {*}[pulse_points $times $references $vbase [expr {1.0 / 15.0}] $near_start]]

    set handle [open $path w]
    puts $handle "* written by the model bench from the TIA run"
    puts $handle ".param vbase = $vbase"
    foreach {name node list} [list vdrop wave $points vnear near $near \
                                  vkick wave_ref $kicks vnear_kick near_ref $near_kick] {
        puts $handle "$name  $node  vss  dc 0 ac 0 pwl("
        foreach {time value} $list {
            puts $handle "+ $time $value"
        }
        puts $handle "+ )"
    }
    close $handle
}

# PWL points of a 15 fC waveform's move from rest, scaled and shifted
proc model::pulse_points {times values rest scale offset} {
    set points {}
    set kept_time -1.0
    foreach time $times value $values {
        set relative [expr {$time - 10.0e-9}]
        if {$relative < 0.0 || $relative > 18.0e-9} {
            continue
        }
        set drop [expr {$scale * ($value - $rest)}]
        # every 100 ps over the pulse and 1 ns on its tail, since ngspice
        # restarts with a short step at each point of a PWL
        set pitch [expr {$relative < 4.0e-9 ? 100.0e-12 : 1.0e-9}]
        if {$relative - $kept_time >= $pitch - 1.0e-15} {
            lappend points [format %.6e [expr {$offset + $relative}]] [format %.6e $drop]
            set kept_time $relative
        }
    }
    lappend points [format %.6e [expr {$offset + 18.05e-9}]] 0
    return $points
}

# out edges after each slot's start
# A slot whose pulse does not fire gives {} for both edges, since the
# lowest charges lie near the threshold when the gain is low.
proc model::disc_edges {times inputs outputs supply} {
    variable charges
    variable slot_start
    variable slot_pitch
    variable short_start
    set half [expr {$supply / 2.0}]
    set rises {}
    set falls {}
    set slot 0
    foreach charge $charges {
        set start [expr {$slot_start + $slot * $slot_pitch}]
        set rise [fit::crossing $times $outputs $half rise $start [expr {$start + $slot_pitch}]]
        if {$rise eq ""} {
            lappend rises {}
            lappend falls {}
            incr slot
            continue
        }
        set fall [fit::crossing $times $outputs $half fall $rise [expr {$start + $slot_pitch}]]
        if {$fall eq ""} {
            error "discriminator run: output stuck high after $charge fC"
        }
        lappend rises [expr {$rise - $start}]
        lappend falls [expr {$fall - $start}]
        incr slot
    }
    set rise [fit::crossing $times $outputs $half rise $short_start]
    set fall [expr {$rise eq "" ? "" : [fit::crossing $times $outputs $half fall $rise]}]
    if {$fall eq ""} {
        error "discriminator run: no whole output pulse from the short input"
    }
    return [list $rises $falls [expr {$fall - $rise}]]
}

# the block's firing charge, fC
# The deck prints -1 where the search's upper end did not fire.
proc model::block_firing {figures} {
    set charge [dict get $figures qfire_block_fc]
    if {$charge <= 0} {
        error "discriminator run: no firing charge up to four times the static threshold"
    }
    return $charge
}

# servo integrator gain, slew and output from its steps
# The small step (2 mV from 2 us) is read from 4 to 11.9 us, after the
# input filter, and the large one (0.3 V from 12 us) from 13 to 15 us.
proc model::servo_fit {times vc currents} {
    set small_times {}; set small_vc {}
    set large_times {}; set large_vc {}
    foreach time $times value $vc {
        if {$time >= 4.0e-6 && $time <= 11.9e-6} {
            lappend small_times $time; lappend small_vc $value
        } elseif {$time >= 13.0e-6 && $time <= 15.0e-6} {
            lappend large_times $time; lappend large_vc $value
        }
    }
    set k_int [expr {-[lindex [fit::line $small_times $small_vc] 0] / 0.002}]
    set slew [expr {abs([lindex [fit::line $large_times $large_vc] 0])}]
    set vc_change [expr {[fit::at $times $vc 11.9e-6] - [fit::at $times $vc 4.0e-6]}]
    set i_change [expr {[fit::at $times $currents 11.9e-6] - [fit::at $times $currents 4.0e-6]}]
    if {$vc_change == 0} {
        error "servo run: vc did not move on the small step"
    }
    set i_max [tcl::mathfunc::max {*}[lmap value $currents {expr {abs($value)}}]]
    return [dict create k_int $k_int slew $slew gm_out [expr {$i_change / $vc_change}] i_max $i_max]
}

# ----------------------------------------------------------------------
# Real-number model
# ----------------------------------------------------------------------

proc model::icarus {folder parameters arguments} {
    variable root
    variable cells
    set binary [file join $folder pewtick_model.vvp]
    if {![file exists $binary]} {
        set defines {}
        dict for {name value} $parameters {
            lappend defines -P pewtick_tb.$name=$value
        }
        set sources [lmap cell $cells {file join $root model $cell.sv}]
        exec iverilog -g2012 -o $binary {*}$defines {*}$sources 2>@1
    }
    set log [file join $folder model_[string map {+ "" = _} [lindex $arguments 0]].log]
    exec vvp -n $binary {*}$arguments >$log 2>@1
    return $log
}

# ----------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------
proc model::main {} {
    variable root
    variable charges
    set folder [file normalize [environment SIGNOFF_DIR]]
    set supply [environment SIGNOFF_VDD]
    spice_init $folder

    # TIA
    set log [spice $folder benches/model_tia.sp]
    # The pulses start from the channel's rest at vref_bl, and v_rest is
    # the output with the servo's balance current alone.
    set tia [fit::figures $log {tia_rest_v tia_channel_rest_v vref_bl_v z0_ohm a0 tia_floor_v}]
    lassign [fit::table [file join $folder tia_pulse.txt]] times values references
    dict with tia {}
    set Rf [expr {$z0_ohm * (1.0 + $a0) / $a0}]
    set tia_fit [fit::tia $times $values 10.0e-9 $tia_channel_rest_v $a0 $Rf $tia_floor_v 15.0]
    set lowest [tcl::mathfunc::min {*}[lmap time $times value $values {
        expr {$time > 10.0e-9 && $time < 40.0e-9 ? $value : $tia_channel_rest_v}}]]
    set gq [expr {1.0e3 * ($tia_channel_rest_v - $lowest) / 15.0}]
    set model_gq [expr {-1.0e3 * [tcl::mathfunc::min {*}[fit::tia_response $tia_fit 1.0 5.0e-9]]}]

    # discriminator and ladder
    write_drops [file join $folder tia_drop.inc] $times $values $tia_channel_rest_v $references $vref_bl_v
    set names {vth_in_v s1_swing_v s2_swing_v a1 a2_ac vtrip_v qfire_block_fc}
    for {set code 0} {$code < 16} {incr code} {
        lappend names vp_code_$code
    }
    set log [spice $folder benches/model_disc.sp]
    set disc [fit::figures $log $names]
    lassign [fit::table [file join $folder disc_pulses.txt]] times inputs outputs
    lassign [disc_edges $times $inputs $outputs $supply] all_rises all_falls t_min
    set fired {}
    set rises {}
    set falls {}
    foreach charge $charges rise $all_rises fall $all_falls {
        if {$rise ne ""} {
            lappend fired $charge
            lappend rises $rise
            lappend falls $fall
        }
    }
    if {[llength $fired] < 3} {
        error "discriminator run: only [llength $fired] of the pulses ($fired fC) fired"
    }
    # A2 is the static gain from balance to the threshold, so that
    # Vp / (A1 A2) is the threshold at the input.
    set threshold [dict get $disc vth_in_v]
    set A1 [dict get $disc a1]
    set A2 [expr {[dict get $disc vp_code_5] / ($A1 * $threshold)}]
    set swing1 [dict get $disc s1_swing_v]
    set swing2 [dict get $disc s2_swing_v]
    set limits [fit::stage_limits $A1 $A2 $swing1 $swing2]
    set q_block [block_firing $disc]
    set disc_fit [fit::disc $tia_fit $fired $rises $falls $threshold $limits $q_block]
    set v_over [expr {([dict get $disc_fit fire_level] - $threshold) * $A1 * $A2}]
    set codes {}
    set levels {}
    for {set code 0} {$code < 16} {incr code} {
        lappend codes $code
        lappend levels [dict get $disc vp_code_$code]
    }
    lassign [fit::line $codes $levels] Vp_step Vp_zero

    # servo
    set log [spice $folder benches/model_servo.sp]
    set servo [fit::figures $log {servo_offset_v}]
    lassign [fit::table [file join $folder servo_steps.txt]] times vc currents
    set servo_fit [servo_fit $times $vc $currents]

    # parameters
    set parameters [dict create \
        A0 $a0 tau [dict get $tia_fit tau] Rf $Rf Cin [dict get $tia_fit Cin] \
        v_rest $tia_rest_v v_floor $tia_floor_v vref_bl $vref_bl_v \
        A1 $A1 A2 $A2 tau_d [dict get $disc_fit tau_d] swing1 $swing1 swing2 $swing2 \
        vtrip [dict get $disc vtrip_v] v_over $v_over \
        t_rise [dict get $disc_fit t_rise] t_fall [dict get $disc_fit t_fall] \
        k_fall [dict get $disc_fit k_fall] t_min $t_min \
        k_int [dict get $servo_fit k_int] slew [dict get $servo_fit slew] \
        gm_out [dict get $servo_fit gm_out] v_offset [dict get $servo servo_offset_v] \
        i_max [dict get $servo_fit i_max] Vp_zero $Vp_zero Vp_step $Vp_step vdd $supply]
    set handle [open [file join $folder parameters.txt] w]
    dict for {name value} $parameters {
        puts $handle [format "%-10s %.6g" $name $value]
    }
    close $handle

    # model at 15 fC and its firing charge
    set pulse [fit::figures [icarus $folder $parameters {+charge=15}] {toa_ps tot_ns}]
    if {[dict get $pulse toa_ps] <= 0 || [dict get $pulse tot_ns] <= 0} {
        error "the model gave no whole output pulse at 15 fC"
    }
    set fire [fit::figures [icarus $folder $parameters {+fire}] {qfire_fc}]

    # transistor channel at 15 fC
    set log [spice $folder benches/model_channel.sp \
                 [list [file join $root cells pewtick.spice] [file join $root benches channel.inc]]]
    set channel [fit::figures $log {channel_toa_ps channel_tot_ns}]

    # figures
    set toa_model [dict get $pulse toa_ps]
    set toa_channel [dict get $channel channel_toa_ps]
    set figures [dict create \
        gq_mv_per_fc $gq model_gq_mv_per_fc $model_gq a0 $a0 tau_ns [expr {1e9 * [dict get $tia_fit tau]}] \
        cin_pf [expr {1e12 * [dict get $tia_fit Cin]}] rf_kohm [expr {1e-3 * $Rf}] \
        a1 $A1 a2 $A2 a2_ac [dict get $disc a2_ac] tau_d_ps [expr {1e12 * [dict get $disc_fit tau_d]}] \
        s1_swing_v $swing1 s2_swing_v $swing2 v_over_mv [expr {1e3 * $v_over}] \
        vtrip_v [dict get $disc vtrip_v] vp_mv [expr {1e3 * [dict get $disc vp_code_5]}] \
        vp_step_mv [expr {1e3 * $Vp_step}] vth_in_mv [expr {1e3 * $threshold}] \
        t_rise_ps [expr {1e12 * [dict get $disc_fit t_rise]}] t_fall_ps [expr {1e12 * [dict get $disc_fit t_fall]}] \
        k_fall_ps [expr {1e12 * [dict get $disc_fit k_fall]}] \
        t_min_ns [expr {1e9 * $t_min}] \
        servo_k_int_per_us [expr {1e-6 * [dict get $servo_fit k_int]}] \
        servo_slew_mv_per_us [expr {1e-3 * [dict get $servo_fit slew]}] \
        servo_gm_us [expr {1e6 * [dict get $servo_fit gm_out]}] \
        model_toa_ps $toa_model channel_toa_ps $toa_channel \
        model_tot_ns [dict get $pulse tot_ns] channel_tot_ns [dict get $channel channel_tot_ns] \
        qfire_fc [dict get $fire qfire_fc] qfire_block_fc $q_block \
        delay_error_ps [expr {abs($toa_model - $toa_channel)}]]
    dict set figures disc_pulses_fired [llength $fired]
    foreach charge $fired rise $rises {
        dict set figures disc_rise_ps_[string map {. p} $charge] [expr {1e12 * $rise}]
    }
    dict for {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists argv0] && [file tail $argv0] eq "model.tcl"} {
    if {[catch {model::main} message]} {
        puts stderr "model bench: $message"
        exit 1
    }
}
