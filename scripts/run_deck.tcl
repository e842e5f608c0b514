#!/usr/bin/env tclsh
# Run one plain ngspice deck at one corner

source [file join [file dirname [info script]] corner.tcl]

if {[llength $argv] < 2 || [llength $argv] > 4} {
    puts stderr "usage: run_deck.tcl DECK CORNER ?RUN_DIR? ?schematic|extracted?"
    exit 2
}
lassign $argv deck corner run_dir view
if {$view eq ""} {
    set view schematic
}
if {$view ni {schematic extracted}} {
    puts stderr "unknown view $view"
    exit 2
}
set root [file normalize [file join [file dirname [info script]] ..]]
if {$run_dir eq ""} {
    set run_dir [file join $root build runs [file rootname [file tail $deck]] $corner]
}
set run_dir [file normalize $run_dir]
file mkdir $run_dir

# put the corner header after the title line
set handle [open $deck]
set title [gets $handle]
set body [read $handle]
close $handle
set handle [open [file join $run_dir run.sp] w]
puts $handle $title
puts $handle [header $corner]
set body [string map [list {$ROOT} $root] $body]
regsub -all -line {^(\.include\s+)([^/$\s]\S*)} $body "\\1$root/\\2" body

# take drawn blocks from their extraction (make channel-extracted)
if {$view eq "extracted"} {
    set drawn [glob -nocomplain -directory [file join $root build extracted] *.spice]
    if {[llength $drawn] == 0} {
        puts stderr "no extracted netlist in build/extracted"
        exit 1
    }
    foreach path $drawn {
        set block [file tail $path]
        set body [string map [list "$root/build/netlist/$block" $path] $body]
    }
    set body [string map [list "$root/build/noonshaper.spice" "$root/build/noonshaper_extracted.spice"] $body]
}
puts $handle $body
close $handle

# read the kit as signoff does
use_spice_init $run_dir

puts "running [file tail $deck] at $corner in $run_dir"
cd $run_dir
set failed [catch {exec ngspice -b run.sp > run.log 2> stderr.log}]

# a deck that errs, or that prints no figure itself or through its tables, has failed
set handle [open run.log]
set log [read $handle]
close $handle
set handle [open stderr.log]
set errors [read $handle]
close $handle
if {$failed || [regexp -nocase -line {^\s*(error|fatal)} "$log\n$errors"]} {
    puts stderr "[file tail $deck] at $corner failed, see $run_dir/run.log"
    exit 1
}
set figures [regexp -all -inline -line {^\s*\w+\s*=\s*[-+0-9.eE]+(?=\s*$|\s+at=)} $log]
foreach line $figures {
    regexp {(\w+)\s*=\s*(\S+)} $line -> name value
    puts "$name = $value"
}

set bench [file rootname [file tail $deck]]
source [file join $root sim figures.tcl]
if {[info procs bench_$bench] ne ""} {
    if {[catch {bench_$bench $run_dir} message]} {
        puts stderr "figures of $bench at $corner: $message"
        exit 1
    }
} elseif {[llength $figures] == 0} {
    puts stderr "[file tail $deck] at $corner printed no figure, see $run_dir/run.log"
    exit 1
}
