# Model parameter measurement tests

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. sim measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# response of a known rational function on a log grid
proc response {numerator denominator {from 1e4} {decades 4}} {
    set freqs {}
    set values {}
    for {set index 0} {$index <= 20 * $decades} {incr index} {
        set f [expr {$from * 10 ** ($index / 20.0)}]
        lappend freqs $f
        lappend values [measure::rational_value $numerator $denominator $f]
    }
    return [list $freqs $values]
}

proc coefficient {terms power} {
    foreach {key value} $terms {
        if {$key == $power} {
            return $value
        }
    }
    error "no power $power"
}

# rational value
test rational-value-pole {a 50 ns pole is 3 dB down and -45 deg at its corner} -body {
    set f [expr {1.0 / (2 * acos(-1) * 50e-9)}]
    lassign [measure::rational_value {0 1.0} {1 50.0} $f] re im
    list [near [expr {hypot($re, $im)}] [expr {sqrt(0.5)}] 1e-9] [near [expr {atan2($im, $re)}] [expr {-acos(-1) / 4}] 1e-9]
} -result {1 1}

# rational fit
test rational-fit-lowpass {two real poles and a zero come back} -body {
    lassign [response {0 0.98 1 0.8} {1 45.0 2 15.0 3 3.7}] freqs values
    lassign [measure::rational_fit $freqs $values {0 1} 3] numerator denominator worst
    list [near [coefficient $numerator 0] 0.98 1e-6] [near [coefficient $numerator 1] 0.8 1e-5] \
        [near [coefficient $denominator 1] 45.0 1e-5] [near [coefficient $denominator 3] 3.7 1e-5] [expr {$worst < 1e-6}]
} -result {1 1 1 1 1}

test rational-fit-bandpass {an inverting band-pass keeps its sign and complex poles} -body {
    lassign [response {1 -350.0} {1 100.2 2 2505.0 3 4.0 4 0.5}] freqs values
    lassign [measure::rational_fit $freqs $values {1 2} 4] numerator denominator worst
    list [near [coefficient $numerator 1] -350.0 1e-4] [near [coefficient $numerator 2] 0.0 1e-4] \
        [near [coefficient $denominator 2] 2505.0 1e-3] [near [coefficient $denominator 4] 0.5 1e-5] [expr {$worst < 1e-6}]
} -result {1 1 1 1 1}

test rational-fit-too-simple {a one-pole fit of a two-pole response reports its miss} -body {
    lassign [response {0 1.0} {1 60.0 2 500.0}] freqs values
    lassign [measure::rational_fit $freqs $values {0} 1] numerator denominator worst
    expr {$worst > 5}
} -result 1

test rational-fit-garbled {a response that is not a complex pair fails} -body {
    measure::rational_fit {1e4 1e5 1e6} {{1 0} {1 x} {0.5 0.5}} {0} 1
} -returnCodes error -match glob -result {*not a complex pair*}

test rational-fit-short {too few frequencies for the coefficients fail} -body {
    measure::rational_fit {1e5} {{1 0}} {0 1} 3
} -returnCodes error -match glob -result {*at least 2*}

test rational-fit-count {responses must match the frequencies} -body {
    measure::rational_fit {1e4 1e5 1e6} {{1 0} {1 0}} {0} 1
} -returnCodes error -match glob -result {*3 frequencies against 2 responses*}

# stability of a fitted denominator
test stable-known {left-half-plane polynomials pass} -body {
    list [measure::stable {1 2.0}] [measure::stable {1 3.0 2 2.0}] [measure::stable {1 100.2 2 2505.0 3 4.0 4 0.5}]
} -result {1 1 1}

test stable-right-half {a pole in the right half plane fails, real or complex} -body {
    # 1 + s + s^2 + s^3 + s^4 has roots at 0.31 +- 0.95j
    list [measure::stable {1 -2.0}] [measure::stable {1 -1.0 2 2.0}] [measure::stable {1 1.0 2 1.0 3 1.0 4 1.0}]
} -result {0 0 0}

test stable-fifth {a fitted fifth order with poles at 0.05 +- 1.25j fails} -body {
    measure::stable {1 127.8 2 4290.0 3 7707.5 4 2212.8 5 5102.0}
} -result 0

test stable-garbled {terms out of order fail} -body {
    measure::stable {2 1.0 1 3.0}
} -returnCodes error -match glob -result {*rising powers*}

# crossing time
test crossing-rising {a ramp crosses 0.5 at 0.5} -body {
    near [measure::crossing_time {0 1 2} {0 1 2} 0.5 0] 0.5 1e-12
} -result 1

test crossing-falling {a falling ramp is found after its start} -body {
    near [measure::crossing_time {0 1 2 3} {0 2 1 0} 0.5 1] 2.5 1e-12
} -result 1

test crossing-none {a level never reached fails} -body {
    measure::crossing_time {0 1 2} {0 1 2} 5 0
} -returnCodes error -match glob -result {*never crosses*}

# clip points
test clip-points-known {a falling transfer that clips at +0.3 and -0.5} -body {
    set xs {}
    set ys {}
    for {set index -20} {$index <= 20} {incr index} {
        set x [expr {$index * 0.1}]
        lappend xs $x
        lappend ys [expr {0.5 + max(-0.5, min(0.3, -0.5 * $x))}]
    }
    lassign [measure::clip_points $xs $ys] below above
    list [near $below 0.3 1e-9] [near $above -0.5 1e-9]
} -result {1 1}

test clip-points-rising {a rising transfer keeps its signs} -body {
    set xs {}
    set ys {}
    for {set index -20} {$index <= 20} {incr index} {
        set x [expr {$index * 0.1}]
        lappend xs $x
        lappend ys [expr {max(-0.2, min(0.6, 0.5 * $x))}]
    }
    lassign [measure::clip_points $xs $ys] below above
    list [near $below -0.2 1e-9] [near $above 0.6 1e-9]
} -result {1 1}

test clip-points-no-clip {a straight line never halves its slope} -body {
    measure::clip_points {-2 -1 0 1 2} {-2 -1 0 1 2}
} -returnCodes error -match glob -result {*never halves*}

test clip-points-unsorted {x values must rise} -body {
    measure::clip_points {-2 -1 0 2 1} {0 0 0 0 0}
} -returnCodes error -match glob -result {*must rise*}

# follower that only rises
test tracked-peak-step {a step held for two time constants reaches 1 - 1/e^2} -body {
    set times {}
    set values {}
    for {set index 0} {$index <= 2000} {incr index} {
        lappend times [expr {$index * 0.01}]
        lappend values [expr {$index == 0 ? 0.0 : 1.0}]
    }
    near [measure::tracked_peak $times $values 10.0] [expr {1 - exp(-2)}] 2e-3
} -result 1

test tracked-peak-hold {a falling input leaves the follower at its top} -body {
    measure::tracked_peak {0 1 2 3} {0 1 0.5 0} 1e-9
} -result 1.0

test tracked-peak-tau {a zero time constant fails} -body {
    measure::tracked_peak {0 1 2} {0 1 0} 0
} -returnCodes error -match glob -result {*must be positive*}

test tracked-peak-garbled {a word among the samples fails} -body {
    measure::tracked_peak {0 1 2} {0 x 0} 1.0
} -returnCodes error -match glob -result {*not a number*}

# polynomial fit
test polynomial-fit-cubic {a cubic through zero comes back from the row's charges} -body {
    set xs {1 2 5 10 20 30 40 50}
    set ys {}
    foreach x $xs {
        lappend ys [expr {8e-3 * $x + 4e-6 * $x ** 2 - 3e-8 * $x ** 3}]
    }
    lassign [measure::polynomial_fit $xs $ys {1 2 3}] terms worst
    lassign $terms linear square cube
    list [near $linear 8e-3 1e-15] [near $square 4e-6 1e-16] [near $cube -3e-8 1e-18] [expr {abs($worst) < 1e-15}]
} -result {1 1 1 1}

test polynomial-fit-constant {a constant term and a square come back} -body {
    lassign [measure::polynomial_fit {0.05 0.1 0.2 0.3 0.4} {0.049125 0.0995 0.201 0.3035 0.407} {0 1 2}] terms
    lassign $terms constant linear square
    # -0.001 + u + 0.05 u^2 at every point
    list [near $constant -0.001 1e-9] [near $linear 1.0 1e-8] [near $square 0.05 1e-7]
} -result {1 1 1}

# y = 2x + 1 with the middle point 0.5 high: the line rises by 0.1 everywhere, so the
# middle point is 0.4 off and every other one 0.1 off
test polynomial-fit-worst {the worst residual keeps its sign, in either order} -body {
    set up [measure::polynomial_fit {0 1 2 3 4} {1 3 5.5 7 9} {0 1}]
    set reversed [measure::polynomial_fit {4 3 2 1 0} {9 7 5.5 3 1} {0 1}]
    set down [measure::polynomial_fit {0 1 2 3 4} {1 3 4.5 7 9} {0 1}]
    list [near [lindex $up 1] 0.4 1e-12] [near [lindex $reversed 1] 0.4 1e-12] [near [lindex $down 1] -0.4 1e-12]
} -result {1 1 1}

test polynomial-fit-garbled {a word among the values fails} -body {
    measure::polynomial_fit {1 2 3 4} {1 2 x 4} {0 1}
} -returnCodes error -match glob -result {*'x' is not a number*}

test polynomial-fit-missing {no values at all fail} -body {
    measure::polynomial_fit {} {} {1 2}
} -returnCodes error -match glob -result {*at least 3*}

test polynomial-fit-short {as many points as terms leave nothing to check the fit} -body {
    measure::polynomial_fit {1 2 3} {1 4 9} {1 2 3}
} -returnCodes error -match glob -result {*at least 4*}

test polynomial-fit-powers {a repeated or negative power fails} -body {
    list [catch {measure::polynomial_fit {1 2 3 4} {1 2 3 4} {1 1}} first] $first \
        [catch {measure::polynomial_fit {1 2 3 4} {1 2 3 4} {-1 1}} second] $second
} -match glob -result {1 *repeat* 1 *not a whole number*}

# worse of two simulators
test largest-signed-order {the value farthest from zero keeps its sign, in either order} -body {
    list [measure::largest_signed {0.5 -1.5}] [measure::largest_signed {-1.5 0.5}] \
        [measure::largest_signed {1.2 0.4}] [measure::largest_signed {0.4 -1.2 0.3}]
} -result {-1.5 -1.5 1.2 -1.2}

test largest-signed-garbled {a word among the values fails} -body {
    measure::largest_signed {0.5 high}
} -returnCodes error -match glob -result {*'high' is not a number*}

test largest-signed-empty {no values fail} -body {
    measure::largest_signed {}
} -returnCodes error -match glob -result {*at least 1*}

test largest-magnitude-order {the larger error wins in either order} -body {
    list [measure::largest_magnitude {0.5 -1.5}] [measure::largest_magnitude {-1.5 0.5}] \
        [measure::largest_magnitude {1.2 0.4}] [measure::largest_magnitude {0.4 1.2}]
} -result {1.5 1.5 1.2 1.2}

test largest-magnitude-garbled {a missing figure fails} -body {
    measure::largest_magnitude {0.5 nan}
} -returnCodes error -match glob -result {*not a number*}

test largest-magnitude-empty {no figure at all fails} -body {
    measure::largest_magnitude {}
} -returnCodes error -match glob -result {*at least 1*}

# logistic step of the servo's hold current against csa_out
proc logistic_curve {low high centre width} {
    set xs {}
    set ys {}
    for {set index -40} {$index <= 40} {incr index} {
        set x [expr {$index * 1e-3}]
        lappend xs $x
        lappend ys [expr {$low + ($high - $low) / (1.0 + exp(-($x - $centre) / $width))}]
    }
    return [list $xs $ys]
}

test logistic-known {a known step gives its ends, centre and width} -body {
    lassign [logistic_curve -1e-9 29e-9 0.01 0.0035] xs ys
    lassign [measure::logistic_fit $xs $ys] low high centre width
    list [near $low -1e-9 1e-12] [near $high 29e-9 3e-11] [near $centre 0.01 1e-4] [near $width 0.0035 3.5e-5]
} -result {1 1 1 1}

test logistic-order {points in any order give the same fit} -body {
    lassign [logistic_curve -1e-9 29e-9 0.01 0.0035] xs ys
    set forward [measure::logistic_fit $xs $ys]
    set backward [measure::logistic_fit [lreverse $xs] [lreverse $ys]]
    expr {$forward eq $backward}
} -result 1

test logistic-falling {a falling curve fails} -body {
    lassign [logistic_curve -1e-9 29e-9 0.01 0.0035] xs ys
    measure::logistic_fit $xs [lmap y $ys {expr {-$y}}]
} -returnCodes error -result {the curve does not rise}

test logistic-unfinished {a curve cut off before its top fails} -body {
    lassign [logistic_curve -1e-9 29e-9 0.03 0.0035] xs ys
    measure::logistic_fit $xs $ys
} -returnCodes error -result {the curve does not reach its high end}

test logistic-garbled {a value that is not a number fails} -body {
    measure::logistic_fit {0 1 2 3 4} {0 0 1x 2 2}
} -returnCodes error -result {'1x' is not a number}

test logistic-short {four points are not enough} -body {
    measure::logistic_fit {0 1 2 3} {0 0 1 1}
} -returnCodes error -result {need at least 5 points, got 4}

# push of the baseline holder against sh_out's offset: 90 nA less a leak of 1.7 nA,
# half the push at -4 mV, 2.2 mV wide, so push and leak balance at
# -4 mV + 2.2 mV ln(90 / 1.7 - 1) = +4.69 mV
proc push_curve {push leak centre width} {
    set offsets {}
    set currents {}
    for {set index -160} {$index <= 100} {incr index} {
        set offset [expr {$index * 0.25e-3}]
        lappend offsets $offset
        lappend currents [expr {$push / (1.0 + exp(($offset - $centre) / $width)) - $leak}]
    }
    return [list $offsets $currents]
}

test push-fit-known {a known push gives its span, leak, width, centre and rest} -body {
    lassign [push_curve 90e-9 1.7e-9 -4e-3 2.2e-3] offsets currents
    lassign [measure::push_fit $offsets $currents] push leak width centre rest
    list [near $push 90e-9 1e-11] [near $leak 1.7e-9 1e-12] [near $width 2.2e-3 2.2e-5] \
        [near $centre -4e-3 2e-5] [near $rest [expr {-4e-3 + 2.2e-3 * log(90 / 1.7 - 1)}] 5e-5]
} -result {1 1 1 1 1}

test push-fit-order {points in any order give the same push} -body {
    lassign [push_curve 90e-9 1.7e-9 -4e-3 2.2e-3] offsets currents
    expr {[measure::push_fit $offsets $currents] eq [measure::push_fit [lreverse $offsets] [lreverse $currents]]}
} -result 1

test push-fit-swapped {a push that rises with the offset fails} -body {
    lassign [push_curve 90e-9 1.7e-9 -4e-3 2.2e-3] offsets currents
    measure::push_fit [lmap offset $offsets {expr {-$offset}}] $currents
} -returnCodes error -result {the curve does not rise}

test push-fit-no-leak {a push with no leak below it fails} -body {
    lassign [push_curve 90e-9 -1e-9 -4e-3 2.2e-3] offsets currents
    measure::push_fit $offsets $currents
} -returnCodes error -match glob -result {*not through zero}

test push-fit-garbled {a current that is not a number fails} -body {
    measure::push_fit {0 1 2 3 4} {2 2 1 x 0}
} -returnCodes error -result {'x' is not a number}

# 14.1 pF on the hold node and 429 ns behind it, from 1 kHz to 2 MHz
proc charge_response {capacitance tau_ns} {
    set freqs {}
    set values {}
    for {set index 0} {$index <= 66} {incr index} {
        set f [expr {1e3 * 10 ** ($index / 20.0)}]
        set omega [expr {2 * acos(-1) * $f}]
        lappend freqs $f
        lappend values [measure::cdiv {1.0 0.0} [measure::cmul [list 0.0 [expr {$omega * $capacitance}]] \
                                                    [list 1.0 [expr {$omega * $tau_ns * 1e-9}]]]]
    }
    return [list $freqs $values]
}

test charge-pole-known {a known capacitance and pole come back} -body {
    lassign [charge_response 14.1e-12 429.0] freqs values
    lassign [measure::charge_pole $freqs $values] capacitance tau worst
    list [near $capacitance 14.1e-12 1e-17] [near $tau 429.0 1e-4] [expr {$worst < 1e-6}]
} -result {1 1 1}

test charge-pole-negative {a node that charges the wrong way fails} -body {
    lassign [charge_response 14.1e-12 429.0] freqs values
    measure::charge_pole $freqs [lmap value $values {lmap part $value {expr {-$part}}}]
} -returnCodes error -match glob -result {*must be positive}

test charge-pole-garbled {a voltage that is not a complex pair fails} -body {
    measure::charge_pole {1e3 2e3 3e3} {{1 2} {1 x} {1 2}}
} -returnCodes error -result {'1 x' is not a complex pair}

test charge-pole-missing {a voltage short fails} -body {
    measure::charge_pole {1e3 2e3 3e3} {{1 2} {1 2}}
} -returnCodes error -result {3 frequencies against 2 voltages}

cleanupTests
