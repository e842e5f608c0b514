#!/usr/bin/env tclsh
# Corner crossings of the blocks and the channel

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root sim measure.tcl]

set config sim/blocks/crossings.toml
set run_root build/runs/crossings
set most_at_once 3

# crossing, how it runs, corner, supply override
set crossings {
    ss_cold         signoff ss_cold         {}
    ff_hot_1v62     signoff ff_hot          vdd=1.62
    ss_cold_lowrc   plain   ss_cold_lowrc   {}
    ss_hot_lowrc    plain   ss_hot_lowrc    {}
    ff_cold_highrc  plain   ff_cold_highrc  {}
    ff_hot_highrc   plain   ff_hot_highrc   {}
}

# block, bench, deck
set benches {
    channel     peaking          sim/peaking.sp
    channel     function         sim/function.sp
    bias        bias_op          sim/blocks/bias_op.sp
    preamp      preamp_op        sim/blocks/preamp_op.sp
    integrator  integrator_rc    sim/blocks/integrator_rc.sp
    fvf         fvf_window       sim/blocks/fvf_window.sp
    bandpass    bandpass_step    sim/blocks/bandpass_step.sp
    peak_det    peak_det_follow  sim/blocks/peak_det_follow.sp
}

# figure, least, greatest (empty: no bound, "shown": not judged)
set criteria {
    peaking {
        tp_25_ns {} 80
        tp_50_ns 60 140
        tp_75_ns 90 210
        tp_100_ns 120 280
        tp_125_ns 150 350
        tp_150_ns 180 420
        tp_175_ns 210 490
        line_dev_pct {} 6
    }
    function {
        gain_mv_pe 5 18
    }
    bias_op {
        ib_out_ua 9 11
        vref_csa_v shown shown
        vcm_sh_v shown shown
    }
    preamp_op {
        sat_margin_mv 0 {}
        vout_v shown shown
    }
    integrator_rc {
        tau_code1_ns shown shown
        tau_code7_ns shown shown
        tau_min_step_ns 0 {}
        tau_line_dev_pct {} 6
    }
    fvf_window {
        window_low_v vref_low {}
        window_high_v {} vref_high
    }
    bandpass_step {
        step_linearity_ratio 0.98 1.02
        swing_out_max_v 0.75 {}
        swing_out_min_v {} 0.2
        step_code1_tpk_ns shown shown
        step_code7_tpk_ns shown shown
    }
    peak_det_follow {
        held_gain 0.98 1.02
        held_err_spread_mv {} 11
        held_inl_pct {} 1
    }
}

# fall of x below vref_csa in a 50-pe event, and the room kept above it
set swing_below 0.33
set room_above 0.2

# queue every run
set queue {}
foreach {block bench deck} $benches {
    foreach {crossing how corner at} $crossings {
        lappend queue [list $block $bench $deck $crossing $how $corner $at]
    }
}
set total [llength $queue]
set started 0
set running 0
set finished 0

proc signoff_dir {bench crossing} {
    return build/signoff/crossings.sim.$bench.$crossing
}

proc command_of {job} {
    global config root run_root
    lassign $job block bench deck crossing how corner at
    set run_dir [file join $root $run_root $crossing $bench]
    if {$how eq "signoff"} {
        set command [list signoff sim $config $bench --corner $corner -j 1 --samples 0 \
            --out [signoff_dir $bench $crossing]]
        if {$at ne ""} {
            lappend command --at $at
        }
        return $command
    }
    return [list tclsh scripts/run_deck.tcl $deck $corner $run_dir extracted]
}

proc launch {} {
    global queue running started total run_root root output
    while {$running < $::most_at_once && [llength $queue] > 0} {
        set job [lindex $queue 0]
        set queue [lrange $queue 1 end]
        lassign $job block bench deck crossing
        set run_dir [file join $root $run_root $crossing $bench]
        file delete -force $run_dir
        file mkdir $run_dir
        incr started
        incr running
        puts "start $bench at $crossing ($started of $total)"
        set output($bench,$crossing) ""
        set pipe [open |[concat [command_of $job] [list 2>@1]] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list collect $pipe $job]
    }
    if {$running == 0 && [llength $queue] == 0} {
        set ::all_done 1
    }
}

proc collect {pipe job} {
    global output status running finished total root run_root
    lassign $job block bench deck crossing
    append output($bench,$crossing) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status($bench,$crossing) [catch {close $pipe}]

    # add the deck's log and the figures step of a signoff run, because its summary line is cut short
    if {[lindex $job 4] eq "signoff"} {
        set folders [glob -nocomplain -type d [file join $root [signoff_dir $bench $crossing] spec $bench *]]
        if {[llength $folders] != 1} {
            set status($bench,$crossing) 1
            append output($bench,$crossing) "expected one run folder of $bench, found [llength $folders]\n"
        }
        foreach folder $folders {
            foreach name {run.log post.log} {
                set path [file join $folder $name]
                if {[file exists $path]} {
                    set handle [open $path]
                    append output($bench,$crossing) [read $handle]
                    close $handle
                }
            }
        }
    }

    # keep the output beside the run
    set handle [open [file join $root $run_root $crossing $bench console.log] w]
    puts -nonewline $handle $output($bench,$crossing)
    close $handle
    incr running -1
    incr finished
    set word [expr {$status($bench,$crossing) ? "FAILED" : "done"}]
    puts "$word $bench at $crossing ($finished of $total finished)"
    launch
}

# run them all, at most three at once
launch
vwait all_done

# derive the smallest step and the line deviation of the integrator
proc add_integrator {figures} {
    set codes {}
    set taus {}
    foreach code {1 2 3 4 5 6 7} {
        if {![dict exists $figures tau_code${code}_ns]} {
            return $figures
        }
        set tau [dict get $figures tau_code${code}_ns]
        if {![measure::is_number $tau]} {
            return $figures
        }
        lappend codes $code
        lappend taus $tau
    }
    set steps {}
    foreach lower [lrange $taus 0 end-1] upper [lrange $taus 1 end] {
        lappend steps [expr {$upper - $lower}]
    }
    dict set figures tau_min_step_ns [measure::lowest $steps]
    dict set figures tau_line_dev_pct [measure::line_deviation_pct $codes $taus]
    return $figures
}

foreach {block bench deck} $benches {
    foreach {crossing how corner at} $crossings {
        set figures [measure::figures_of $output($bench,$crossing)]
        if {$bench eq "integrator_rc"} {
            set figures [add_integrator $figures]
        }
        set found($bench,$crossing) $figures
    }
}

proc judge {value least greatest} {
    if {($least ne "" && $value < $least) || ($greatest ne "" && $value > $greatest)} {
        return MISSED
    }
    return pass
}

# judge every figure
set rows {}
set failed_runs {}
set missed {}
foreach {block bench deck} $benches {
    foreach {crossing how corner at} $crossings {
        set figures $found($bench,$crossing)
        if {$status($bench,$crossing) || [dict size $figures] == 0} {
            lappend rows [list $block $bench $crossing - - "RUN FAILED"]
            lappend failed_runs "$bench at $crossing (see $run_root/$crossing/$bench/console.log)"
            continue
        }
        foreach {figure least greatest} [dict get $criteria $bench] {
            if {![dict exists $figures $figure] || ![measure::is_number [dict get $figures $figure]]} {
                lappend rows [list $block $bench $crossing $figure - "NO FIGURE"]
                lappend failed_runs "$bench at $crossing printed no $figure"
                continue
            }
            set value [dict get $figures $figure]
            set shown [format %.4g $value]

            # the fvf window is judged around vref_csa of the same crossing
            if {$least eq "vref_low" || $greatest eq "vref_high"} {
                set bias $found(bias_op,$crossing)
                if {![dict exists $bias vref_csa_v] || ![measure::is_number [dict get $bias vref_csa_v]]} {
                    lappend rows [list $block $bench $crossing $figure $shown "NO VREF_CSA"]
                    lappend failed_runs "$bench at $crossing has no vref_csa_v from bias_op"
                    continue
                }
                set vref [dict get $bias vref_csa_v]
                if {$least eq "vref_low"} {
                    set least ""
                    set greatest [expr {$vref - $swing_below}]
                } else {
                    set least [expr {$vref + $room_above}]
                    set greatest ""
                }
            }

            if {$least eq "shown"} {
                set outcome shown
            } else {
                set outcome [judge $value $least $greatest]
            }
            if {$outcome eq "MISSED"} {
                lappend missed "$bench at $crossing: $figure = $shown"
            }
            lappend rows [list $block $bench $crossing $figure $shown $outcome]
        }
    }
}

# print the table
set heading {block bench crossing figure value outcome}
set widths {}
foreach column {0 1 2 3 4 5} {
    set width [string length [lindex $heading $column]]
    foreach row $rows {
        set width [expr {max($width, [string length [lindex $row $column]])}]
    }
    lappend widths $width
}
set format [join [lmap width $widths {string cat %- $width s}] "  "]
puts ""
puts [format $format {*}$heading]
puts [format $format {*}[lmap width $widths {string repeat - $width}]]
foreach row $rows {
    puts [format $format {*}$row]
}

puts {
Crossings: ss_cold and ff_hot_1v62 (ff_hot with vdd = 1.62 V) run through signoff sim,
the others are plain runs at the corners of the same names in scripts/corner.tcl.
peaking and function are judged against the windows of the specification's rows.
Block benches are judged against what each bench must show:
  bias_op          every block current 9 to 11 uA
  preamp_op        input quarters, PMOS copy, cascodes, mirror and tail saturated with the servo closed (smallest VDS - VDSAT above 0)
  integrator_rc    each code slower than the one below, codes 1 to 7 within 6% of their line
  fvf_window       window reaches 0.33 V below and 0.2 V above vref_csa of the same crossing
  bandpass_step    gain of the 250 mV step within 2% of the 10 mV step, out reaches 0.2 and 0.75 V
  peak_det_follow  held gain 0.98 to 1.02, held-error spread at most 11 mV, INL at most 1%
shown: printed for reference, not judged.}

if {[llength $failed_runs] > 0} {
    puts "\nruns that failed:"
    foreach item $failed_runs {
        puts "  $item"
    }
}
if {[llength $missed] > 0} {
    puts "\nfigures that missed:"
    foreach item $missed {
        puts "  $item"
    }
}
if {[llength $failed_runs] > 0 || [llength $missed] > 0} {
    exit 1
}
puts "\nevery crossing passed"
