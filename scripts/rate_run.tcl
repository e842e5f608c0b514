#!/usr/bin/env tclsh
# Held values at 100 kHz, transistors against the model

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root sim measure.tcl]
source [file join $root scripts jobs.tcl]
source [file join $root scripts pulse_train.tcl]
source [file join $root scripts readout.tcl]
source [file join $root model runner.tcl]

set deck sim/rate_run.sp
set run_root [file join $root build runs rate_run]
set results [file join $root doc results]
set corner tt
set codes {2 7}
set most_at_once 2

# An isolated event at 500 ns sets the reference height. Then 20 events from 20 us on at
# a mean rate of 100 kHz, their times fixed by the seed.
set seed 11
set rate 100e3
set start 20e-6
set count 20
set charge 10
set isolated_ns 500.0
set pedestal_ns 480.0
set tail_ns 1000.0

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# PWL sources of RESET and HOLD for ngspice, RESET asserted up to 300 ns
proc write_controls {path items} {
    set items [concat [list {300 reset 0}] $items]
    set lines [list "* RESET and HOLD of every read cycle, written by scripts/rate_run.tcl"]
    foreach {name node kind first} {Vreset reset_drive reset 1 Vhold hold_drive hold 0} {
        lappend lines "$name $node 0 pwl("
        foreach {time level} [readout::edges $items $kind $first] {
            lappend lines [format "+ %.3fn %s" $time [expr {$level ? "{vdd}" : 0}]]
        }
        lappend lines "+ )"
    }
    write_file $path [join $lines \n]\n
}

# the same read cycles as a model stimulus, with a probe as each read event arrives
proc write_stimulus {path code items caught} {
    global pedestal_ns tail_ns
    for {set index 0} {$index < [llength $caught]} {incr index} {
        lappend items [list [lindex $caught $index] probe p$index]
    }
    set lines [list "code 0 $code" "gain 0 0" "reset 0 1" "reset 300 0" "sample $pedestal_ns before"]
    foreach item [lsort -real -index 0 $items] {
        lassign $item time kind value
        lappend lines [format "%s %.3f %s" $kind $time $value]
    }
    lappend lines [format "end %.3f" [expr {[lindex [lsort -real -index 0 $items] end 0] + $tail_ns}]]
    write_file $path [join $lines \n]\n
}

file delete -force $run_root
file mkdir $run_root $results

# model parameters at the corner, one ngspice before the transistor runs
set params_dir [file join $run_root params]
puts "rate_run: model parameters at $corner in $params_dir"
if {[catch {exec tclsh [file join $root model bench.tcl] $corner $params_dir params > [file join $run_root params.log] 2>@1}]} {
    puts stderr "rate_run: the parameter bench failed, see [file join $run_root params.log]"
    exit 1
}
set params_path [file join $params_dir params.txt]

# event times, the isolated one first
set times {}
for {set span 100e-6} {[llength $times] < $count} {set span [expr {2 * $span}]} {
    set times [pulse_train::times $seed $rate $start [expr {$start + $span}]]
}
set times [lrange $times 0 [expr {$count - 1}]]
set times_ns [concat $isolated_ns [lmap time $times {expr {$time * 1e9}}]]
puts [format "rate_run: %d events from %.1f to %.1f us, seed %d" [llength $times] [expr {$start * 1e6}] \
          [expr {[lindex $times end] * 1e6}] $seed]

# one deck, stimulus and schedule for each code
set handle [open $deck]
set deck_text [read $handle]
close $handle
set job_list {}
foreach code $codes {
    set dir [file join $run_root code$code]
    file mkdir $dir
    lassign [readout::schedule $times_ns $code $charge] items caught
    set schedule($code) [list $items $caught]
    pulse_train::write [file join $dir events.pwl] [file join $dir events.txt] Ievents \
        [lmap time $times_ns {expr {$time * 1e-9}}] [expr {$charge * 160e-15}] \
        "[llength $times_ns] events of $charge pe, mean rate 100 kHz after the first, seed $seed"
    write_controls [file join $dir controls.spice] $items
    write_stimulus [file join $dir model.stim] $code $items $caught
    set stop [format %.6gu [expr {([lindex $items end 0] + $tail_ns) * 1e-3}]]
    set text [string map [list "\n.include EVENTS\n" "\n.include [file join $dir events.pwl]\n" \
                              "\n.include CONTROLS\n" "\n.include [file join $dir controls.spice]\n"] $deck_text]
    if {![regsub -line {\mcode=\S+} $text "code=$code" text] || ![regsub -line {\mt_stop=\S+} $text "t_stop=$stop" text]} {
        error "$deck has no code or t_stop parameter"
    }
    write_file [file join $dir rate_run.sp] $text
    puts "rate_run: code $code reads [llength $caught] of [llength $times_ns] events, run to $stop"
    lappend job_list [list code$code [file join $dir rate_run.sp] $corner $dir]
}

# the transistor runs, then the model on the same events
set transistor_results [jobs::run_all $job_list $most_at_once]
set executable [model::build verilator [file join $run_root verilator]]

set rows [list "# written by scripts/rate_run.tcl: transistors (sim/rate_run.sp, band-pass stage extracted) and behavioural model (verilator, parameters from model/bench.tcl), $corner, $charge pe events, seed $seed; event 0 is the isolated one"]
lappend rows "code,event,time_us,previous_us,next_us,transistor_mv,model_mv,difference_mv,transistor_error_pct,model_error_pct,transistor_hold_mv,model_hold_mv"
set summary {}
set problems {}
foreach code $codes {
    set dir [file join $run_root code$code]
    if {[catch {jobs::figures $transistor_results code$code $dir} message]} {
        lappend problems $message
        continue
    }
    lassign $schedule($code) items caught

    # transistors: OUT at each sample and the holder's reference before each event
    set table [measure::read_table [file join $dir rate_run.txt]]
    set table_times [measure::column $table time]
    set output [measure::column $table output]
    set reference [measure::column $table reference]
    set pedestal [measure::value_at $table_times $output [expr {$pedestal_ns * 1e-9}]]
    set reference_idle [measure::value_at $table_times $reference [expr {$pedestal_ns * 1e-9}]]
    set transistor_helds {}
    set transistor_holds {}
    foreach item $items {
        lassign $item time kind value
        if {$kind eq "sample"} {
            lappend transistor_helds [measure::value_at $table_times $output [expr {$time * 1e-9}]]
        }
    }
    foreach time $caught {
        lappend transistor_holds [expr {([measure::value_at $table_times $reference [expr {($time - 5) * 1e-9}]] - $reference_idle) * 1e3}]
    }

    # model on the same stimulus
    set figures [model::run verilator $executable $params_path [file join $dir model.stim]]
    set model_pedestal [dict get $figures before]
    set model_helds {}
    set model_holds {}
    for {set index 0} {$index < [llength $caught]} {incr index} {
        lappend model_helds [dict get $figures held$index]
        lappend model_holds [expr {[dict get $figures p${index}_blh] * 1e3}]
    }

    # heights and errors against the isolated event of each
    set transistor_reference [expr {[lindex $transistor_helds 0] - $pedestal}]
    set model_reference [expr {[lindex $model_helds 0] - $model_pedestal}]
    set transistor_errors [readout::errors $transistor_helds $pedestal $transistor_reference]
    set model_errors [readout::errors $model_helds $model_pedestal $model_reference]
    set differences {}
    for {set index 0} {$index < [llength $caught]} {incr index} {
        set time [lindex $caught $index]
        set position [lsearch -exact -real $times_ns $time]
        set previous [expr {$position > 0 ? ($time - [lindex $times_ns $position-1]) / 1e3 : ""}]
        set next [expr {$position < [llength $times_ns] - 1 ? ([lindex $times_ns $position+1] - $time) / 1e3 : ""}]
        set transistor_height [expr {([lindex $transistor_helds $index] - $pedestal) * 1e3}]
        set model_height [expr {([lindex $model_helds $index] - $model_pedestal) * 1e3}]
        lappend differences [expr {$model_height - $transistor_height}]
        lappend rows [format "%d,%d,%.3f,%s,%s,%.3f,%.3f,%+.3f,%+.3f,%+.3f,%+.3f,%+.3f" $code $index [expr {$time / 1e3}] \
                          [expr {$previous eq "" ? "" : [format %.3f $previous]}] [expr {$next eq "" ? "" : [format %.3f $next]}] \
                          $transistor_height $model_height [lindex $differences end] \
                          [lindex $transistor_errors $index] [lindex $model_errors $index] \
                          [lindex $transistor_holds $index] [lindex $model_holds $index]]
    }

    # share within 1% of the isolated event, the isolated one left out
    set read [expr {[llength $caught] - 1}]
    set transistor_within [readout::within [lrange $transistor_errors 1 end] 1.0]
    set model_within [readout::within [lrange $model_errors 1 end] 1.0]
    lappend summary [format "code %d: %d events read after the isolated one, within 1%%: transistors %d, model %d; isolated height transistors %.2f mV, model %.2f mV; model minus transistors at most %+.3f mV" \
                         $code $read $transistor_within $model_within [expr {$transistor_reference * 1e3}] \
                         [expr {$model_reference * 1e3}] [measure::largest_magnitude [lrange $differences 1 end]]]
    lappend summary "  transistor analysis [format %.0f [jobs::analysis_seconds $dir]] s of CPU"
}
if {[llength $problems] == 0} {
    write_file [file join $results rate_run.csv] [join $rows \n]\n
    lappend summary "wrote doc/results/rate_run.csv"
}
jobs::finish [file join $run_root summary.log] $summary $problems
