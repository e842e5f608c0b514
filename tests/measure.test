# Bench measurement tests

package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file join [file dirname [file normalize [info script]]] .. build tests]
source [file join [file dirname [info script]] .. sim measure.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# sample a function of time into two lists
proc sampled {from to step body} {
    set times {}
    set values {}
    for {set index 0} {$from + $index * $step <= $to + 1e-18} {incr index} {
        set t [expr {$from + $index * $step}]
        lappend times $t
        lappend values [apply [list t $body] $t]
    }
    return [list $times $values]
}

# line fit
test line-fit-known {slope and intercept of y = 3x - 1} -body {
    lassign [measure::line_fit {1 2 3 4} {2 5 8 11}] slope intercept
    list [near $slope 3 1e-12] [near $intercept -1 1e-12]
} -result {1 1}

test line-fit-negative {a falling line keeps its sign} -body {
    lassign [measure::line_fit {0 1 2} {4 2 0}] slope intercept
    list [near $slope -2 1e-12] [near $intercept 4 1e-12]
} -result {1 1}

test line-fit-garbled {a word among the values fails} -body {
    measure::line_fit {1 2 x} {1 2 3}
} -returnCodes error -match glob -result {*'x' is not a number*}

test line-fit-short {one point is no line} -body {
    measure::line_fit {1} {1}
} -returnCodes error -match glob -result {*at least 2*}

# line deviation, worst point in either order
test line-deviation-known {one raised point on y = 10x} -body {
    # fit of {10 20 33 40} at x 1..4: slope 10.3, intercept 0
    set deviation [measure::line_deviation_pct {1 2 3 4} {10 20 33 40}]
    # worst at x = 3: line 30.9, distance 2.1
    near $deviation [expr {2.1 / 30.9 * 100}] 1e-9
} -result 1

test line-deviation-order {the worst point is found in reversed order too} -body {
    set forward [measure::line_deviation_pct {1 2 3 4} {10 20 33 40}]
    set reverse [measure::line_deviation_pct {4 3 2 1} {40 33 20 10}]
    near $forward $reverse 1e-12
} -result 1

# integral nonlinearity
test inl-known {one point 2 mV off a 0.4 V line} -body {
    set xs {1 2 5 10 20 30 40 50}
    set ys {}
    foreach x $xs {
        lappend ys [expr {0.008 * $x + ($x == 20 ? 0.002 : 0.0)}]
    }
    # residual at x = 20 after the fit, over the 50-pe value
    lassign [measure::line_fit $xs $ys] slope intercept
    set residual [expr {0.002 + 0.008 * 20 - ($slope * 20 + $intercept)}]
    set expected [expr {$residual / [lindex $ys end] * 100}]
    list [near [measure::inl_pct $xs $ys] $expected 1e-9] [expr {$expected > 0.3 && $expected < 0.5}]
} -result {1 1}

test inl-order {full scale is the value at the largest x in any order} -body {
    set forward [measure::inl_pct {1 10 50} {0.01 0.09 0.4}]
    set reverse [measure::inl_pct {50 10 1} {0.4 0.09 0.01}]
    near $forward $reverse 1e-12
} -result 1

test inl-linear {a straight line has no nonlinearity} -body {
    near [measure::inl_pct {1 2 3} {0.5 1.0 1.5}] 0 1e-12
} -result 1

# pulses
test peak-parabola {peak of a sampled parabola between samples} -body {
    lassign [sampled 0 200e-9 1e-9 {expr {0.1 - 1e13 * ($t - 100.4e-9) ** 2}}] times values
    lassign [measure::pulse_peak $times $values 0 0.02] t height
    list [near $t 100.4e-9 1e-12] [near $height 0.08 1e-9]
} -result {1 1}

test peaking-cr-rc2 {a CR-RC2 pulse with tau 50 ns starting at 50 ns} -body {
    lassign [sampled 0 600e-9 0.5e-9 {
        set x [expr {max(0.0, ($t - 50e-9) / 50e-9)}]
        expr {0.25 + 0.4 * $x * $x * exp(2 - $x) / 4}
    }] times values
    # x^2 exp(-x) reaches 1% of its peak 4 exp(-2) at x = 0.076444, the peak is at x = 2
    near [measure::peaking_time $times $values 40e-9 0.25] [expr {(2 - 0.076444) * 50e-9}] 0.05e-9
} -result 1

test peak-negative {a falling pulse has no positive peak} -body {
    measure::pulse_peak {0 1 2 3} {0 -1 -2 -1} 0 0
} -returnCodes error -match glob -result {*no positive pulse*}

test value-outside {a time outside the waveform fails} -body {
    measure::value_at {0 1 2} {0 1 2} 3
} -returnCodes error -match glob -result {*outside*}

# undershoot and recovery
proc pulse_and_dip {t} {
    # a pulse of 0.4 V at 1 us and a dip of 30 mV at 3 us on a 0.25 V baseline
    expr {0.25 + 0.4 * exp(-((($t - 1e-6) / 0.1e-6) ** 2)) - 0.03 * exp(-((($t - 3e-6) / 1e-6) ** 2))}
}

test undershoot-known {a 30 mV dip at 3 us after a pulse} -body {
    lassign [sampled 0 10e-6 10e-9 {pulse_and_dip $t}] times values
    lassign [measure::undershoot $times $values 0.5e-6 0.25] t depth
    list [near $t 3e-6 20e-9] [near $depth 0.03 2e-4]
} -result {1 1}

test undershoot-none {a pulse that never falls below its baseline fails} -body {
    lassign [sampled 0 5e-6 10e-9 {expr {0.25 + 0.4 * exp(-((($t - 1e-6) / 0.1e-6) ** 2))}}] times values
    measure::undershoot $times $values 0.5e-6 0.25
} -returnCodes error -match glob -result {*does not fall below*}

test undershoot-garbled {a word among the samples fails} -body {
    measure::undershoot {0 1 2 3} {0 1 dip 0} 0 0
} -returnCodes error -match glob -result {*'dip' is not a number*}

# a tail of -38 mV decaying with 4.5 us from 1 us on a 0.25 V baseline
# enters 1 mV of the baseline at 1 us + 4.5 us ln 38 = 17.369 us
proc decaying_tail {sign} {
    sampled 0 40e-6 20e-9 [list expr "0.25 + ($sign) * (\$t < 1e-6 ? 0.0 : 0.038 * exp(-(\$t - 1e-6) / 4.5e-6))"]
}

test recovery-known {a falling tail enters the 1 mV band at 17.37 us} -body {
    lassign [decaying_tail -1] times values
    near [measure::recovery_time $times $values 0 0.25 1e-3 5e-6] [expr {1e-6 + 4.5e-6 * log(38)}] 2e-9
} -result 1

test recovery-sign {a rising tail of the same size enters at the same time} -body {
    lassign [decaying_tail +1] times values
    near [measure::recovery_time $times $values 0 0.25 1e-3 5e-6] [expr {1e-6 + 4.5e-6 * log(38)}] 2e-9
} -result 1

test recovery-late-excursion {a later excursion moves the recovery past it} -body {
    lassign [sampled 0 20e-6 10e-9 {expr {0.25 + ($t > 8e-6 && $t < 9e-6 ? 0.002 : 0.0)}}] times values
    set recovered [measure::recovery_time $times $values 0 0.25 1e-3 5e-6]
    expr {$recovered > 8.99e-6 && $recovered < 9.0e-6}
} -result 1

test recovery-never {a tail still outside the band at the end fails} -body {
    lassign [decaying_tail -1] times values
    measure::recovery_time [lrange $times 0 500] [lrange $values 0 500] 0 0.25 1e-3 5e-6
} -returnCodes error -match glob -result {*still more than*}

test recovery-short-hold {a tail that recovers just before the end fails} -body {
    lassign [decaying_tail -1] times values
    measure::recovery_time [lrange $times 0 1000] [lrange $values 0 1000] 0 0.25 1e-3 5e-6
} -returnCodes error -match glob -result {*for only*}

test recovery-no-band {a band of zero fails} -body {
    lassign [decaying_tail -1] times values
    measure::recovery_time $times $values 0 0.25 0 5e-6
} -returnCodes error -match glob -result {*not positive*}

test recovery-garbled {a missing baseline fails} -body {
    lassign [decaying_tail -1] times values
    measure::recovery_time $times $values 0 {} 1e-3 5e-6
} -returnCodes error -match glob -result {*'' is not a number*}

test undershoot-order {the deeper of two dips, first or last} -body {
    set dips {
        {expr {0.25 + 0.4 * exp(-((($t - 1e-6) / 0.1e-6) ** 2)) - 0.03 * exp(-((($t - 3e-6) / 0.3e-6) ** 2)) - 0.02 * exp(-((($t - 6e-6) / 0.3e-6) ** 2))}}
        {expr {0.25 + 0.4 * exp(-((($t - 1e-6) / 0.1e-6) ** 2)) - 0.02 * exp(-((($t - 3e-6) / 0.3e-6) ** 2)) - 0.03 * exp(-((($t - 6e-6) / 0.3e-6) ** 2))}}
    }
    lmap dip $dips {
        lassign [sampled 0 10e-6 10e-9 $dip] times values
        lassign [measure::undershoot $times $values 0.5e-6 0.25] t depth
        list [format %.2e $t] [near $depth 0.03 1e-6]
    }
} -result {{3.00e-06 1} {6.00e-06 1}}

test excursion-known {the largest distance from the baseline, either side} -body {
    list [near [measure::excursion {0 1 2 3} {0.25 0.2502 0.2495 0.2509} 1 0.25] 0.0009 1e-12] \
        [near [measure::excursion {0 1 2 3} {0.2 0.2498 0.2505 0.25} 1 0.25] 0.0005 1e-12]
} -result {1 1}

test excursion-order {the larger of two excursions, first or last} -body {
    list [near [measure::excursion {0 1 2} {0.253 0.251 0.25} 0 0.25] 0.003 1e-12] \
        [near [measure::excursion {0 1 2} {0.25 0.251 0.253} 0 0.25] 0.003 1e-12]
} -result {1 1}

# tail after a pulse: a CR-RC2 pulse of 0.4 V (tau 50 ns from 50 ns) with
# later bumps given as {start end size} in volts
proc pulse_with_bumps {bumps} {
    sampled 0 6e-6 1e-9 [string map [list BUMPS [list $bumps]] {
        set x [expr {max(0.0, ($t - 50e-9) / 50e-9)}]
        set v [expr {0.25 + 0.4 * $x * $x * exp(2 - $x) / 4}]
        foreach bump BUMPS {
            lassign $bump start end size
            if {$t >= $start && $t < $end} {
                set v [expr {$v + $size}]
            }
        }
        set v
    }]
}

test tail-known {a 3 mV dip after a 0.4 V pulse is 0.75% of it} -body {
    lassign [pulse_with_bumps {{2e-6 2.5e-6 -0.003}}] times values
    lassign [measure::tail_excursion $times $values 40e-9 0.25 5.05e-6] share t_end height
    # the pulse ends 5 x 96.2 ns after its peak at 150 ns
    list [near $share 0.0075 2e-5] [near $t_end 631e-9 1e-9] [near $height 0.4 1e-4]
} -result {1 1 1}

test tail-sign {a 3 mV bump above the baseline counts the same} -body {
    lassign [pulse_with_bumps {{2e-6 2.5e-6 0.003}}] times values
    near [lindex [measure::tail_excursion $times $values 40e-9 0.25 5.05e-6] 0] 0.0075 2e-5
} -result 1

test tail-order {the larger of two dips, first or last} -body {
    lassign [pulse_with_bumps {{1e-6 1.2e-6 -0.002} {3e-6 3.2e-6 -0.003}}] times values
    set later [lindex [measure::tail_excursion $times $values 40e-9 0.25 5.05e-6] 0]
    lassign [pulse_with_bumps {{1e-6 1.2e-6 -0.003} {3e-6 3.2e-6 -0.002}}] times values
    set earlier [lindex [measure::tail_excursion $times $values 40e-9 0.25 5.05e-6] 0]
    list [near $later 0.0075 2e-5] [near $earlier 0.0075 2e-5]
} -result {1 1}

test tail-window {a bump after the window is left out} -body {
    lassign [pulse_with_bumps {{2e-6 2.5e-6 -0.003} {5.2e-6 5.4e-6 -0.01}}] times values
    near [lindex [measure::tail_excursion $times $values 40e-9 0.25 5.05e-6] 0] 0.0075 2e-5
} -result 1

test tail-short {a waveform that ends before the window's end fails} -body {
    lassign [pulse_with_bumps {}] times values
    measure::tail_excursion [lrange $times 0 3000] [lrange $values 0 3000] 40e-9 0.25 5.05e-6
} -returnCodes error -match glob -result {*before 5.05e-6*}

test tail-late-end {a window that closes before the pulse ends fails} -body {
    lassign [pulse_with_bumps {}] times values
    measure::tail_excursion $times $values 40e-9 0.25 500e-9
} -returnCodes error -match glob -result {*not before*}

test tail-garbled {a missing window end fails} -body {
    lassign [pulse_with_bumps {}] times values
    measure::tail_excursion $times $values 40e-9 0.25 {}
} -returnCodes error -match glob -result {*'' is not a number*}

# largest step met below the first miss
test last-met-known {met to 1.25, missed from 1.5} -body {
    measure::last_met {0 0.25 0.5 0.75 1.0 1.25 1.5 1.75} {pass pass pass pass pass pass MISSED MISSED}
} -result {1.25 1.5}

test last-met-order {steps given in any order} -body {
    measure::last_met {1.5 0.5 1.25 0 1.0} {MISSED pass pass pass pass}
} -result {1.25 1.5}

test last-met-first-miss {a pass above the first miss does not count} -body {
    measure::last_met {0 0.25 0.5 0.75} {pass MISSED pass pass}
} -result {0 0.25}

test last-met-none {a miss at the lowest step fails} -body {
    measure::last_met {0 0.25} {MISSED MISSED}
} -returnCodes error -match glob -result {no step meets*}

test last-met-all {steps that never miss fail} -body {
    measure::last_met {0 0.25 0.5} {pass pass pass}
} -returnCodes error -match glob -result {every step up to 0.5*}

test last-met-failed {a failed run above the last pass fails} -body {
    measure::last_met {0 0.25 0.5} {pass pass FAILED}
} -returnCodes error -match glob -result {the run at 0.5 failed*}

test last-met-garbled {a verdict that is not one fails} -body {
    measure::last_met {0 0.25} {pass maybe}
} -returnCodes error -match glob -result {'maybe' is not a verdict}

test last-met-missing {a step with no verdict fails} -body {
    measure::last_met {0 0.25 0.5} {pass pass}
} -returnCodes error -match glob -result {3 steps against 2 verdicts}

test excursion-none {no sample after the start fails} -body {
    measure::excursion {0 1 2} {0.25 0.25 0.25} 3 0.25
} -returnCodes error -match glob -result {no sample after*}

# loop gain from double injection
test loop-gain-known {return ratios of a circuit solved by hand} -body {
    # transconductor 1 mS into 10 kOhm, 10 kOhm back to a 10 kOhm input: T = 10/3
    lassign [measure::loop_gain {12 0} {5.5 0}] re im
    set second [lindex [measure::loop_gain {18.3333333333 0} {1.32 0}] 0]
    list [near $re [expr {10.0 / 3}] 1e-9] [near $im 0 1e-12] [near $second 1.0714286 1e-6]
} -result {1 1 1}

test double-injection-known {probe readings of the circuit solved by hand} -body {
    # voltage run: v(x) = 1, v(y) = -12 gives Tv = 12; current run: i = 5.5/6.5 gives Ti = 5.5
    lassign [measure::double_injection {1 0} {-12 0} [list [expr {5.5 / 6.5}] 0]] re im
    list [near $re [expr {10.0 / 3}] 1e-9] [near $im 0 1e-12]
} -result {1 1}

test double-injection-sign {a return of the wrong sign gives no negative feedback} -body {
    lassign [measure::double_injection {1 0} {12 0} [list [expr {-5.5 / -4.5}] 0]] re
    expr {$re < 0}
} -result 1

# phase margin of A0 / ((1 + j f/f1)(1 + j f/f2)) with A0 f1 = f2
proc two_pole {freqs} {
    set gains {}
    foreach f $freqs {
        set first [list 1.0 [expr {$f / 1e3}]]
        set second [list 1.0 [expr {$f / 1e7}]]
        lappend gains [measure::cdiv {1e4 0} [measure::cmul $first $second]]
    }
    return $gains
}

proc decades {from to per_decade} {
    set freqs {}
    for {set index 0} {$from * 10 ** ($index / double($per_decade)) <= $to * 1.0001} {incr index} {
        lappend freqs [expr {$from * 10 ** ($index / double($per_decade))}]
    }
    return $freqs
}

test phase-margin-two-pole {unity crossing at 0.786 f2 with 51.8 deg} -body {
    set freqs [decades 1 1e9 100]
    lassign [measure::phase_margin $freqs [two_pole $freqs]] margin crossing
    list [near $margin 51.83 0.3] [near $crossing 7.86e6 0.05e6]
} -result {1 1}

test phase-margin-positive-feedback {a loop gain negative at low frequency fails} -body {
    measure::phase_margin {1 10 100} {{-10 0} {-5 -1} {-0.5 -1}}
} -returnCodes error -match glob -result {*not negative*}

test phase-margin-whole-turn {a phase that climbs a whole turn before the crossing fails} -body {
    # the phase rises from 0 through 90, 180 and 270 deg and crosses unity at 300 deg
    set gains {}
    foreach phase {0 90 180 270 300} magnitude {10 8 6 4 0.5} {
        set radians [expr {$phase * acos(-1) / 180.0}]
        lappend gains [list [expr {$magnitude * cos($radians)}] [expr {$magnitude * sin($radians)}]]
    }
    measure::phase_margin {1 10 100 1000 10000} $gains
} -returnCodes error -match glob -result {*whole turn*}

test phase-margin-no-crossing {a loop gain that stays above unity fails} -body {
    measure::phase_margin {1 10 100} {{10 0} {9 -1} {8 -2}}
} -returnCodes error -match glob -result {*never falls*}

# lower of two margins
test lower-both-orders {the lower margin in either order} -body {
    list [measure::lower 52.5 47.1] [measure::lower 47.1 52.5]
} -result {47.1 47.1}

test lower-missing {a missing margin fails} -body {
    measure::lower 52.5 {}
} -returnCodes error -match glob -result {*not a number*}

test lowest-both-orders {the lowest of several margins, first or last} -body {
    list [measure::lowest {47.1 60.2 52.5}] [measure::lowest {60.2 52.5 47.1}]
} -result {47.1 47.1}

test lowest-negative {a negative margin is the lowest} -body {
    measure::lowest {75.5 -12.0 80.1}
} -result -12.0

test lowest-empty {no margin at all fails} -body {
    measure::lowest {}
} -returnCodes error -match glob -result {need at least 1*}

test lowest-garbled {a margin that is not a number fails} -body {
    measure::lowest {75.5 nan 80.1}
} -returnCodes error -match glob -result {*not a number*}

# noise
test noise-flat {10 nV/rtHz over 1 MHz is 10 uV rms} -body {
    near [measure::noise_rms {0 5e5 1e6} {1e-8 1e-8 1e-8}] 1e-5 1e-12
} -result 1

test noise-falling {frequencies that fall fail} -body {
    measure::noise_rms {1e3 1e2} {1e-8 1e-8}
} -returnCodes error -match glob -result {*must rise*}

# tables
test table-missing {a table that is not there fails} -body {
    measure::read_table /nonexistent/table.txt
} -returnCodes error -match glob -result {no table*}

test table-garbled {a row with a word fails} -setup {
    set path [makeFile "time v(out)\n0 0.1\n1e-9 nan?\n" garbled.txt]
} -body {
    measure::read_table $path
} -returnCodes error -match glob -result {*is not a number*}

test table-short-row {a row with a missing field fails} -setup {
    set path [makeFile "time v(out)\n0 0.1\n1e-9\n" short.txt]
} -body {
    measure::read_table $path
} -returnCodes error -match glob -result {*fields*}

test table-read {columns by name} -setup {
    set path [makeFile "time v(out)\n0 0.1\n1e-9 0.2\n" good.txt]
} -body {
    measure::column [measure::read_table $path] v(out)
} -result {0.1 0.2}

test complex-table {pairs of real and imaginary columns} -setup {
    set path [makeFile "frequency v(b) v(b) i(v1) i(v1)\n1e3 1.0 -0.5 2e-6 -3e-6\n1e4 0.5 -0.25 1e-6 -1e-6\n" complex.txt]
} -body {
    set table [measure::read_complex_table $path]
    list [dict get $table frequency] [dict get $table v(b)] [lindex [dict get $table i(v1)] 1]
} -result {{1e3 1e4} {{1.0 -0.5} {0.5 -0.25}} {1e-6 -1e-6}}

test complex-table-unpaired {a lone column fails} -setup {
    set path [makeFile "frequency v(b) v(c)\n1e3 1.0 -0.5\n" unpaired.txt]
} -body {
    measure::read_complex_table $path
} -returnCodes error -match glob -result {*do not pair*}

test number-nan {nan and inf are not numbers} -body {
    list [measure::is_number nan] [measure::is_number inf] [measure::is_number -1.5e-3] [measure::is_number 7]
} -result {0 0 1 1}

test figure-garbled {a figure with no number fails} -body {
    measure::figure tp_50_ns {}
} -returnCodes error -match glob -result {*no numeric value*}

# device area
test area-known {MIM, resistor and a two-finger MOS on a continuation line} -body {
    set areas [measure::device_area [join {
        {XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=5 MF=2 m=2}
        {XR1 a b vss sky130_fd_pr__res_high_po W=0.69 L=10 mult=1 m=1}
        {XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.5 W=10 nf=2 ad='W/nf * 0.29'}
        {+ m=3}
        {Cw1 a 0 1p}
    } \n]]
    list [dict get $areas mim] [near [dict get $areas resistor] 6.9 1e-9] [near [dict get $areas mos] 41.1 1e-9]
} -result {100.0 1 1}

test area-garbled {a width that is not a number fails} -body {
    measure::device_area {XC1 a b sky130_fd_pr__cap_mim_m3_1 W=ten L=5 m=1}
} -returnCodes error -match glob -result {w is not a number*}

test area-missing {a device with no length fails} -body {
    measure::device_area {XR1 a b vss sky130_fd_pr__res_high_po W=0.69 m=1}
} -returnCodes error -match glob -result {no l in*}

test area-unknown {a kit device with no area rule fails} -body {
    measure::device_area {XD1 a b sky130_fd_pr__diode_pw2nd_05v5 W=1 L=1}
} -returnCodes error -match glob -result {no area rule*}

# bench figures of the undershoot and DC current runs
source [file join [file dirname [info script]] .. sim figures.tcl]

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# printed name = value lines of a bench as a dict
proc printed {bench dir} {
    set lines {}
    rename ::puts ::original_puts
    proc ::puts {args} {
        lappend ::printed_lines [lindex $args end]
    }
    set ::printed_lines {}
    set failed [catch {$bench $dir} message]
    rename ::puts {}
    rename ::original_puts ::puts
    if {$failed} {
        error $message
    }
    set figures [dict create]
    foreach line $::printed_lines {
        regexp {^(\w+) = (\S+)$} $line -> name value
        dict set figures $name $value
    }
    return $figures
}

# shaper tables: a 0.4 V pulse 200 ns after the 400 ns event, then from
# 1.4 us a tail of -38 mV decaying with 4.5 us, all on 0.25 V
proc write_shaper {path {pulse 0.4} {tail 0.038}} {
    set lines [list "time sh"]
    for {set index 0} {$index <= 4040} {incr index} {
        set t [expr {$index * 10e-9}]
        set v [expr {0.25 + $pulse * exp(-((($t - 600e-9) / 50e-9) ** 2))}]
        if {$t >= 1.4e-6} {
            set v [expr {$v - $tail * exp(-($t - 1.4e-6) / 4.5e-6)}]
        }
        lappend lines [format "%.10e %.10e" $t $v]
    }
    write_file $path [join $lines \n]\n
}

set bench_dir [makeDirectory benches]

test bench-undershoot-known {peak, tail excursion and the recovery of a known tail} -setup {
    write_shaper [file join $bench_dir sh_quiet.txt] 0 0
    foreach code {1 2 7} {
        write_shaper [file join $bench_dir sh_code$code.txt]
    }
} -body {
    set figures [printed bench_undershoot $bench_dir]
    list [near [dict get $figures peak_code7_mv] 400 0.1] \
        [near [dict get $figures undershoot_code7_mv] 38 0.01] \
        [near [dict get $figures undershoot_code7_pct] 9.5 0.01] \
        [near [dict get $figures recovery_code7_us] [expr {1.0 + 4.5 * log(38)}] 0.002] \
        [near [dict get $figures quiet_drift_mv] 0 1e-9]
} -result {1 1 1 1 1}

test bench-undershoot-sign {a tail above the baseline counts the same} -setup {
    foreach code {1 2 7} {
        write_shaper [file join $bench_dir sh_code$code.txt] 0.4 -0.038
    }
} -body {
    set figures [printed bench_undershoot $bench_dir]
    list [near [dict get $figures undershoot_code7_mv] 38 0.01] \
        [near [dict get $figures undershoot_code7_pct] 9.5 0.01]
} -result {1 1}

test bench-undershoot-missing {a code with no table fails} -setup {
    file delete [file join $bench_dir sh_code2.txt]
} -body {
    printed bench_undershoot $bench_dir
} -returnCodes error -match glob -result {no table*sh_code2.txt}

test bench-undershoot-drift {a baseline that moves by 1 mV with no event fails} -setup {
    write_shaper [file join $bench_dir sh_quiet.txt] 0 -0.001
} -body {
    printed bench_undershoot $bench_dir
} -returnCodes error -match glob -result {*baseline moves*}

test bench-dc-current-known {gain of the 10-pe event and INL, one point 2 mV off} -setup {
    set lines {}
    foreach charge {0 1 2 5 10 20 30 40 50} {
        lappend lines "held_pe$charge = [expr {0.25 + 0.008 * $charge + ($charge == 40 ? 0.002 : 0.0)}]"
    }
    lappend lines "csa_out_v = 0.97" "fvf_out_v = 0.38" "sh_out_v = 0.25"
    write_file [file join $bench_dir run.log] [join $lines \n]\n
} -body {
    set figures [printed bench_dc_current $bench_dir]
    list [near [dict get $figures gain_mv_pe] 8.0 1e-6] \
        [expr {[dict get $figures inl_pct] > 0.3 && [dict get $figures inl_pct] < 0.5}]
} -result {1 1}

test bench-dc-current-missing {a log with no 10-pe value fails} -setup {
    write_file [file join $bench_dir run.log] "held_pe0 = 0.25\nheld_pe1 = 0.258\nheld_pe2 = 0.266\nheld_pe5 = 0.29\n"
} -body {
    printed bench_dc_current $bench_dir
} -returnCodes error -match glob -result {run.log has no held_pe10}

test bench-dc-current-operating-point {an operating point left at its sentinel fails} -setup {
    set lines {}
    foreach charge {0 1 2 5 10 20 30 40 50} {
        lappend lines "held_pe$charge = [expr {0.25 + 0.008 * $charge}]"
    }
    lappend lines "csa_out_v = 0.97" "fvf_out_v = -1" "sh_out_v = 0.25"
    write_file [file join $bench_dir run.log] [join $lines \n]\n
} -body {
    printed bench_dc_current $bench_dir
} -returnCodes error -match glob -result {fvf_out_v was not measured}

test bench-dc-current-pedestal {a pedestal left at its sentinel fails} -setup {
    set lines {}
    foreach charge {0 1 2 5 10 20 30 40 50} {
        lappend lines "held_pe$charge = [expr {$charge == 0 ? -1 : 0.25 + 0.008 * $charge}]"
    }
    write_file [file join $bench_dir run.log] [join $lines \n]\n
} -body {
    printed bench_dc_current $bench_dir
} -returnCodes error -match glob -result {*pedestal was not measured*}

# settling within a band of the last value
test settling-time-known {a step that rings once settles after its last excursion} -body {
    measure::settling_time {0 1 2 3 4 5} {0 1.2 0.9 1.02 0.99 1.0} 1.0 0.05
} -result 3

test settling-time-never-out {samples that never leave the band settle at the first} -body {
    measure::settling_time {0 1 2} {1.0 1.01 1.0} 1.0 0.05
} -result 0

test settling-time-open {a last sample outside the band fails} -body {
    measure::settling_time {0 1 2} {0 0 0.5} 0.0 0.1
} -returnCodes error -match glob -result {the last sample lies outside*}

# statistics over a window of unevenly spaced samples
test window-stats-ramp {mean and rms of a ramp from 0 to 1, sampled unevenly} -body {
    lassign [measure::window_stats {0 0.1 0.5 1.0 2.0} {0 0.1 0.5 1.0 2.0} 0 1.0] mean rms top bottom
    list [near $mean 0.5 1e-12] [near $rms [expr {1 / sqrt(12)}] 1e-12] $top $bottom
} -result {1 1 1.0 0}

test window-stats-square {a square wave of 1 V has a mean of 0.5 V and an rms of 0.5 V} -body {
    lassign [measure::window_stats {0 1 1 2 2 3 3 4} {0 0 1 1 0 0 1 1} 0 4] mean rms
    list [near $mean 0.5 1e-12] [near $rms 0.5 1e-12]
} -result {1 1}

test window-stats-empty {a window with no sample fails} -body {
    measure::window_stats {0 1 2} {0 1 2} 3 4
} -returnCodes error -match glob -result {no sample between 3 and 4}

# mean and rms of equally weighted values
test mean-rms-known {1 to 5 have a mean of 3 and an rms about it of sqrt(2)} -body {
    lassign [measure::mean_rms {1 2 3 4 5}] mean rms
    list [near $mean 3.0 1e-12] [near $rms [expr {sqrt(2)}] 1e-12]
} -result {1 1}

test mean-rms-sign {a negative offset stays negative, the spread does not change} -body {
    lassign [measure::mean_rms {-0.2 -0.4}] mean rms
    list [near $mean -0.3 1e-12] [near $rms 0.1 1e-12]
} -result {1 1}

test mean-rms-integers {whole numbers give a fractional mean} -body {
    lassign [measure::mean_rms {1 2}] mean rms
    list [near $mean 1.5 1e-12] [near $rms 0.5 1e-12]
} -result {1 1}

test mean-rms-empty {no value fails} -body {
    measure::mean_rms {}
} -returnCodes error -match glob -result {need at least 1 points*}

test mean-rms-garbled {a value that is not a number fails} -body {
    measure::mean_rms {0.1 nan 0.3}
} -returnCodes error -match glob -result {'nan' is not a number}

# figures printed in a log
test figures-of-known {name = value lines, other lines skipped} -body {
    measure::figures_of "running\nheld = 0.25\n  gain_mv_pe = 7.87 \nnote: x = y z\n"
} -result {held 0.25 gain_mv_pe 7.87}

# comma-separated results
test read-csv-known {quoted fields with commas stay whole} -setup {
    set path [makeFile "# comment\nrow,where,value\npedestal_mean,\"tt, mean of 6 samples\",1.97\n" known.csv]
} -body {
    set rows [measure::read_csv $path]
    list [llength $rows] [dict get [lindex $rows 0] where] [dict get [lindex $rows 0] value]
} -result {1 {tt, mean of 6 samples} 1.97}

test read-csv-garbled {a row with a field too few fails} -setup {
    set path [makeFile "a,b,c\n1,2,3\n4,5\n" garbled.csv]
} -body {
    measure::read_csv $path
} -returnCodes error -match glob -result {*does not have 3 fields*}

test read-csv-missing {a missing file fails} -body {
    measure::read_csv [file join [temporaryDirectory] none.csv]
} -returnCodes error -match glob -result {no *none.csv}

# power-up: csa_out tops out at 1.62 V, falls back with 50 us to 1.10 V from 100 us on;
# the diodes turn on at 80 and 120 us, one of them 1% short of its idle current; sh_out
# settles with 100 us and steps by 5 mV after RESET's release at 1.9 ms
test bench-startup-known {settling, levels on the way and at the end} -setup {
    set lines [list "time csa vref gate sh input held diode_ref diode_in"]
    for {set index 0} {$index <= 2000} {incr index} {
        set t [expr {$index * 1e-6}]
        set csa [expr {$t < 100e-6 ? 1.62 : 1.10 + 0.52 * exp(-($t - 100e-6) / 50e-6)}]
        set input [expr {$index < 10 ? 0.0 : 0.3 + 0.3 * min(1.0, $t / 200e-6)}]
        set diode_ref [expr {$index < 80 ? 1e-6 : 100e-6}]
        set diode_in [expr {$index < 120 ? 0.0 : 79.2e-6}]
        set sh [expr {0.25 + 0.05 * exp(-$t / 100e-6) + ($t > 1.95e-3 ? 0.005 : 0.0)}]
        lappend lines [format "%.10e %.10e 1.105 0.6 %.10e %.10e 0.252 %.10e %.10e" $t $csa $sh $input $diode_ref $diode_in]
    }
    write_file [file join $bench_dir startup.txt] [join $lines \n]\n
    write_file [file join $bench_dir run.log] \
        "csa_out_idle_v = 1.1\nsh_out_idle_v = 0.25\nout_idle_v = 0.25\nm3a_idle_ua = 100\nm4a_idle_ua = 80\nt_release_s = 1.9e-3\n"
} -body {
    set figures [printed bench_startup $bench_dir]
    list [near [dict get $figures settle_ms] [expr {0.1 + 0.05 * log(0.52 / 0.005)}] 0.002] \
        [near [dict get $figures csa_out_vref_mv] -5 1e-3] \
        [near [dict get $figures csa_out_top_v] 1.62 1e-9] \
        [near [dict get $figures in_low_v] 0.315 0.002] \
        [near [dict get $figures out_idle_mv] 2 1e-6] \
        [near [dict get $figures m3a_on_us] 80 1e-6] \
        [near [dict get $figures m4a_on_us] 120 1e-6] \
        [near [dict get $figures m3a_idle_pct] 0 1e-6] \
        [near [dict get $figures m4a_idle_pct] -1 1e-6] \
        [near [dict get $figures m4a_final_ua] 79.2 1e-6] \
        [near [dict get $figures sh_settle_ms] [expr {0.1 * log(50)}] 0.002]
} -result {1 1 1 1 1 1 1 1 1 1 1}

test bench-startup-missing {a run with no table fails} -setup {
    file delete [file join $bench_dir startup.txt]
} -body {
    printed bench_startup $bench_dir
} -returnCodes error -match glob -result {no table*startup.txt}

# events at 5, 10 and 40 us pull csa_out down by 50 mV each, with a 4.5 us decay, and
# the baseline steps up by 5 mV at 20 us
test bench-servo-rate-known {levels before each event and the quiet gap} -setup {
    set events {5e-6 10e-6 40e-6}
    set lines [list "time csa gate sh"]
    for {set index 0} {$index <= 5000} {incr index} {
        set t [expr {$index * 10e-9}]
        set csa [expr {1.1 + ($index >= 2000 ? 0.005 : 0.0)}]
        foreach event $events {
            if {$t > $event} {
                set csa [expr {$csa - 0.05 * exp(-($t - $event) / 4.5e-6)}]
            }
        }
        lappend lines [format "%.10e %.10e 1.12 0.25" $t $csa]
    }
    write_file [file join $bench_dir rate.txt] [join $lines \n]\n
    write_file [file join $bench_dir events.txt] [join $events \n]\n
} -body {
    set figures [printed bench_servo_rate $bench_dir]
    set expected [expr {5.0 - 50 * (exp(-30 / 4.5) + exp(-35 / 4.5))}]
    list [dict get $figures events] [dict get $figures quiet_events] \
        [near [dict get $figures quiet_before_mean_mv] $expected 0.01] \
        [near [dict get $figures before_first_mv] 0 1e-9] \
        [near [dict get $figures quiet_sh_before_max_mv] 0 1e-9]
} -result {3 1 1 1 1}

cleanupTests
