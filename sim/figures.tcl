#!/usr/bin/env tclsh
# Bench figures from the tables a deck wrote

source [file join [file dirname [info script]] measure.tcl]

# event times of the decks
set event_time 400e-9
set baseline_window 100e-9

# a shaper pulse and its baseline just before the event: {times values baseline}
proc pulse_table {dir name} {
    global event_time baseline_window
    set table [measure::read_table [file join $dir $name]]
    set times [measure::column $table time]
    set values [measure::column $table sh]
    set baseline [measure::mean_between $times $values [expr {$event_time - $baseline_window}] $event_time]
    return [list $times $values $baseline]
}

proc peaking_ns {dir name} {
    global event_time
    lassign [pulse_table $dir $name] times values baseline
    return [expr {[measure::peaking_time $times $values $event_time $baseline] * 1e9}]
}

proc pulse_height {dir name} {
    global event_time
    lassign [pulse_table $dir $name] times values baseline
    return [lindex [measure::pulse_peak $times $values $event_time $baseline] 1]
}

# figures printed by the deck itself, name = value
proc logged {dir name} {
    set handle [open [file join $dir run.log]]
    set log [read $handle]
    close $handle
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $log -> value]} {
        error "run.log has no $name"
    }
    if {![measure::is_number $value]} {
        error "$name in run.log is '$value'"
    }
    return $value
}

proc loop_margin {dir name} {
    set voltages [measure::read_complex_table [file join $dir v_$name.txt]]
    set currents [measure::read_complex_table [file join $dir i_$name.txt]]
    lassign [dict keys $voltages] scale x_side y_side
    set probe [lindex [dict keys $currents] 1]
    set freqs [dict get $voltages $scale]
    if {$freqs ne [dict get $currents $scale]} {
        error "the two injections of $name were not run at the same frequencies"
    }
    set gains {}
    foreach vx [dict get $voltages $x_side] vy [dict get $voltages $y_side] current [dict get $currents $probe] {
        lappend gains [measure::double_injection $vx $vy $current]
    }
    return [measure::phase_margin $freqs $gains]
}

proc bench_peaking {dir} {
    set settings {25 50 75 100 125 150 175}
    set line_settings {}
    set line_times {}
    foreach setting $settings code {1 2 3 4 5 6 7} {
        set tp [peaking_ns $dir sh_code$code.txt]
        measure::figure tp_${setting}_ns $tp
        if {$setting >= 50} {
            lappend line_settings $setting
            lappend line_times $tp
        }
    }
    measure::figure line_dev_pct [measure::line_deviation_pct $line_settings $line_times]
}

# peaking times of a small and a large event and the shift between them
proc peaking_shift {dir small large shift_figure} {
    set small_tp [peaking_ns $dir sh_pe$small.txt]
    set large_tp [peaking_ns $dir sh_pe$large.txt]
    measure::figure tp_${small}pe_ns $small_tp
    measure::figure tp_${large}pe_ns $large_tp
    measure::figure $shift_figure [expr {abs($large_tp - $small_tp) / $small_tp * 100}]
}

proc bench_walk {dir} {
    peaking_shift $dir 1 50 tp_shift_pct
}

# held values above the pedestal at each charge, from the deck's held_pe lines
proc held_heights {dir charges} {
    set pedestal [logged $dir held_pe0]
    if {$pedestal < 0} {
        error "the pedestal was not measured"
    }
    set heights {}
    foreach charge $charges {
        set held [logged $dir held_pe$charge]
        if {$held < 0} {
            error "the held value at $charge pe was not measured"
        }
        lappend heights [expr {$held - $pedestal}]
    }
    return $heights
}

# held gain from the line through the held values, and their INL
proc held_line {dir charges inl_figure} {
    set heights [held_heights $dir $charges]
    lassign [measure::line_fit $charges $heights] slope
    measure::figure gain_mv_pe [expr {$slope * 1000}]
    measure::figure $inl_figure [measure::inl_pct $charges $heights]
}

proc bench_linearity {dir} {
    held_line $dir {1 2 5 10 20 30 40 50} inl_pct
}

# the 100-pe range: held INL and the walk of sh_out between its ends
proc bench_gain1 {dir} {
    held_line $dir {2 5 10 20 40 60 80 100} inl_gain1_pct
    peaking_shift $dir 2 100 walk_gain1_pct
}

# Excursion and recovery after a 50-pe event over 40 us. The excursion is the
# largest distance of either sign from the baseline before the event, from five
# peaking times after the peak to the end of the run. Recovery is judged within
# 1 mV of that baseline, and sh_out must stay there for at least its last 5 us.
# The run with no event must hold its baseline within half that band.
proc bench_undershoot {dir} {
    global event_time
    set band 1e-3
    set hold 5e-6
    lassign [pulse_table $dir sh_quiet.txt] times values baseline
    set drift [measure::excursion $times $values $event_time $baseline]
    measure::figure quiet_drift_mv [expr {$drift * 1e3}]
    if {$drift > 0.5 * $band} {
        error "with no event the baseline moves by [expr {$drift * 1e3}] mV, too much for a recovery within [expr {$band * 1e3}] mV"
    }
    foreach code {1 2 7} {
        lassign [pulse_table $dir sh_code$code.txt] times values baseline
        lassign [measure::tail_excursion $times $values $event_time $baseline [lindex $times end]] share - peak
        set recovered [measure::recovery_time $times $values $event_time $baseline $band $hold]
        measure::figure peak_code${code}_mv [expr {$peak * 1e3}]
        measure::figure undershoot_code${code}_mv [expr {$share * $peak * 1e3}]
        measure::figure undershoot_code${code}_pct [expr {$share * 100}]
        measure::figure recovery_code${code}_us [expr {($recovered - $event_time) * 1e6}]
    }
}

# excursion of sh_out from its baseline between the end of the pulse and 5 us
# after the event, as a share of the peak: 50 pe at codes 1, 2 and 7, 100 pe
# at code 7 with GAIN = 1, and 50 pe at code 7 with 2 uA of DC input current
proc bench_tail {dir} {
    global event_time
    set until [expr {$event_time + 5e-6}]
    set shares {}
    foreach case {code1 code2 code7 gain1 dc} {
        lassign [pulse_table $dir tail_$case.txt] times values baseline
        lassign [measure::tail_excursion $times $values $event_time $baseline $until] share - height
        measure::figure undershoot_${case}_pct [expr {$share * 100}]
        measure::figure baseline_${case}_v $baseline
        measure::figure top_${case}_v [expr {$baseline + $height}]
        dict set shares $case [expr {$share * 100}]
    }
    set dc [dict get $shares dc]
    measure::figure undershoot_pct [tcl::mathfunc::max {*}[dict values [dict remove $shares dc]]]
    measure::figure undershoot_dc_pct $dc
}

# OUT's pedestal from vcm_sh at codes 1, 2 and 7, the one farthest from zero
proc bench_pedestal {dir} {
    set offsets {}
    foreach code {1 2 7} {
        set offset [logged $dir pedestal_code${code}_mv]
        if {$offset <= -999} {
            error "the pedestal at code $code was not measured"
        }
        lappend offsets $offset
    }
    measure::figure pedestal_worst_mv [measure::largest_signed $offsets]
}

# the function row's gain (a 10-pe event) and the linearity row's INL, with a DC input current:
# {gain_mv_pe inl_pct}
proc dc_current_figures {dir} {
    set charges {1 2 5 10 20 30 40 50}
    set heights [held_heights $dir $charges]

    # check the operating point that the deck read
    foreach name {csa_out_v fvf_out_v sh_out_v} {
        if {[logged $dir $name] == -1} {
            error "$name was not measured"
        }
    }
    return [list [expr {[lindex $heights [lsearch -exact $charges 10]] / 10 * 1000}] \
                [measure::inl_pct $charges $heights]]
}

proc bench_dc_current {dir} {
    lassign [dc_current_figures $dir] gain inl
    measure::figure gain_mv_pe $gain
    measure::figure inl_pct $inl
}

proc bench_dc_input {dir} {
    lassign [dc_current_figures $dir] gain inl
    measure::figure gain_dc_mv_pe $gain
    measure::figure inl_dc_pct $inl
}

# the servo's loop at 2 uA and with no DC input current, in both ranges
proc bench_servo {dir} {
    set margins {}
    foreach current {2u 0} label {2ua 0ua} {
        foreach range {0 1} {
            lassign [loop_margin $dir servo_${current}_gain$range] margin crossing
            measure::figure pm_servo_${label}_gain${range}_deg $margin
            measure::figure fc_servo_${label}_gain${range}_hz $crossing
            lappend margins $margin
        }
    }
    measure::figure pm_servo_deg [measure::lowest $margins]
}

# sh_out's baseline once code 7 follows code 0 at 20 us: the time from the code
# change to within 1 mV of its end value, and the largest offset from vcm_sh after it
proc bench_holder_code0 {dir} {
    set change 20e-6
    set table [measure::read_table [file join $dir holder_code0.txt]]
    set times [measure::column $table time]
    set offsets [measure::column $table offset_mv]
    set final [lindex $offsets end]
    set settled [measure::settling_time $times $offsets $final 1.0]
    measure::figure code0_settle_us [expr {($settled - $change) * 1e6}]
    measure::figure code0_final_offset_mv $final
    lassign [measure::window_stats $times $offsets [expr {$change + 1e-6}] [lindex $times end]] - - top bottom
    measure::figure code0_top_offset_mv $top
    measure::figure code0_bottom_offset_mv $bottom
}

# the baseline holder's loop at codes 1, 2 and 7
proc bench_blh {dir} {
    set margins {}
    foreach code {1 2 7} {
        lassign [loop_margin $dir blh_code$code] margin crossing
        measure::figure pm_blh_code${code}_deg $margin
        measure::figure fc_blh_code${code}_hz $crossing
        lappend margins $margin
    }
    measure::figure pm_blh_deg [measure::lowest $margins]
}

# power-up: csa_out settling within 5 mV of its last value, and the levels on the way
proc bench_startup {dir} {
    set ramp 10e-6
    set band 5e-3
    set table [measure::read_table [file join $dir startup.txt]]
    set times [measure::column $table time]
    set csa [measure::column $table csa]
    set end [lindex $times end]
    set final [lindex $csa end]
    set settled [measure::settling_time $times $csa $final $band]
    measure::figure settle_ms [expr {$settled * 1e3}]
    measure::figure run_ms [expr {$end * 1e3}]
    measure::figure csa_out_final_v $final
    measure::figure csa_out_vref_mv [expr {($final - [lindex [measure::column $table vref] end]) * 1e3}]
    measure::figure csa_out_idle_mv [expr {($final - [logged $dir csa_out_idle_v]) * 1e3}]
    lassign [measure::window_stats $times $csa 0 $end] - - top
    measure::figure csa_out_top_v $top

    # IN only after the supply ramp, which starts it near 0 V
    lassign [measure::window_stats $times [measure::column $table input] $ramp $end] - - - bottom
    measure::figure in_low_v $bottom
    measure::figure servo_gate_final_v [lindex [measure::column $table gate] end]
    measure::figure sh_out_idle_mv [expr {([lindex [measure::column $table sh] end] - [logged $dir sh_out_idle_v]) * 1e3}]

    # Judge sh_out's baseline, which the baseline holder places, within 1 mV of its
    # level 0.1 ms before RESET is released, because the release kicks sh_out.
    set before [expr {[logged $dir t_release_s] - 1e-4}]
    lassign [measure::window $times [measure::column $table sh] 0 $before] sh_times sh
    measure::figure sh_settle_ms [expr {[measure::settling_time $sh_times $sh [lindex $sh end] 1e-3] * 1e3}]
    measure::figure out_idle_mv [expr {([lindex [measure::column $table held] end] - [logged $dir out_idle_v]) * 1e3}]

    # both PMOS diodes of the preamplifier at the end against the operating point, and the
    # time from which each carries at least half of its idle current
    foreach {column device} {diode_ref m3a diode_in m4a} {
        set current [measure::column $table $column]
        set idle [expr {[logged $dir ${device}_idle_ua] * 1e-6}]
        measure::figure ${device}_final_ua [expr {[lindex $current end] * 1e6}]
        measure::figure ${device}_idle_pct [expr {([lindex $current end] / $idle - 1) * 100}]
        set on {}
        foreach t $times value $current {
            if {$value < 0.5 * $idle} {
                set on {}
            } elseif {$on eq {}} {
                set on $t
            }
        }
        if {$on eq {}} {
            error "$device never carries half of its idle current"
        }
        measure::figure ${device}_on_us [expr {$on * 1e6}]
    }
}

# csa_out just before each event and its top since the previous one, against the idle
# level before the first event; one row per event in baselines.txt. Events after a quiet
# gap of 20 us, where the Rf Cf tail of a 10-pe event is down to 0.6 mV, show the servo alone.
proc bench_servo_rate {dir} {
    set lead 5e-9
    set quiet 20e-6
    set table [measure::read_table [file join $dir rate.txt]]
    set times [measure::column $table time]
    set csa [measure::column $table csa]
    set gate [measure::column $table gate]
    set sh [measure::column $table sh]
    set handle [open [file join $dir events.txt]]
    set events [split [string trim [read $handle]] \n]
    close $handle

    set first [lindex $events 0]
    set idle [measure::mean_between $times $csa [expr {$first - 1e-6}] [expr {$first - $lead}]]
    set sh_idle [measure::mean_between $times $sh [expr {$first - 1e-6}] [expr {$first - $lead}]]
    measure::figure events [llength $events]
    measure::figure idle_v $idle

    # one row per event, the window from just after the previous event
    set rows [list [format "%5s %10s %10s %10s %10s %10s %12s" event time_us gap_us before_mv top_mv gate_v sh_before_mv]]
    set befores {}
    set tops {}
    set quiet_befores {}
    set quiet_tops {}
    set quiet_sh_befores {}
    set from [expr {$first - 1e-6}]
    set previous {}
    foreach event $events {
        set to [expr {$event - $lead}]
        set before [expr {([measure::value_at $times $csa $to] - $idle) * 1e3}]
        set sh_before [expr {([measure::value_at $times $sh $to] - $sh_idle) * 1e3}]
        lassign [measure::window_stats $times $csa $from $to] - - top
        set top [expr {($top - $idle) * 1e3}]
        lappend befores $before
        lappend tops $top
        set gap [expr {$previous eq {} ? 0 : $event - $previous}]
        if {$gap >= $quiet} {
            lappend quiet_befores $before
            lappend quiet_tops $top
            lappend quiet_sh_befores [expr {abs($sh_before)}]
        }
        lappend rows [format "%5d %10.3f %10.3f %10.3f %10.3f %10.5f %12.3f" [llength $befores] [expr {$event * 1e6}] \
            [expr {$gap * 1e6}] $before $top [measure::value_at $times $gate $to] $sh_before]
        set from [expr {$event + $lead}]
        set previous $event
    }
    set handle [open [file join $dir baselines.txt] w]
    puts $handle [join $rows \n]
    close $handle

    # the run's tail after the last event
    set end [lindex $times end]
    lassign [measure::window_stats $times $csa $from $end] - - tail_top
    set last [expr {min(10, [llength $events])}]
    measure::figure before_first_mv [lindex $befores 0]
    measure::figure before_max_mv [tcl::mathfunc::max {*}$befores]
    measure::figure before_min_mv [tcl::mathfunc::min {*}$befores]
    measure::figure top_max_mv [tcl::mathfunc::max {*}$tops]
    measure::figure before_last_mv [lindex $befores end]
    measure::figure top_last_mv [lindex $tops end]
    measure::figure before_mean_last${last}_mv [expr {[tcl::mathop::+ {*}[lrange $befores end-[expr {$last - 1}] end]] / $last}]
    measure::figure top_mean_last${last}_mv [expr {[tcl::mathop::+ {*}[lrange $tops end-[expr {$last - 1}] end]] / $last}]
    measure::figure quiet_events [llength $quiet_befores]
    if {[llength $quiet_befores] > 0} {
        measure::figure quiet_before_mean_mv [expr {[tcl::mathop::+ {*}$quiet_befores] / [llength $quiet_befores]}]
        measure::figure quiet_before_max_mv [tcl::mathfunc::max {*}$quiet_befores]
        measure::figure quiet_before_min_mv [tcl::mathfunc::min {*}$quiet_befores]
        measure::figure quiet_top_mean_mv [expr {[tcl::mathop::+ {*}$quiet_tops] / [llength $quiet_tops]}]
        measure::figure quiet_top_max_mv [tcl::mathfunc::max {*}$quiet_tops]
        measure::figure quiet_sh_before_max_mv [tcl::mathfunc::max {*}$quiet_sh_befores]
    }
    measure::figure tail_top_mv [expr {($tail_top - $idle) * 1e3}]
    measure::figure end_mv [expr {([lindex $csa end] - $idle) * 1e3}]
    measure::figure gate_idle_v [measure::value_at $times $gate [expr {$first - $lead}]]
    measure::figure gate_end_v [lindex $gate end]
}

# csa_out under the 1-pe train over the last 100 us before the 50-pe event, against its
# level with the same current as DC, the held event against the one with DC, and the
# run's drift in 25 us windows in drift.txt
proc bench_dark_train {dir} {
    set window 100e-6
    set step 25e-6
    set switch 1e-6
    set lead 10e-9
    set event [expr {[logged $dir event_time_us] * 1e-6}]
    set table [measure::read_table [file join $dir dark.txt]]
    set times [measure::column $table time]
    set csa [measure::column $table csa]
    set gate [measure::column $table gate]
    set sh [measure::column $table sh]
    set csa_dc [logged $dir csa_out_dc_v]
    set sh_dc [logged $dir sh_out_dc_v]
    set gate_dc [logged $dir servo_gate_dc_v]

    # statistics over the window
    set to [expr {$event - $lead}]
    set from [expr {$to - $window}]
    lassign [measure::window_stats $times $csa $from $to] mean rms top bottom
    measure::figure csa_out_mean_mv [expr {($mean - $csa_dc) * 1e3}]
    measure::figure csa_out_rms_mv [expr {$rms * 1e3}]
    measure::figure csa_out_top_mv [expr {($top - $csa_dc) * 1e3}]
    measure::figure csa_out_bottom_mv [expr {($bottom - $csa_dc) * 1e3}]
    lassign [measure::window_stats $times $sh $from $to] mean rms
    measure::figure sh_out_mean_mv [expr {($mean - $sh_dc) * 1e3}]
    measure::figure sh_out_rms_mv [expr {$rms * 1e3}]
    lassign [measure::window_stats $times $gate $from $to] mean
    measure::figure servo_gate_mean_mv [expr {($mean - $gate_dc) * 1e3}]

    # halves of the window, to see whether the run has settled
    set middle [expr {$from + $window / 2}]
    lassign [measure::window_stats $times $csa $from $middle] early
    lassign [measure::window_stats $times $csa $middle $to] late
    measure::figure csa_out_half_step_mv [expr {($late - $early) * 1e3}]
    lassign [measure::window_stats $times $gate $from $middle] early
    lassign [measure::window_stats $times $gate $middle $to] late
    measure::figure servo_gate_half_step_mv [expr {($late - $early) * 1e3}]

    # held 50-pe event against the one with DC, both above the pedestal with DC
    set pedestal [logged $dir pedestal_dc_v]
    set held_dc [expr {([logged $dir held_dc_v] - $pedestal) * 1e3}]
    set held_train [expr {([logged $dir held_train_v] - $pedestal) * 1e3}]
    measure::figure held_dc_mv $held_dc
    measure::figure held_train_mv $held_train
    measure::figure held_change_pct [expr {($held_train - $held_dc) / $held_dc * 100}]

    # drift of the run
    set rows [list [format "%9s %12s %12s %12s %14s" from_us csa_mean_mv csa_rms_mv csa_top_mv gate_mean_mv]]
    for {set start $switch} {$start + $step <= $to + 1e-12} {set start [expr {$start + $step}]} {
        lassign [measure::window_stats $times $csa $start [expr {$start + $step}]] mean rms top
        lassign [measure::window_stats $times $gate $start [expr {$start + $step}]] gate_mean
        lappend rows [format "%9.1f %12.3f %12.3f %12.3f %14.3f" [expr {$start * 1e6}] \
            [expr {($mean - $csa_dc) * 1e3}] [expr {$rms * 1e3}] [expr {($top - $csa_dc) * 1e3}] \
            [expr {($gate_mean - $gate_dc) * 1e3}]]
    }
    set handle [open [file join $dir drift.txt] w]
    puts $handle [join $rows \n]
    close $handle
}

proc bench_noise {dir} {
    set table [measure::read_table [file join $dir noise_sh.txt]]
    set rms [measure::noise_rms [measure::column $table frequency] [measure::column $table onoise_spectrum]]
    set peak [pulse_height $dir sh_pe1.txt]
    measure::figure noise_uv [expr {$rms * 1e6}]
    measure::figure peak_1pe_mv [expr {$peak * 1e3}]
    measure::figure enc_pe [expr {$rms / $peak}]
}

proc bench_stability {dir} {
    foreach {figure name} {pm_csa_deg csa pm_recycle_deg recycle pm_fvf_deg fvf pm_shaper_25_deg shaper1 pm_shaper_175_deg shaper7} {
        lassign [loop_margin $dir $name] margin crossing
        measure::figure $figure $margin
        measure::figure [string map {_deg _hz} $figure] $crossing
    }
    lassign [loop_margin $dir pd_low] low_margin
    lassign [loop_margin $dir pd_high] high_margin
    measure::figure pm_pd_low_deg $low_margin
    measure::figure pm_pd_high_deg $high_margin
    measure::figure pm_pd_deg [measure::lower $low_margin $high_margin]
}

proc bench_bandpass_loop {dir} {
    set margins {}
    foreach code {1 2 3 4 5 6 7} {
        lassign [loop_margin $dir code$code] margin crossing
        measure::figure pm_code${code}_deg $margin
        measure::figure fc_code${code}_hz $crossing
        lappend margins $margin
    }
    measure::figure pm_min_deg [measure::lowest $margins]
}

if {[info script] eq $argv0} {
    lassign $argv bench dir
    if {$dir eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            puts stderr "usage: figures.tcl BENCH ?DIR? (or set SIGNOFF_DIR)"
            exit 2
        }
        set dir $env(SIGNOFF_DIR)
    }
    if {[info procs bench_$bench] eq ""} {
        puts stderr "no figures for bench $bench"
        exit 2
    }
    if {[catch {bench_$bench $dir} message]} {
        puts stderr "figures of $bench: $message"
        exit 1
    }
}
