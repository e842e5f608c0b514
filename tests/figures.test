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

# held values on 4 mV/pe over a 0.2 V pedestal, each charge with its own offset, and the
# two sh_out pulses of the 100-pe range
proc write_gain1 {dir offsets small_tau large_tau} {
    set lines [list "held_pe0 = 0.2"]
    foreach charge {2 5 10 20 40 60 80 100} offset $offsets {
        lappend lines "held_pe$charge = [expr {0.2 + 0.004 * $charge + $offset}]"
    }
    write_file [file join $dir run.log] [join $lines \n]\n
    write_pulse [file join $dir sh_pe2.txt] $small_tau
    write_pulse [file join $dir sh_pe100.txt] $large_tau
}

proc bench_gain1_output {dir} {
    captured [list bench_gain1 $dir]
}

# a 2 mV parabolic bow at 50 pe, zero at both ends
set bow [lmap charge {2 5 10 20 40 60 80 100} {expr {0.002 * $charge * (100 - $charge) / 2500.0}}]
set straight {0 0 0 0 0 0 0 0}

set gain1_dir [makeDirectory gain1]

# Against the least-squares line the bow leaves its largest residual at 100 pe,
# 1.121 mV of the 0.4 V height there.
test gain1-inl-bow {INL of a bowed transfer, worst at 100 pe} -setup {
    write_gain1 $gain1_dir $bow 50e-9 50e-9
} -body {
    set printed [bench_gain1_output $gain1_dir]
    list [near [printed_figure $printed inl_gain1_pct] 0.2803 0.002] \
        [near [printed_figure $printed gain_mv_pe] 4.0027 0.0005]
} -result {1 1}

# one point 3 mV high at 5 pe leaves its largest residual there, 2.249 mV
test gain1-inl-early {INL of a transfer with its worst point at 5 pe} -setup {
    write_gain1 $gain1_dir {0 0.003 0 0 0 0 0 0} 50e-9 50e-9
} -body {
    set printed [bench_gain1_output $gain1_dir]
    list [near [printed_figure $printed inl_gain1_pct] 0.5623 0.002] \
        [near [printed_figure $printed walk_gain1_pct] 0 0.01]
} -result {1 1}

test gain1-walk-longer {the 100-pe pulse peaks 4% later than the 2-pe one} -setup {
    write_gain1 $gain1_dir $straight 50e-9 52e-9
} -body {
    set printed [bench_gain1_output $gain1_dir]
    list [near [printed_figure $printed walk_gain1_pct] 4.0 0.02] \
        [near [printed_figure $printed tp_2pe_ns] [expr {(2 - 0.076444) * 50}] 0.05] \
        [near [printed_figure $printed tp_100pe_ns] [expr {(2 - 0.076444) * 52}] 0.05] \
        [near [printed_figure $printed inl_gain1_pct] 0 1e-6]
} -result {1 1 1 1}

# shorter at 100 pe, so the 2 ns shift is a share of the 52 ns 2-pe time
test gain1-walk-shorter {the 100-pe pulse peaks earlier than the 2-pe one} -setup {
    write_gain1 $gain1_dir $straight 52e-9 50e-9
} -body {
    near [printed_figure [bench_gain1_output $gain1_dir] walk_gain1_pct] 3.846 0.02
} -result 1

test gain1-missing-held {a run log without the 60-pe value fails} -setup {
    write_gain1 $gain1_dir $bow 50e-9 52e-9
    set handle [open [file join $gain1_dir run.log]]
    set log [read $handle]
    close $handle
    regsub -line {^held_pe60 = .*\n} $log {} log
    write_file [file join $gain1_dir run.log] $log
} -body {
    bench_gain1_output $gain1_dir
} -returnCodes error -match glob -result {run.log has no held_pe60}

test gain1-unmeasured {a held value left at its sentinel fails} -setup {
    write_gain1 $gain1_dir $straight 50e-9 52e-9
    write_file [file join $gain1_dir run.log] \
        "held_pe0 = 0.2\nheld_pe2 = 0.208\nheld_pe5 = 0.22\nheld_pe10 = 0.24\nheld_pe20 = 0.28\nheld_pe40 = 0.36\nheld_pe60 = 0.44\nheld_pe80 = 0.52\nheld_pe100 = -1\n"
} -body {
    bench_gain1_output $gain1_dir
} -returnCodes error -match glob -result {*100 pe was not measured*}

test gain1-garbled-held {a held value that is not a number fails} -setup {
    write_gain1 $gain1_dir $straight 50e-9 52e-9
    write_file [file join $gain1_dir run.log] \
        "held_pe0 = 0.2\nheld_pe2 = 0.208\nheld_pe5 = 0.22\nheld_pe10 = 0.24\nheld_pe20 = 0.28\nheld_pe40 = 0.36\nheld_pe60 = 0.44\nheld_pe80 = nan\nheld_pe100 = 0.6\n"
} -body {
    bench_gain1_output $gain1_dir
} -returnCodes error -match glob -result {held_pe80 in run.log is 'nan'}

test gain1-missing-table {a run without the 100-pe table fails} -setup {
    write_gain1 $gain1_dir $straight 50e-9 52e-9
    file delete [file join $gain1_dir sh_pe100.txt]
} -body {
    bench_gain1_output $gain1_dir
} -returnCodes error -match glob -result {no table*sh_pe100.txt}

test gain1-garbled-table {a 2-pe table with a field that is not a number fails} -setup {
    write_gain1 $gain1_dir $straight 50e-9 52e-9
    set handle [open [file join $gain1_dir sh_pe2.txt] a]
    puts $handle "2.0005e-06 nan"
    close $handle
} -body {
    bench_gain1_output $gain1_dir
} -returnCodes error -match glob -result {*sh_pe2.txt line *: 'nan' is not a number}

cleanupTests
