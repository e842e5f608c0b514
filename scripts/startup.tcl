#!/usr/bin/env tclsh
# Power-up of the channel with a DC input current

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root sim measure.tcl]
source [file join $root scripts jobs.tcl]

set deck sim/startup.sp
set run_root build/runs/startup
set most_at_once 2
set cases {ss_cold 0 ss_cold 2 ff_hot 0 ff_hot 2}

# csa_out must stay in its band for this long before the end to count as settled
set quiet_ms 1.0

# at the end, csa_out and the preamplifier's PMOS diodes must sit at their operating point
set idle_band_mv 1.0
set idle_band_pct 1.0

set handle [open $deck]
set deck_text [read $handle]
close $handle

# write one deck per case with its idc in uA
file delete -force $run_root
set job_list {}
foreach {corner idc} $cases {
    set name ${corner}_${idc}ua
    set dir [file join $root $run_root $name]
    file mkdir $dir
    set count [regsub -all -line {^(\.param\s.*\m)idc=\S+} $deck_text "\\1idc=${idc}u" text]
    if {$count != 1} {
        puts stderr "startup.sp sets idc in $count .param lines, expected one"
        exit 1
    }
    set path [file join $dir startup.sp]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    lappend job_list [list $name $path $corner $dir]
}

set results [jobs::run_all $job_list $most_at_once]

# table of the cases
set names {settle_ms sh_settle_ms csa_out_final_v csa_out_vref_mv csa_out_idle_mv csa_out_top_v in_low_v sh_out_idle_mv out_idle_mv
    m3a_final_ua m3a_idle_pct m3a_on_us m4a_final_ua m4a_idle_pct m4a_on_us}
set columns [concat corner idc_ua $names cpu_s]
set layout [join [lmap column $columns {format "%%%ds" [expr {max(8, [string length $column])}]}]]
set lines [list [format $layout {*}$columns]]
set problems {}
foreach {corner idc} $cases {
    set name ${corner}_${idc}ua
    set dir [file join $root $run_root $name]
    if {[catch {jobs::figures $results $name $dir} found]} {
        lappend problems $found
        continue
    }
    set row [list $corner $idc]
    foreach figure $names {
        lappend row [format %.4g [dict get $found $figure]]
    }
    lappend row [format %.0f [jobs::analysis_seconds $dir]]
    lappend lines [format $layout {*}$row]
    if {[dict get $found settle_ms] > [dict get $found run_ms] - $quiet_ms} {
        lappend problems "$name: csa_out is not settled [format %.1f $quiet_ms] ms before the end of the run"
    }
    if {abs([dict get $found csa_out_idle_mv]) > $idle_band_mv} {
        lappend problems "$name: csa_out ends [format %.2f [dict get $found csa_out_idle_mv]] mV from its operating point"
    }
    foreach device {m3a m4a} {
        if {abs([dict get $found ${device}_idle_pct]) > $idle_band_pct} {
            lappend problems "$name: diode [string toupper $device] ends [format %.1f [dict get $found ${device}_idle_pct]]% from its idle current"
        }
    }
}

lappend lines "" "settle_ms: csa_out within 5 mV of its last value from then on; *_idle_mv: last value against the operating point at full supply"
lappend lines "m3a, m4a: the preamplifier's PMOS diodes at the end (final_ua, idle_pct against the operating point) and from when on they carry half of their idle current (on_us)"
jobs::finish [file join $root $run_root summary.log] $lines $problems
