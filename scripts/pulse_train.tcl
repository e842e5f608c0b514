# Poisson pulse trains for the SiPM input

namespace eval pulse_train {}

# event times at a mean rate from start to stop, from a fixed seed
proc pulse_train::times {seed rate start stop} {
    expr {srand($seed)}
    set times {}
    set t $start
    while {$t < $stop} {
        lappend times $t
        set t [expr {$t - log(1.0 - rand()) / $rate}]
    }
    return $times
}

# PWL points of one triangle per event, 1 ns up and 2 ns down, of the given charge each.
# Triangles that overlap are summed, so close events keep their charge.
proc pulse_train::points {times charge} {
    set rise 1e-9
    set width 3e-9
    set peak [expr {2.0 * $charge / $width}]

    # collect the corners of every triangle
    set corners {}
    foreach t $times {
        lappend corners $t [expr {$t + $rise}] [expr {$t + $width}]
    }
    set corners [lsort -real $corners]

    # sum the triangles at each corner
    set points [list [format %.12e 0] 0]
    set first 0
    set count [llength $times]
    foreach corner $corners {
        set text [format %.12e $corner]
        if {$text eq [lindex $points end-1]} {
            continue
        }
        while {$first < $count && [lindex $times $first] + $width < $corner} {
            incr first
        }
        set value 0.0
        for {set index $first} {$index < $count && [lindex $times $index] <= $corner} {incr index} {
            set age [expr {$corner - [lindex $times $index]}]
            if {$age <= $rise} {
                set value [expr {$value + $peak * $age / $rise}]
            } elseif {$age < $width} {
                set value [expr {$value + $peak * ($width - $age) / ($width - $rise)}]
            }
        }
        lappend points $text [format %.9e $value]
    }
    return $points
}

# write a PWL current source from cath into sipm, and the event times one to a line
proc pulse_train::write {pwl_path times_path name times charge note} {
    set points [pulse_train::points $times $charge]
    set handle [open $pwl_path w]
    puts $handle "* $note, written by scripts/pulse_train.tcl"
    puts $handle "$name cath sipm pwl("
    foreach {t value} $points {
        puts $handle "+ $t $value"
    }
    puts $handle "+ )"
    close $handle

    set handle [open $times_path w]
    foreach t $times {
        puts $handle [format %.12e $t]
    }
    close $handle
}
