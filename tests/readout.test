# Readout schedule tests

package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file join [file dirname [file normalize [info script]]] .. build tests]
source [file join [file dirname [info script]] .. scripts readout.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# items of one kind as {time value ...}
proc items_of {items kind} {
    set found {}
    foreach item $items {
        if {[lindex $item 1] eq $kind} {
            lappend found [lindex $item 0] [lindex $item 2]
        }
    }
    return $found
}

test hold-delay {HOLD follows the event by 500 ns at code 2 and 1000 ns at code 7} -body {
    list [readout::hold_delay 2] [readout::hold_delay 7]
} -result {500 1000}

test hold-delay-code {code 8 has no HOLD delay} -body {
    readout::hold_delay 8
} -returnCodes error -match glob -result {*code '8' is not 1 to 7*}

# At code 2 the channel is busy for 800 ns after a caught event: the event at 500 ns
# falls in the dead time of the one at 0 and is not read, the one at 900 ns is
test schedule-dead-time {an event in the dead time adds charge but is not read} -body {
    lassign [readout::schedule {0 500 900} 2 10] items caught
    list $caught [items_of $items event] [items_of $items sample] [items_of $items hold]
} -result {{0 900} {0 10 500 10 900 10} {580 held0 1480 held1} {500 1 600 0 1400 1 1500 0}}

test schedule-reset {RESET is asserted 100 ns after HOLD and released 200 ns later} -body {
    lassign [readout::schedule {1000} 7 10] items caught
    items_of $items reset
} -result {2100 1 2300 0}

test schedule-order {the items come in time order} -body {
    lassign [readout::schedule {0 790 800 5000} 2 10] items caught
    set times [lmap item $items {lindex $item 0}]
    list $caught [expr {$times eq [lsort -real $times]}]
} -result {{0 800 5000} 1}

test schedule-backwards {event times that go back fail} -body {
    readout::schedule {0 900 500} 2 10
} -returnCodes error -match glob -result {*go back from 900 to 500*}

test schedule-garbled {a garbled event time fails} -body {
    readout::schedule {0 9O0} 2 10
} -returnCodes error -match glob -result {*'9O0' is not a number*}

# HOLD rises at 500 and 1400 ns and falls at 600 and 1500 ns, each edge 1 ns long
test edges-hold {HOLD's corners follow its read cycles} -body {
    lassign [readout::schedule {0 500 900} 2 10] items caught
    readout::edges $items hold 0
} -result {0.0 0 500 0 501.0 1 600 1 601.0 0 1400 0 1401.0 1 1500 1 1501.0 0}

test edges-level {an item that keeps the level adds no edge} -body {
    readout::edges {{300 reset 0} {1100 reset 1} {1200 reset 1} {1300 reset 0}} reset 1
} -result {0.0 1 300 1 301.0 0 1100 0 1101.0 1 1300 1 1301.0 0}

test edges-backwards {an edge before the last one fails} -body {
    readout::edges {{300 reset 0} {200 reset 1}} reset 1
} -returnCodes error -match glob -result {*reset goes back to 200 ns*}

# 0.101 V above a pedestal of 0.9 V against 0.1 V is 1% high, 0.098 V is 2% low
test errors-known {errors against the isolated height keep their sign} -body {
    lassign [readout::errors {1.001 0.998 1.0} 0.9 0.1] high low equal
    list [near $high 1.0 1e-9] [near $low -2.0 1e-9] [near $equal 0.0 1e-9]
} -result {1 1 1}

test errors-garbled {a garbled held value fails} -body {
    readout::errors {1.0 x} 0.9 0.1
} -returnCodes error -match glob -result {*held value 'x' is not a number*}

test errors-reference {a zero reference fails} -body {
    readout::errors {1.0} 0.9 0
} -returnCodes error -match glob -result {*not a number other than zero*}

test within-both-signs {errors of either sign within the bound count, in any order} -body {
    list [readout::within {-1.0 0.5 1.2 -3 0.99} 1.0] [readout::within {0.99 -3 1.2 0.5 -1.0} 1.0]
} -result {3 3}

cleanupTests
