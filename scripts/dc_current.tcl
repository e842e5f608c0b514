#!/usr/bin/env tclsh
# Largest DC input current that keeps the held gain and INL

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root sim measure.tcl]
source [file join $root scripts jobs.tcl]

set deck sim/dc_current.sp
set run_root build/runs/dc_current
set most_at_once 2
set corners {tt ss_cold ss_hot ff_hot ff_cold}

# step idc upward in uA until a step misses, then halve the gap below that step
# down to the fine step. The servo sinks well over 10 uA, so the coarse steps
# reach 50 uA to end every corner with a miss.
set coarse_steps {}
for {set idc 0} {$idc <= 30} {incr idc 2} {
    lappend coarse_steps [format %.2f $idc]
}
lappend coarse_steps 35.00 40.00 50.00
set fine_step 0.25

# limits of the function and linearity rows
set gain_min 5
set gain_max 18
set inl_max 1

set handle [open $deck]
set deck_text [read $handle]
close $handle

# run folder of one step
proc step_dir {corner idc} {
    global root run_root
    return [file join $root $run_root $corner [format "idc_%.2fuA" $idc]]
}

# write the deck with its idc into the step's run folder
proc write_deck {corner idc} {
    global deck_text
    set dir [step_dir $corner $idc]
    file delete -force $dir
    file mkdir $dir
    set count [regsub -all -line {^(\.param\s.*\m)idc=\S+} $deck_text "\\1idc=[format %.2f $idc]u" text]
    if {$count != 1} {
        error "dc_current.sp sets idc in $count .param lines, expected one"
    }
    set path [file join $dir dc_current.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

# steps waiting per corner, and the state of the search
foreach corner $corners {
    set waiting($corner) $coarse_steps
    set phase($corner) coarse
    set first_miss($corner) {}
}
set running 0
set failed_runs {}

proc next_job {} {
    global corners waiting
    # take the lowest waiting step over the corners, in corner order on a tie
    set best {}
    foreach corner $corners {
        if {[llength $waiting($corner)] == 0} {
            continue
        }
        set idc [lindex $waiting($corner) 0]
        if {$best eq {} || $idc < [lindex $best 1]} {
            set best [list $corner $idc]
        }
    }
    if {$best ne {}} {
        lassign $best corner
        set waiting($corner) [lrange $waiting($corner) 1 end]
    }
    return $best
}

proc launch {} {
    global running most_at_once root
    while {$running < $most_at_once} {
        set job [next_job]
        if {$job eq {}} {
            break
        }
        lassign $job corner idc
        set path [write_deck $corner $idc]
        set dir [step_dir $corner $idc]
        incr running
        puts "start $corner at [format %.2f $idc] uA"
        set ::output($corner,$idc) ""
        set command [list tclsh scripts/run_deck.tcl $path $corner $dir extracted]
        set pipe [open |[concat $command [list 2>@1]] r]
        fconfigure $pipe -blocking 0
        fileevent $pipe readable [list collect $pipe $corner $idc]
    }
    if {$running == 0} {
        set ::all_done 1
    }
}

# pass, MISSED, or FAILED when the run or one of its figures is missing
proc judge {corner idc} {
    global status found gain_min gain_max inl_max
    if {$status($corner,$idc)} {
        return FAILED
    }
    foreach name {gain_mv_pe inl_pct} {
        if {![dict exists $found($corner,$idc) $name] || ![measure::is_number [dict get $found($corner,$idc) $name]]} {
            return FAILED
        }
    }
    set gain [dict get $found($corner,$idc) gain_mv_pe]
    set inl [dict get $found($corner,$idc) inl_pct]
    if {$gain < $gain_min || $gain > $gain_max || $inl > $inl_max} {
        return MISSED
    }
    return pass
}

# the limits that a step misses
proc missed_limits {corner idc} {
    global found gain_min gain_max inl_max
    set gain [dict get $found($corner,$idc) gain_mv_pe]
    set missed {}
    if {$gain < $gain_min || $gain > $gain_max} {
        lappend missed gain
    }
    if {[dict get $found($corner,$idc) inl_pct] > $inl_max} {
        lappend missed INL
    }
    return [join $missed " and "]
}

proc collect {pipe corner idc} {
    global output status found running outcome first_miss waiting phase failed_runs
    append output($corner,$idc) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status($corner,$idc) [catch {close $pipe}]
    set handle [open [file join [step_dir $corner $idc] console.log] w]
    puts -nonewline $handle $output($corner,$idc)
    close $handle
    set found($corner,$idc) [measure::figures_of $output($corner,$idc)]
    set outcome($corner,$idc) [judge $corner $idc]
    incr running -1
    puts "$outcome($corner,$idc) $corner at [format %.2f $idc] uA"

    # a failed run stops the search at its corner, and the whole run fails
    if {$outcome($corner,$idc) eq "FAILED"} {
        lappend failed_runs "$corner at [format %.2f $idc] uA (see [step_dir $corner $idc]/console.log)"
        set waiting($corner) {}
        set phase($corner) stopped
    } elseif {$outcome($corner,$idc) eq "MISSED"} {
        if {$first_miss($corner) eq {} || $idc < $first_miss($corner)} {
            set first_miss($corner) $idc
        }
        set waiting($corner) [lmap step $waiting($corner) {
            if {$step > $idc} continue
            set step
        }]
    }

    # when a corner has nothing queued or running, halve the gap below its first miss
    if {$phase($corner) in {coarse fine} && [llength $waiting($corner)] == 0 && ![busy $corner]} {
        set phase($corner) fine
        set step [halfway $corner]
        if {$step eq {}} {
            set phase($corner) done
        } else {
            lappend waiting($corner) $step
        }
    }
    launch
}

# the step halfway between the largest pass below the first miss and that miss, on
# the grid of the fine step, or nothing when the gap is down to the fine step
proc halfway {corner} {
    global first_miss outcome fine_step
    set miss $first_miss($corner)
    if {$miss eq {}} {
        return {}
    }
    set below {}
    foreach key [array names outcome $corner,*] {
        set idc [lindex [split $key ,] 1]
        if {$outcome($key) eq "pass" && $idc < $miss && ($below eq {} || $idc > $below)} {
            set below $idc
        }
    }
    if {$below eq {} || $miss - $below <= $fine_step + 1e-9} {
        return {}
    }
    set step [format %.2f [expr {round(($below + $miss) / 2.0 / $fine_step) * $fine_step}]]
    if {$step <= $below || $step >= $miss || [info exists outcome($corner,$step)]} {
        return {}
    }
    return $step
}

# a corner is busy while one of its runs has not finished
proc busy {corner} {
    global output outcome
    foreach key [array names output $corner,*] {
        if {![info exists outcome($key)]} {
            return 1
        }
    }
    return 0
}

# clear the corners' runs, then start
foreach corner $corners {
    file delete -force [file join $root $run_root $corner]
}
file mkdir [file join $root $run_root]
launch
vwait all_done

# table of every step, and the largest current that meets both limits
set lines {}
set problems $failed_runs
lappend lines [format "%-8s %8s %11s %8s %10s %10s %10s  %s" corner idc_ua gain_mv_pe inl_pct csa_out_v fvf_out_v sh_out_v outcome]
foreach corner $corners {
    set steps [lsort -real [lmap key [array names outcome $corner,*] {lindex [split $key ,] 1}]]
    foreach idc $steps {
        set row [list $corner [format %.2f $idc]]
        foreach name {gain_mv_pe inl_pct csa_out_v fvf_out_v sh_out_v} {
            if {[dict exists $found($corner,$idc) $name]} {
                lappend row [format %.4g [dict get $found($corner,$idc) $name]]
            } else {
                lappend row -
            }
        }
        lappend row $outcome($corner,$idc)
        lappend lines [format "%-8s %8s %11s %8s %10s %10s %10s  %s" {*}$row]
    }

    # find the largest step met below the first miss
    set verdicts [lmap idc $steps {set outcome($corner,$idc)}]
    if {[catch {measure::last_met $steps $verdicts} result]} {
        lappend problems "$corner: $result"
        continue
    }
    lassign $result largest next
    foreach idc $steps {
        if {$idc > $next && $outcome($corner,$idc) eq "pass"} {
            lappend lines "$corner meets both limits again at [format %.2f $idc] uA, above its first miss"
        }
    }
    set summary($corner) [list $largest $next]
}

lappend lines "" "limits: held gain of a 10-pe event $gain_min to $gain_max mV/pe, held-peak INL at most $inl_max% FS (50 ns setting)"
foreach corner $corners {
    if {![info exists summary($corner)]} {
        continue
    }
    lassign $summary($corner) largest next
    lappend lines [format "largest_idc_%s_ua = %.2f" $corner $largest]
    foreach idc [list $largest $next] word {at next} {
        set figures $found($corner,$idc)
        set verdict $outcome($corner,$idc)
        if {$verdict eq "MISSED"} {
            set verdict "missed [missed_limits $corner $idc]"
        }
        lappend lines [format "  %-4s %.2f uA: gain %.4g mV/pe, INL %.4g%%, csa_out %.4g V (%s)" $word $idc \
            [dict get $figures gain_mv_pe] [dict get $figures inl_pct] [dict get $figures csa_out_v] $verdict]
    }
}
jobs::finish [file join $root $run_root summary.log] $lines $problems
