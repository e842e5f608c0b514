# Plain deck runs, a few at a time

namespace eval jobs {
    variable running 0
    variable queue {}
    variable results [dict create]
    variable started [dict create]
    variable here [file dirname [file normalize [info script]]]
}

# run every job {name deck corner run_dir} through run_deck.tcl with the extracted view,
# at most most_at_once together: {name {status output seconds} ...}
proc jobs::run_all {job_list most_at_once} {
    variable here
    set commands {}
    foreach job $job_list {
        lassign $job name deck corner run_dir
        lappend commands $name [list tclsh [file join $here run_deck.tcl] $deck $corner $run_dir extracted]
    }
    return [run_commands $commands $most_at_once]
}

# run every command of {name command ...}, at most most_at_once together:
# {name {status output seconds} ...}
proc jobs::run_commands {commands most_at_once} {
    variable queue $commands
    variable results [dict create]
    variable running 0
    variable limit $most_at_once
    launch
    if {$running > 0} {
        vwait [namespace current]::finished
    }
    return $results
}

proc jobs::launch {} {
    variable queue
    variable running
    variable limit
    variable started
    while {$running < $limit && [llength $queue] > 0} {
        set queue [lassign $queue name command]
        incr running
        puts "start $name"
        set pipe [open |[concat $command [list 2>@1]] r]
        fconfigure $pipe -blocking 0
        dict set started $name [clock milliseconds]
        set ::jobs::output($name) ""
        fileevent $pipe readable [list [namespace current]::collect $pipe $name]
    }
}

proc jobs::collect {pipe name} {
    variable running
    variable results
    variable started
    variable queue
    append ::jobs::output($name) [read $pipe]
    if {![eof $pipe]} {
        return
    }
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe}]
    set seconds [expr {([clock milliseconds] - [dict get $started $name]) / 1000.0}]
    dict set results $name [list $status $::jobs::output($name) $seconds]
    incr running -1
    puts "[expr {$status ? "FAILED" : "done"}] $name after [format %.0f $seconds] s"
    launch
    if {$running == 0 && [llength $queue] == 0} {
        set [namespace current]::finished 1
    }
}

# ngspice's own analysis time from a run log, the sum over its analyses
proc jobs::analysis_seconds {run_dir} {
    set handle [open [file join $run_dir run.log]]
    set log [read $handle]
    close $handle
    set total 0.0
    foreach {- seconds} [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)} $log] {
        set total [expr {$total + $seconds}]
    }
    return $total
}

# the figures of one finished job, its output kept in dir/console.log; a failed job is an error
proc jobs::figures {results name dir} {
    lassign [dict get $results $name] status output
    set handle [open [file join $dir console.log] w]
    puts -nonewline $handle $output
    close $handle
    if {$status} {
        error "$name failed, see $dir/console.log"
    }
    return [measure::figures_of $output]
}

# print the summary and its problems, keep it in path, and exit non-zero on a problem
proc jobs::finish {path lines problems} {
    if {[llength $problems] > 0} {
        lappend lines "" "problems:"
        foreach item $problems {
            lappend lines "  $item"
        }
    }
    puts ""
    puts [join $lines \n]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    exit [expr {[llength $problems] > 0}]
}
