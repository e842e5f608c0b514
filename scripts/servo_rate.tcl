#!/usr/bin/env tclsh
# Baseline of csa_out under 10-pe events at 100 kHz

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root sim measure.tcl]
source [file join $root scripts jobs.tcl]
source [file join $root scripts pulse_train.tcl]

set deck sim/servo_rate.sp
set run_root build/runs/servo_rate
set corner tt
set most_at_once 2

# the first 20 and 60 events from 5 us on at a mean rate of 100 kHz; the seed fixes the
# times, so the short run is the start of the long one
set seed 11
set rate 100e3
set start 5e-6
set charge [expr {10 * 160e-15}]
set counts {events20 20 events60 60}
set tail 20e-6

set handle [open $deck]
set deck_text [read $handle]
close $handle

# write each run's pulse train and deck into its folder
file delete -force $run_root
set job_list {}
foreach {name count} $counts {
    set dir [file join $root $run_root $name]
    file mkdir $dir
    set times {}
    for {set span 100e-6} {[llength $times] < $count} {set span [expr {2 * $span}]} {
        set times [pulse_train::times $seed $rate $start $span]
    }
    set times [lrange $times 0 [expr {$count - 1}]]
    pulse_train::write [file join $dir events.pwl] [file join $dir events.txt] Ievents $times $charge \
        "[llength $times] events of 10 pe, mean rate 100 kHz, seed $seed"
    puts "$name: [llength $times] events up to [format %.1f [expr {[lindex $times end] * 1e6}]] us"
    set stop [format %.6g [expr {[lindex $times end] + $tail}]]
    set text [string map [list "\n.include EVENTS\n" "\n.include [file join $dir events.pwl]\n"] $deck_text]
    regsub -line {\mt_stop=\S+} $text "t_stop=$stop" text
    set path [file join $dir servo_rate.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    lappend job_list [list $name $path $corner $dir]
}

set results [jobs::run_all $job_list $most_at_once]

# summary of both runs, then the events of each
set names {events idle_v before_first_mv before_max_mv before_min_mv top_max_mv before_last_mv top_last_mv
    before_mean_last10_mv top_mean_last10_mv quiet_events quiet_before_mean_mv quiet_before_max_mv
    quiet_before_min_mv quiet_top_mean_mv quiet_top_max_mv quiet_sh_before_max_mv tail_top_mv end_mv gate_idle_v gate_end_v}
set lines {}
set problems {}
foreach {name count} $counts {
    set dir [file join $root $run_root $name]
    if {[catch {jobs::figures $results $name $dir} found]} {
        lappend problems $found
        continue
    }
    lappend lines "$name at $corner, analysis [format %.0f [jobs::analysis_seconds $dir]] s of CPU"
    foreach figure $names {
        set value -
        if {[dict exists $found $figure]} {
            set value [dict get $found $figure]
        }
        lappend lines [format "  %-24s %s" $figure $value]
    }
    set handle [open [file join $dir baselines.txt]]
    lappend lines [string trimright [read $handle]] ""
    close $handle
}
lappend lines "before: csa_out 5 ns before the event, top: highest csa_out since the previous event, both against idle_v" \
    "quiet: events after a gap of at least 20 us; sh_before: sh_out 5 ns before the event against its idle level"
jobs::finish [file join $root $run_root summary.log] $lines $problems
