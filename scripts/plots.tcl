#!/usr/bin/env tclsh
# Datasheet plots from the signoff run and the model sweeps

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sim measure.tcl]

set runs [file join $root build signoff noonshaper spec]
set results [file join $root doc results]
set plots [file join $root doc plots]
set work [file join $root build plots]
set corners {tt ss_cold ss_hot ff_hot ff_cold}
set settings {25 50 75 100 125 150 175}

proc require {path} {
    if {![file exists $path]} {
        error "no $path (run signoff run signoff/noonshaper.toml and the sweeps first)"
    }
    return $path
}

proc write_file {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# one gnuplot script for one PNG, 640 x 400 to keep the files small
proc plot {name commands} {
    global plots work
    set script [file join $work $name.gp]
    write_file $script "set terminal pngcairo size 640,400 font 'sans,10' noenhanced\nset output '[file join $plots $name.png]'\nset grid\n$commands\n"
    puts "plots: $name.png"
    exec gnuplot $script
}

file mkdir $plots $work
if {[auto_execok gnuplot] eq ""} {
    puts stderr "plots: gnuplot is not installed (make plots installs it)"
    exit 1
}

# shaper pulse at every setting, tt, transistors
set columns {}
foreach code {1 2 3 4 5 6 7} setting $settings {
    set table [measure::read_table [require [file join $runs peaking tt sh_code$code.txt]]]
    set lines {}
    set baseline [measure::mean_between [measure::column $table time] [measure::column $table sh] 300e-9 400e-9]
    foreach t [measure::column $table time] v [measure::column $table sh] {
        if {$t >= 350e-9} {
            lappend lines [format "%.4g %.6g" [expr {($t - 400e-9) * 1e9}] [expr {($v - $baseline) * 1000}]]
        }
    }
    write_file [file join $work pulse_$code.dat] [join $lines \n]\n
    lappend columns "'[file join $work pulse_$code.dat]' using 1:2 with lines title '$setting ns'"
}
plot pulses "set title 'Shaper output, 10-pe event, every setting (tt, transistors, signoff peaking bench)'
set xlabel 'time after the event (ns)'
set ylabel 'sh_out - baseline (mV)'
set xrange \[-50:1000\]
plot [join $columns {, }]"

# peaking time against setting at every corner
set values [measure::read_csv [file join $runs values.csv]]
set columns {}
foreach corner $corners {
    set lines {}
    foreach setting $settings {
        foreach row $values {
            if {[dict get $row row] eq "tp_$setting" && [dict get $row where] eq $corner} {
                lappend lines "$setting [dict get $row value]"
            }
        }
    }
    if {[llength $lines] != [llength $settings]} {
        error "values.csv lacks peaking times at $corner"
    }
    write_file [file join $work peaking_$corner.dat] [join $lines \n]\n
    lappend columns "'[file join $work peaking_$corner.dat]' using 1:2 with linespoints title '$corner'"
}
plot peaking "set title 'Peaking time against setting (transistors, extracted band-pass, signoff run)'
set xlabel 'setting tau (ns)'
set ylabel 'peaking time (ns)'
set key left top
plot [join $columns {, }], 2*x with lines dashtype 2 title '2 tau'"

# transistor heights above the pedestal from a linearity run: {charges heights}
proc transistor_heights {corner} {
    global runs
    set handle [open [require [file join $runs linearity $corner run.log]]]
    set log [read $handle]
    close $handle
    set pedestal {}
    set charges {}
    set heights {}
    foreach {-> charge held} [regexp -all -inline -line {^held_pe(\d+) = (\S+)$} $log] {
        if {$charge == 0} {
            set pedestal $held
        } else {
            lappend charges $charge
            lappend heights $held
        }
    }
    if {$pedestal eq "" || [llength $charges] < 5} {
        error "the linearity run at $corner has no pedestal or too few events"
    }
    set above {}
    foreach held $heights {
        lappend above [expr {$held - $pedestal}]
    }
    return [list $charges $above]
}

# residuals from the least-squares line as a share of the largest charge's value
proc residual_lines {charges heights scale} {
    lassign [measure::line_fit $charges $heights] slope intercept
    set full_scale [lindex $heights end]
    set lines {}
    foreach charge $charges height $heights {
        set residual [expr {($height - ($slope * $charge + $intercept)) / $full_scale * 100}]
        lappend lines [format "%g %.6g %.5g" $charge [expr {$height * $scale}] $residual]
    }
    return $lines
}

# held amplitude against charge, model at every corner, transistors at tt
set rows [measure::read_csv [file join $results linearity.csv]]
set columns {}
foreach corner $corners {
    set charges {}
    set heights {}
    foreach row $rows {
        if {[dict get $row corner] eq $corner && [dict get $row code] eq "2"} {
            lappend charges [dict get $row charge_pe]
            lappend heights [dict get $row held_v]
        }
    }
    write_file [file join $work linearity_$corner.dat] [join [residual_lines $charges $heights 1000] \n]\n
    lappend columns "'[file join $work linearity_$corner.dat]' using 1:2 with lines title '$corner, model'"
}
lassign [transistor_heights tt] charges heights
write_file [file join $work linearity_transistors.dat] [join [residual_lines $charges $heights 1000] \n]\n
plot linearity "set title 'Held amplitude at the 50 ns setting'
set xlabel 'charge (pe)'
set ylabel 'OUT - pedestal (mV)'
set key left top
plot [join $columns {, }], '[file join $work linearity_transistors.dat]' using 1:2 with points pt 7 title 'tt, transistors'"

# INL of the transistors at every corner; the model is linear below its clip levels
set columns {}
foreach corner $corners {
    lassign [transistor_heights $corner] charges heights
    write_file [file join $work inl_$corner.dat] [join [residual_lines $charges $heights 1000] \n]\n
    lappend columns "'[file join $work inl_$corner.dat]' using 1:3 with linespoints title '$corner'"
}
plot inl "set title 'Held-peak INL at the 50 ns setting (transistors, signoff linearity bench)'
set xlabel 'charge (pe)'
set ylabel 'deviation from the line (% of the 50-pe value)'
set yrange \[-0.2:0.2\]
set key left bottom
plot [join $columns {, }]"

# output noise density at the 50 ns setting
set columns {}
foreach corner {tt ss_hot} {
    set table [measure::read_table [require [file join $runs noise $corner noise_sh.txt]]]
    set lines {}
    foreach f [measure::column $table frequency] density [measure::column $table onoise_spectrum] {
        lappend lines [format "%.6g %.6g" $f [expr {$density * 1e9}]]
    }
    write_file [file join $work noise_$corner.dat] [join $lines \n]\n
    lappend columns "'[file join $work noise_$corner.dat]' using 1:2 with lines title '$corner'"
}
plot noise "set title 'Output noise density at sh_out, 50 ns setting (transistors, .noise)'
set xlabel 'frequency (Hz)'
set ylabel 'noise (nV/sqrt(Hz))'
set logscale xy
set format x '%.0e'
plot [join $columns {, }]"

# pile-up against rate
set rows [measure::read_csv [file join $results pileup.csv]]
set columns {}
foreach code {2 7} setting {50 175} {
    set lines {}
    foreach row $rows {
        if {[dict get $row corner] eq "tt" && [dict get $row code] == $code} {
            lappend lines "[dict get $row rate_hz] [dict get $row mean_error_pct] [dict get $row rms_error_pct]"
        }
    }
    write_file [file join $work pileup_$code.dat] [join $lines \n]\n
    lappend columns "'[file join $work pileup_$code.dat]' using 1:2 with linespoints title 'mean, $setting ns'"
    lappend columns "'[file join $work pileup_$code.dat]' using 1:3 with linespoints dashtype 2 title 'rms, $setting ns'"
}
plot pileup "set title 'Held-peak error against event rate, 10-pe events (tt, model)'
set xlabel 'event rate (Hz)'
set ylabel 'error against an isolated event (%)'
set logscale x
set format x '%.0e'
set key left bottom
plot [join $columns {, }]"
