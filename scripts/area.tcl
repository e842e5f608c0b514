#!/usr/bin/env tclsh
# Device area of every block, and the channel estimate

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sim measure.tcl]

# MIM arrays at the drawn unit pitch, everything else with room for wells and wiring
set mim_allowance 2.2
set other_allowance 4.0

set blocks {bias preamp servo integrator fvf bandpass blh peak_det}
set total_mim 0.0
set total_other 0.0
puts [format "%-12s %10s %10s %10s" block mim_um2 res_um2 mos_um2]
foreach block $blocks {
    set path [file join $root build netlist $block.spice]
    if {![file exists $path]} {
        puts stderr "no netlist $path, run make netlist"
        exit 1
    }
    set handle [open $path]
    set areas [measure::device_area [read $handle]]
    close $handle
    dict with areas {
        puts [format "%-12s %10.0f %10.0f %10.0f" $block $mim $resistor $mos]
        set total_mim [expr {$total_mim + $mim}]
        set total_other [expr {$total_other + $resistor + $mos}]
    }
}
set estimate [expr {$total_mim * $mim_allowance + $total_other * $other_allowance}]
puts [format "device area %.0f um2 (MIM %.0f um2)" [expr {$total_mim + $total_other}] $total_mim]
puts [format "channel estimate %.0f um2 (MIM x %.1f, other devices x %.1f)" $estimate $mim_allowance $other_allowance]
