#!/usr/bin/env tclsh
# Long sweeps on the behavioural model

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root model runner.tcl]
source [file join $root sim measure.tcl]
source [file join $root scripts jobs.tcl]
source [file join $root scripts readout.tcl]

set corners {tt ss_cold ss_hot ff_hot ff_cold}
set codes {1 2 3 4 5 6 7}
set work [file join $root build sweeps]
set results [file join $root doc results]

# run {name command ...} with at most jobs_at_once of them at a time: {name log ...};
# a failed command's log is printed and the sweep stops
proc run_jobs {commands} {
    global jobs_at_once
    set results [jobs::run_commands $commands $jobs_at_once]
    set logs [dict create]
    set failed {}
    foreach {name command} $commands {
        lassign [dict get $results $name] status log
        dict set logs $name $log
        if {$status} {
            puts $log
            lappend failed $name
        }
    }
    if {[llength $failed]} {
        error "failed: [join $failed {, }]"
    }
    return $logs
}

# parameters of every corner from its block benches, and for the linearity sweep the
# transistors' linearity deck at every corner: {parameter_paths transistor_logs}
proc corner_runs {with_transistors} {
    global corners work root
    set commands {}
    foreach corner $corners {
        set dir [file join $work params $corner]
        file delete -force $dir
        file mkdir $dir
        lappend commands "parameters of $corner" [list tclsh [file join $root model bench.tcl] $corner $dir params]
    }
    if {$with_transistors} {
        foreach corner $corners {
            set dir [file join $work transistors $corner]
            file delete -force $dir
            lappend commands "transistor linearity at $corner" \
                [list tclsh [file join $root scripts run_deck.tcl] [file join $root sim linearity.sp] $corner $dir extracted]
        }
    }
    set logs [run_jobs $commands]
    set paths {}
    set transistors {}
    foreach corner $corners {
        dict set paths $corner [file join $work params $corner params.txt]
        if {$with_transistors} {
            dict set transistors $corner [dict get $logs "transistor linearity at $corner"]
        }
    }
    return [list $paths $transistors]
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# Held heights above the pedestal for events of the given charges, one every
# spacing ns, each with its own RESET, HOLD and sample
proc held_heights {executable path code gain charges spacing stimulus} {
    set lines [list "code 0 $code" "gain 0 $gain" "reset 0 1"]
    set start 0
    foreach charge $charges {
        set event [expr {$start + 500}]
        set hold [expr {$event + [readout::hold_delay $code]}]
        lappend lines "reset [expr {$start + 300}] 0" "sample [expr {$start + 480}] before_$charge" \
            "event $event $charge" "hold $hold 1" "sample [expr {$hold + 80}] held_$charge" \
            "hold [expr {$hold + 100}] 0" "reset [expr {$hold + 100}] 1"
        set start [expr {$start + $spacing}]
    }
    lappend lines "end $start"
    write_file $stimulus [join $lines \n]\n
    set figures [model::run verilator $executable $path $stimulus]
    set heights {}
    foreach charge $charges {
        lappend heights [expr {[dict get $figures held_$charge] - [dict get $figures before_$charge]}]
    }
    return $heights
}

# fine linearity: 1 to 50 pe in 0.5 pe steps, one event every 50 us so the
# reset decay of the last one has died away
proc linearity {paths executable transistors} {
    global codes work results
    set charges {}
    for {set step 2} {$step <= 100} {incr step} {
        lappend charges [expr {$step / 2.0}]
    }
    set rows [list "# written by scripts/sweeps.tcl linearity, behavioural model (verilator), parameters from the block benches of each corner"]
    lappend rows "corner,code,charge_pe,held_v"
    set summary [list "# written by scripts/sweeps.tcl linearity, behavioural model (verilator)"]
    lappend summary "corner,code,gain_mv_pe,inl_pct_fs,inl_spec_points_pct_fs,gain_spec_points_mv_pe"
    dict for {corner path} $paths {
        foreach code $codes {
            set heights [held_heights $executable $path $code 0 $charges 50000 \
                             [file join $work linearity_${corner}_$code.stim]]
            set spec_charges {}
            set spec_heights {}
            foreach charge $charges height $heights {
                lappend rows "$corner,$code,$charge,[format %.9g $height]"
                if {$charge in {1.0 2.0 5.0 10.0 20.0 30.0 40.0 50.0}} {
                    lappend spec_charges $charge
                    lappend spec_heights $height
                }
            }
            lassign [measure::line_fit $charges $heights] slope
            lassign [measure::line_fit $spec_charges $spec_heights] spec_slope
            set inl [measure::inl_pct $charges $heights]
            set spec_inl [measure::inl_pct $spec_charges $spec_heights]
            puts [format "sweeps: linearity %-8s code %d  gain %.3f mV/pe  INL %.3f%% FS (%.3f%% at the row's points)" \
                      $corner $code [expr {$slope * 1000}] $inl $spec_inl]
            lappend summary [format "%s,%d,%.4f,%.4f,%.4f,%.4f" $corner $code [expr {$slope * 1000}] $inl $spec_inl \
                                 [expr {$spec_slope * 1000}]]
        }
    }

    # the 100-pe range, GAIN = 1, 50 ns setting, 2 to 100 pe in 1 pe steps
    set charges {}
    for {set charge 2} {$charge <= 100} {incr charge} {
        lappend charges $charge
    }
    dict for {corner path} $paths {
        set heights [held_heights $executable $path 2 1 $charges 100000 \
                         [file join $work linearity_${corner}_gain1.stim]]
        foreach charge $charges height $heights {
            lappend rows "$corner,gain1,$charge,[format %.9g $height]"
        }
        lassign [measure::line_fit $charges $heights] slope
        set inl [measure::inl_pct $charges $heights]
        puts [format "sweeps: linearity %-8s GAIN 1, code 2  gain %.3f mV/pe  INL %.3f%% FS over 2 to 100 pe" \
                  $corner [expr {$slope * 1000}] $inl]
        lappend summary [format "%s,gain1,%.4f,%.4f,," $corner [expr {$slope * 1000}] $inl]
    }

    # the transistors at the row's charges, 50 ns setting
    set measured [list "# written by scripts/sweeps.tcl linearity, transistors (sim/linearity.sp by scripts/run_deck.tcl, band-pass stage extracted)"]
    lappend measured "corner,gain_mv_pe,inl_pct_fs"
    dict for {corner log} $transistors {
        set figures [measure::figures_of $log]
        foreach name {gain_mv_pe inl_pct} {
            if {![dict exists $figures $name] || ![measure::is_number [dict get $figures $name]]} {
                error "the transistor linearity run at $corner printed no $name"
            }
        }
        puts [format "sweeps: linearity %-8s code 2  gain %.3f mV/pe  INL %.3f%% FS (transistors)" \
                  $corner [dict get $figures gain_mv_pe] [dict get $figures inl_pct]]
        lappend measured [format "%s,%.4f,%.4f" $corner [dict get $figures gain_mv_pe] [dict get $figures inl_pct]]
    }

    write_file [file join $results linearity.csv] [join $rows \n]\n
    write_file [file join $results linearity_summary.csv] [join $summary \n]\n
    write_file [file join $results linearity_transistors.csv] [join $measured \n]\n
}

# pile-up: events of one size at random times, each caught by a trigger that holds
# the detector, samples it and resets it; events in that dead time add charge only
proc pileup {paths executable} {
    global work results
    set rates {10e3 30e3 100e3 300e3 1e6 2e6 4e6}
    set charge 10
    set count 300
    set seed 7
    set rows [list "# written by scripts/sweeps.tcl pileup, behavioural model (verilator), [join [dict keys $paths] { and }], $charge pe events, $count events a rate, seed $seed"]
    lappend rows "corner,code,rate_hz,caught,mean_error_pct,rms_error_pct,worst_error_pct,within_1pct,shaper_baseline_mv,csa_shift_mv,blh_shift_mv"
    dict for {corner path} $paths {
        foreach code {2 7} {

            # the isolated event sets the reference height
            set lines [list "code 0 $code" "gain 0 0" "reset 0 1" "reset 300 0" "sample 480 before" "event 500 $charge" \
                           "hold [expr {500 + [readout::hold_delay $code]}] 1" \
                           "sample [expr {580 + [readout::hold_delay $code]}] held" "end 3000"]
            set stimulus [file join $work pileup_reference_${corner}_$code.stim]
            write_file $stimulus [join $lines \n]\n
            set figures [model::run verilator $executable $path $stimulus]
            set pedestal [dict get $figures before]
            set reference [expr {[dict get $figures held] - $pedestal}]

            foreach rate $rates {
                expr {srand($seed)}
                set time 1000.0
                set events {}
                for {set index 0} {$index < $count} {incr index} {
                    set time [expr {$time - log(1.0 - rand()) / $rate * 1e9}]
                    lappend events $time
                }
                lassign [readout::schedule $events $code $charge] items caught

                # probe each caught event as it arrives
                for {set index 0} {$index < [llength $caught]} {incr index} {
                    lappend items [list [lindex $caught $index] probe p$index]
                }
                set items [lsort -real -index 0 $items]
                set lines [list "code 0 $code" "gain 0 0" "reset 0 1" "reset 300 0"]
                foreach item $items {
                    lassign $item at kind value
                    lappend lines [format "%s %.3f %s" $kind $at $value]
                }
                lappend lines [format "end %.3f" [expr {[lindex $items end 0] + 1000}]]
                set stimulus [file join $work pileup_${corner}_${code}_$rate.stim]
                write_file $stimulus [join $lines \n]\n
                set figures [model::run verilator $executable $path $stimulus]

                # error of each caught event against the isolated one, from the static pedestal
                set helds {}
                set baselines {}
                set shifts {}
                set holds {}
                for {set index 0} {$index < [llength $caught]} {incr index} {
                    lappend helds [dict get $figures held$index]
                    lappend baselines [dict get $figures p${index}_sh]
                    lappend shifts [dict get $figures p${index}_csa]
                    lappend holds [dict get $figures p${index}_blh]
                }
                set errors [readout::errors $helds $pedestal $reference]
                lassign [measure::mean_rms $errors] mean
                set square 0.0
                foreach error $errors {
                    set square [expr {$square + $error * $error}]
                }
                set rms [expr {sqrt($square / [llength $errors])}]
                set worst [measure::largest_magnitude $errors]
                set within [readout::within $errors 1.0]
                set baseline [expr {[lindex [measure::mean_rms $baselines] 0] * 1000}]
                set shift [expr {[lindex [measure::mean_rms $shifts] 0] * 1000}]
                set hold_shift [expr {[lindex [measure::mean_rms $holds] 0] * 1000}]
                puts [format "sweeps: pile-up %-6s code %d %8.0f Hz  %d caught  mean %.3f%%  rms %.3f%%  worst %.2f%%  within 1%%: %d (%.1f%%)  shaper baseline %.2f mV  csa %.1f mV  holder %.2f mV" \
                          $corner $code $rate [llength $caught] $mean $rms $worst $within \
                          [expr {100.0 * $within / [llength $caught]}] $baseline $shift $hold_shift]
                lappend rows [format "%s,%d,%.0f,%d,%.4f,%.4f,%.4f,%d,%.3f,%.2f,%.3f" $corner $code $rate [llength $caught] \
                                  $mean $rms $worst $within $baseline $shift $hold_shift]
            }
        }
    }
    write_file [file join $results pileup.csv] [join $rows \n]\n
}

# Dark current as the single-pe pulses it is: 2 uA of 160 fC pulses at random times,
# against the same current as DC. The servo first settles on 2 uA of DC, then the DC
# gives way to the pulses, and csa_out is read over the last ms. A run with 50-pe
# events on top reads their held heights against an isolated event.
proc darkcount {paths executable} {
    global work results
    set current_ua 2.0
    set seed 5
    set settle 3e6
    set switch_to_pulses 3e6
    set read_from 5e6
    set stop 6e6
    set charge 50
    set code 2
    set rows [list "# written by scripts/sweeps.tcl darkcount, behavioural model (verilator), code $code, $current_ua uA, seed $seed"]
    lappend rows "corner,servo,crosstalk,csa_mean_mv,csa_rms_mv,csa_top_mv,csa_lowest_mv,fvf_room_mv,held_error_mean_pct,held_error_rms_pct,held_clipped"
    dict for {corner path} $paths {
        set parameters [model::read_params $path]
        set fvf_low [dict get $parameters fvf_low_v]

        # For comparison, a servo that follows the mean of csa_out with the same loop gain:
        # a pull-back of twice the leak over a 0.1 V wide transition, linear over the
        # dark counts' swing.
        set leak [dict get $parameters servo_leak_a]
        set gain [expr {$leak * (1.0 - $leak / [dict get $parameters servo_pull_a]) / [dict get $parameters servo_width_v]}]
        set mean_path [file join $work darkcount_${corner}_mean.params]
        model::write_params $mean_path [dict merge $parameters [dict create servo_width_v 0.1 \
            servo_leak_a [expr {0.2 * $gain}] servo_pull_a [expr {0.4 * $gain}]]] \
            "Parameters of $corner with a mean-following servo, for comparison"

        # the isolated event at this corner
        set lines [list "code 0 $code" "gain 0 0" "reset 0 1" "reset 300 0" "sample 480 before" "event 500 $charge" \
                       "hold [expr {500 + [readout::hold_delay $code]}] 1" "sample [expr {580 + [readout::hold_delay $code]}] held" "end 3000"]
        set stimulus [file join $work darkcount_reference_$corner.stim]
        write_file $stimulus [join $lines \n]\n
        set figures [model::run verilator $executable $path $stimulus]
        set reference [expr {[dict get $figures held] - [dict get $figures before]}]

        # single pe, and one pe in five with a crosstalk partner, at the same mean current;
        # then single pe with the mean-following servo
        foreach {servo crosstalk params} [list built 0 $path built 0.2 $path mean 0 $mean_path] {
            expr {srand($seed)}
            set rate [expr {$current_ua * 1e-6 / (0.16e-12 * (1.0 + $crosstalk))}]
            set pending [list [list $switch_to_pulses current 0]]
            set time $switch_to_pulses
            while {1} {
                set time [expr {$time - log(1.0 - rand()) / $rate * 1e9}]
                if {$time >= $stop} {
                    break
                }
                lappend pending [list $time event [expr {rand() < $crosstalk ? 2 : 1}]]
            }

            # 50-pe events from the read window on. RESET is released 200 ns before each
            # one, as the function bench does, because a detector left tracking between
            # events would hold the highest dark-count pulse since the last read.
            set index 0
            for {set time [expr {$read_from + 10e3}]} {$time < $stop - 10e3} {set time [expr {$time + 50e3}]} {
                set hold [expr {$time + [readout::hold_delay $code]}]
                lappend pending [list [expr {$time - 200}] reset 0]
                lappend pending [list [expr {$time - 20}] sample before$index]
                lappend pending [list $time event $charge]
                lappend pending [list $hold hold 1]
                lappend pending [list [expr {$hold + 80}] sample held$index]
                lappend pending [list [expr {$hold + 100}] reset 1]
                lappend pending [list [expr {$hold + 100}] hold 0]
                incr index
            }
            set lines [list "code 0 $code" "gain 0 0" "current 0 $current_ua" "reset 0 1"]
            foreach item [lsort -real -index 0 $pending] {
                lassign $item at kind value
                lappend lines [format "%s %.3f %s" $kind $at $value]
            }
            lappend lines [format "end %.3f" $stop]
            set label [expr {$crosstalk > 0 ? "crosstalk" : "single"}]_$servo
            set stimulus [file join $work darkcount_${corner}_$label.stim]
            write_file $stimulus [join $lines \n]\n
            set trace [file join $work darkcount_${corner}_$label.trace]
            set figures [model::run verilator $executable $params $stimulus $trace 40]

            # csa_out and fvf_out over the read window, before the first 50-pe event
            set values {}
            set fvf_lowest 1e9
            set handle [open $trace]
            gets $handle
            while {[gets $handle line] >= 0} {
                lassign $line time_ns csa fvf
                if {$time_ns >= $read_from - 1e6 && $time_ns < $read_from} {
                    lappend values $csa
                }
            }
            close $handle
            lassign [measure::mean_rms $values] mean rms
            set top [tcl::mathfunc::max {*}$values]
            set lowest [tcl::mathfunc::min {*}$values]

            # held heights against the isolated one; a height short by more than 5% has clipped
            set errors {}
            set clipped 0
            for {set event 0} {$event < $index} {incr event} {
                set height [expr {[dict get $figures held$event] - [dict get $figures before$event]}]
                set error [expr {($height - $reference) / $reference * 100.0}]
                lappend errors $error
                if {$error < -5.0} {
                    incr clipped
                }
            }
            lassign [measure::mean_rms $errors] error_mean error_rms

            # room left below the lowest csa_out for the follower, as an excursion of csa_out
            set room [expr {($lowest - $fvf_low) * 1000}]
            puts [format "sweeps: dark counts %-8s %-15s csa mean %+.1f mV rms %.1f mV top %+.1f mV lowest %+.1f mV, 50-pe error %+.2f%% rms %.2f%%, %d of %d clipped" \
                      $corner $label [expr {$mean * 1e3}] [expr {$rms * 1e3}] [expr {$top * 1e3}] [expr {$lowest * 1e3}] \
                      $error_mean $error_rms $clipped $index]
            lappend rows [format "%s,%s,%s,%.2f,%.2f,%.2f,%.2f,%.1f,%.3f,%.3f,%d of %d" $corner $servo $crosstalk [expr {$mean * 1e3}] \
                              [expr {$rms * 1e3}] [expr {$top * 1e3}] [expr {$lowest * 1e3}] $room $error_mean $error_rms $clipped $index]
        }
    }
    write_file [file join $results darkcount.csv] [join $rows \n]\n
}

# The parameter benches and transistor runs each hold one ngspice, and by default
# every corner's run starts at once. A second argument sets fewer on a shared machine.
lassign $argv sweep jobs_at_once
if {[llength $argv] < 1 || [llength $argv] > 2 || $sweep ni {linearity pileup darkcount}
    || ($jobs_at_once ne "" && !([string is integer -strict $jobs_at_once] && $jobs_at_once >= 1))} {
    puts stderr "usage: sweeps.tcl linearity|pileup|darkcount ?JOBS?"
    exit 2
}
if {$jobs_at_once eq ""} {
    set jobs_at_once [llength $corners]
}
file mkdir $work $results
set executable [model::build verilator [file join $work verilator]]
if {$sweep eq "linearity"} {
    lassign [corner_runs 1] paths transistors
    linearity $paths $executable $transistors
} elseif {$sweep eq "darkcount"} {
    darkcount [lindex [corner_runs 0] 0] $executable
} else {
    set corners {tt ss_hot}
    pileup [lindex [corner_runs 0] 0] $executable
}
