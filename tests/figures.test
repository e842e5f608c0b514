# Bench figure tests

package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file join [file dirname [file normalize [info script]]] .. build tests]
source [file join [file dirname [info script]] .. sim figures.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# CR-RC2 pulse of height 0.4 V on 0.25 V, starting at the event time
proc write_pulse {path tau} {
    set lines [list "time sh"]
    for {set index 0} {$index <= 4000} {incr index} {
        set t [expr {$index * 0.5e-9}]
        set x [expr {max(0.0, ($t - 400e-9) / $tau)}]
        lappend lines [format "%.10e %.10e" $t [expr {0.25 + 0.4 * $x * $x * exp(2 - $x) / 4}]]
    }
    write_file $path [join $lines \n]\n
}

# loop tables whose double-injection gain is A0 / ((1 + j f/1k)(1 + j f/second)), A0 = 1e4
proc write_loop {dir name {second 1e7}} {
    set voltages [list "frequency v(x) v(x) v(y) v(y)"]
    set currents [list "frequency i(vi) i(vi)"]
    for {set index 0} {$index <= 900} {incr index} {
        set f [expr {10 ** ($index / 100.0)}]
        set gain [measure::cdiv {1e4 0} [measure::cmul [list 1.0 [expr {$f / 1e3}]] [list 1.0 [expr {$f / $second}]]]]

        # equal return ratios 2T + 1 give back T
        lassign $gain re im
        set ratio [list [expr {2 * $re + 1}] [expr {2 * $im}]]
        lassign $ratio rr ri
        lassign [measure::cdiv $ratio [list [expr {1 + $rr}] $ri]] cr ci
        lappend voltages [format "%.10e 1 0 %.10e %.10e" $f [expr {-$rr}] [expr {-$ri}]]
        lappend currents [format "%.10e %.10e %.10e" $f $cr $ci]
    }
    write_file [file join $dir v_$name.txt] [join $voltages \n]\n
    write_file [file join $dir i_$name.txt] [join $currents \n]\n
}

# run a bench procedure and return what it printed
proc captured {body} {
    set lines {}
    rename ::puts ::original_puts
    proc ::puts {args} {
        upvar #0 captured_lines lines
        lappend lines [lindex $args end]
    }
    set ::captured_lines {}
    set failed [catch {uplevel 1 $body} message]
    rename ::puts {}
    rename ::original_puts ::puts
    if {$failed} {
        error $message
    }
    return [join $::captured_lines \n]
}

proc bench_peaking_output {dir} {
    captured [list bench_peaking $dir]
}

proc bench_bandpass_loop_output {dir} {
    captured [list bench_bandpass_loop $dir]
}

# band-pass loop tables with one code at 51.8 deg and the rest at 84.3 deg
proc write_codes {dir low_code} {
    foreach code {1 2 3 4 5 6 7} {
        write_loop $dir code$code [expr {$code == $low_code ? 1e7 : 1e8}]
    }
}

proc printed_figure {printed name} {
    if {![regexp "$name = (\\S+)" $printed -> value]} {
        error "no $name printed"
    }
    return $value
}

proc bench_linearity_output {dir} {
    captured [list bench_linearity $dir]
}

set dir [makeDirectory figures]

test loop-margin-known {phase margin of a two-pole loop from its tables} -setup {
    write_loop $dir known
} -body {
    lassign [loop_margin $dir known] margin crossing
    list [near $margin 51.83 0.3] [near $crossing 7.86e6 0.05e6]
} -result {1 1}

test loop-margin-missing {a loop with no current table fails} -setup {
    write_loop $dir lone
    file delete [file join $dir i_lone.txt]
} -body {
    loop_margin $dir lone
} -returnCodes error -match glob -result {no table*}

test peaking-known {peaking time of a CR-RC2 pulse with tau 40 ns} -setup {
    write_pulse [file join $dir sh_known.txt] 40e-9
} -body {
    near [peaking_ns $dir sh_known.txt] [expr {(2 - 0.076444) * 40}] 0.05
} -result 1

test peaking-line {seven settings on a straight line have no deviation} -setup {
    foreach code {1 2 3 4 5 6 7} {
        write_pulse [file join $dir sh_code$code.txt] [expr {$code * 25e-9}]
    }
} -body {
    set printed [bench_peaking_output $dir]
    regexp {tp_50_ns = (\S+)} $printed -> tp_50
    regexp {line_dev_pct = (\S+)} $printed -> deviation
    list [near $tp_50 [expr {(2 - 0.076444) * 50}] 0.05] [expr {$deviation < 0.01}]
} -result {1 1}

test peaking-missing {a setting with no table fails} -setup {
    file delete [file join $dir sh_code4.txt]
} -body {
    bench_peaking_output $dir
} -returnCodes error -match glob -result {no table*sh_code4.txt}

test linearity-known {held values from the log, one 2 mV off the line} -setup {
    set lines {}
    foreach charge {0 1 2 5 10 20 30 40 50} {
        set held [expr {0.25 + 0.008 * $charge + ($charge == 40 ? 0.002 : 0.0)}]
        lappend lines "held_pe$charge = $held"
    }
    write_file [file join $dir run.log] [join $lines \n]\n
} -body {
    set printed [bench_linearity_output $dir]
    regexp {inl_pct = (\S+)} $printed -> inl
    regexp {gain_mv_pe = (\S+)} $printed -> gain
    list [expr {$inl > 0.3 && $inl < 0.5}] [near $gain 8.0 0.1]
} -result {1 1}

test linearity-unmeasured {a held value left at its sentinel fails} -setup {
    set lines {}
    foreach charge {0 1 2 5 10 20 30 40 50} {
        lappend lines "held_pe$charge = [expr {$charge == 30 ? -1 : 0.25 + 0.008 * $charge}]"
    }
    write_file [file join $dir run.log] [join $lines \n]\n
} -body {
    bench_linearity $dir
} -returnCodes error -match glob -result {*30 pe was not measured*}

test linearity-garbled {a held value that is not a number fails} -setup {
    write_file [file join $dir run.log] "held_pe0 = 0.25\nheld_pe1 = nan\n"
} -body {
    bench_linearity $dir
} -returnCodes error -match glob -result {*held_pe1*}

test bandpass-lowest-first {the lowest margin at code 1 is picked} -setup {
    write_codes $dir 1
} -body {
    set printed [bench_bandpass_loop_output $dir]
    list [near [printed_figure $printed pm_min_deg] 51.83 0.3] \
        [near [printed_figure $printed pm_code1_deg] 51.83 0.3] \
        [near [printed_figure $printed pm_code7_deg] 84.32 0.3]
} -result {1 1 1}

test bandpass-lowest-last {the lowest margin at code 7 is picked} -setup {
    write_codes $dir 7
} -body {
    set printed [bench_bandpass_loop_output $dir]
    list [near [printed_figure $printed pm_min_deg] 51.83 0.3] \
        [near [printed_figure $printed pm_code1_deg] 84.32 0.3]
} -result {1 1}

test bandpass-missing-code {a code with no tables fails} -setup {
    write_codes $dir 4
    file delete [file join $dir v_code5.txt]
} -body {
    bench_bandpass_loop_output $dir
} -returnCodes error -match glob -result {no table*v_code5.txt}

cleanupTests
