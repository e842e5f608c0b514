# Single-sample readout of events at random times

namespace eval readout {}

# HOLD delay after an event, late enough for the slowest peak of each code
proc readout::hold_delay {code} {
    if {![string is integer -strict $code] || $code < 1 || $code > 7} {
        error "code '$code' is not 1 to 7"
    }
    return [expr {300 + 100 * $code}]
}

# Read cycles for event times in ns, in rising order. An event that finds the channel
# idle starts a cycle (HOLD after the peak, a sample 80 ns later, then 200 ns of RESET),
# and the events within that dead time add their charge only. Returns {items caught}:
# the items {time kind value} in time order, with the samples named held0, held1 and
# so on, and the times of the events that were read.
proc readout::schedule {times code charge} {
    set delay [hold_delay $code]
    set busy_until -1e300
    set previous -1e300
    set items {}
    set caught {}
    foreach time $times {
        if {![string is double -strict $time]} {
            error "event time '$time' is not a number"
        }
        if {$time < $previous} {
            error "event times go back from $previous to $time ns"
        }
        set previous $time
        lappend items [list $time event $charge]

        # the trigger ignores events within the dead time
        if {$time < $busy_until} {
            continue
        }
        set hold [expr {$time + $delay}]
        lappend items [list $hold hold 1] [list [expr {$hold + 80}] sample held[llength $caught]] \
            [list [expr {$hold + 100}] reset 1] [list [expr {$hold + 100}] hold 0] \
            [list [expr {$hold + 300}] reset 0]
        lappend caught $time
        set busy_until [expr {$hold + 300}]
    }
    return [list [lsort -real -index 0 $items] $caught]
}

# Corners of one pin's waveform from the items {time kind level} of a schedule, with
# 1 ns edges from a first level: {time level ...}, times in ns
proc readout::edges {items kind first} {
    set points [list 0.0 $first]
    set level $first
    foreach item $items {
        lassign $item time item_kind value
        if {$item_kind ne $kind || $value == $level} {
            continue
        }
        if {$time < [lindex $points end-1]} {
            error "$kind goes back to $time ns"
        }
        lappend points $time $level [expr {$time + 1.0}] $value
        set level $value
    }
    return $points
}

# held heights above the pedestal against an isolated one, in percent
proc readout::errors {helds pedestal reference} {
    if {![string is double -strict $reference] || $reference == 0} {
        error "reference height '$reference' is not a number other than zero"
    }
    lmap held $helds {
        if {![string is double -strict $held]} {
            error "held value '$held' is not a number"
        }
        expr {($held - $pedestal - $reference) / $reference * 100.0}
    }
}

# how many errors lie within a bound of zero, either sign
proc readout::within {errors bound} {
    set count 0
    foreach error $errors {
        if {abs($error) <= $bound} {
            incr count
        }
    }
    return $count
}
