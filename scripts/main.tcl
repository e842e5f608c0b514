#!/usr/bin/env tclsh
# Channel at typical, a few event sizes

set root [file normalize [file join [file dirname [info script]] ..]]
set run_dir [file join $root build runs events tt]

# simulate
if {[catch {exec tclsh [file join $root scripts run_deck.tcl] [file join $root sim events.sp] tt $run_dir >@ stdout 2>@ stderr}]} {
    puts stderr "the channel run failed, see $run_dir/run.log"
    exit 1
}

# tabulate
source [file join $root sim figures.tcl]
set pedestal [logged $run_dir held_pe0]
puts ""
puts "noonshaper at tt (1.8 V, 27 C), 50 ns setting, GAIN = 0, schematic"
puts [format "%-6s %-12s %-12s %-12s %-14s" "pe" "held (mV)" "mV per pe" "sh_out (mV)" "peaking (ns)"]
foreach charge {1 10 50} {
    set height [expr {([logged $run_dir held_pe$charge] - $pedestal) * 1e3}]
    set pulse [expr {[pulse_height $run_dir sh_pe$charge.txt] * 1e3}]
    set tp [peaking_ns $run_dir sh_pe$charge.txt]
    puts [format "%-6d %-12.2f %-12.3f %-12.2f %-14.1f" $charge $height [expr {$height / $charge}] $pulse $tp]
}
puts [format "pedestal at OUT: %.1f mV" [expr {$pedestal * 1e3}]]
