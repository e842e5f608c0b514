#!/usr/bin/env tclsh
# Dark current as 1-pe pulses at ss_cold

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root sim measure.tcl]
source [file join $root scripts jobs.tcl]
source [file join $root scripts pulse_train.tcl]

set deck sim/dark_train.sp
set dir [file join $root build runs dark_train]
set corner ss_cold

# 2 uA of 160 fC pulses is 12.5 MHz; the train runs from the switch past the end of the deck
set seed 5
set rate 12.5e6
set start 1e-6
set stop 301.4e-6
set charge 160e-15

# write the pulse train and the deck
file delete -force $dir
file mkdir $dir
set times [pulse_train::times $seed $rate $start $stop]
pulse_train::write [file join $dir pulses.pwl] [file join $dir pulses.txt] Ipulses $times $charge \
    "[llength $times] pulses of 1 pe, mean rate 12.5 MHz, seed $seed"
puts "[llength $times] pulses of 1 pe from [format %.1f [expr {$start * 1e6}]] to [format %.1f [expr {$stop * 1e6}]] us"
set handle [open $deck]
set text [read $handle]
close $handle
set text [string map [list "\n.include PULSES\n" "\n.include [file join $dir pulses.pwl]\n"] $text]
set path [file join $dir dark_train.sp]
set handle [open $path w]
puts -nonewline $handle $text
close $handle

set results [jobs::run_all [list [list dark_train $path $corner $dir]] 1]
if {[catch {jobs::figures $results dark_train $dir} found]} {
    puts stderr $found
    exit 1
}

# figures, then the drift of the run
set lines [list "dark_train at $corner, [llength $times] pulses, analysis [format %.0f [jobs::analysis_seconds $dir]] s of CPU"]
foreach name {csa_out_dc_v csa_out_mean_mv csa_out_rms_mv csa_out_top_mv csa_out_bottom_mv csa_out_half_step_mv
    sh_out_mean_mv sh_out_rms_mv servo_gate_mean_mv servo_gate_half_step_mv held_dc_mv held_train_mv held_change_pct} {
    lappend lines [format "  %-24s %s" $name [dict get $found $name]]
}
set handle [open [file join $dir drift.txt]]
lappend lines "" "against the levels with DC, in 25 us windows from the switch:" [string trimright [read $handle]]
close $handle
lappend lines "" "*_mv of csa_out and sh_out: over the 100 us before the 50-pe event, against the same node with 2 uA of DC" \
    "held_*_mv: the 50-pe event above the pedestal with DC; half_step: second half of the window against the first"
jobs::finish [file join $dir summary.log] $lines {}
