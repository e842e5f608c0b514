#!/usr/bin/env tclsh
# Electrical characteristics table from the signoff run

package require csv

set root [file normalize [file join [file dirname [info script]] ..]]
set values_path [file join $root build signoff noonshaper spec values.csv]
set output [file join $root doc datasheet_table.rst]
set corners {tt ss_cold ss_hot ff_hot ff_cold}

set labels {
    tp_25            {Peaking time, 25 ns setting}
    tp_50            {Peaking time, 50 ns setting}
    tp_75            {Peaking time, 75 ns setting}
    tp_100           {Peaking time, 100 ns setting}
    tp_125           {Peaking time, 125 ns setting}
    tp_150           {Peaking time, 150 ns setting}
    tp_175           {Peaking time, 175 ns setting}
    tp_line          {Peaking times 50 to 175 ns from their line}
    tp_walk          {Peaking-time walk, 1 to 50 pe}
    inl              {Held-peak INL, 1 to 50 pe}
    inl_mismatch     {Held-peak INL, 6 mismatch samples}
    noise            {Input-referred noise, 50 ns setting (.noise estimate)}
    noise_stretch    {Input-referred noise, stretch row}
    droop            {Droop of a 50-pe value after 2 us}
    power            {Idle power}
    power_stretch    {Idle power, stretch row}
    function_tt      {Held gain, 10 pe, 50 ns setting, tt}
    function         {Held gain, 10 pe, 50 ns setting}
    pm_csa           {Phase margin, preamplifier with the SiPM}
    pm_fvf           {Phase margin, follower}
    pm_shaper_25     {Phase margin, band-pass stage, 25 ns setting}
    pm_shaper_175    {Phase margin, band-pass stage, 175 ns setting}
    pm_pd            {Phase margin, peak detector}
    model_agreement  {Held amplitude, model against transistors, 25 pe}
    late_event       {1-pe event after 100 us of tracking}
    dc_input         {Held-peak INL with 2 uA of DC input current}
    dc_input_gain    {Held gain with 2 uA of DC input current}
    pm_servo         {Phase margin, baseline servo, 0 and 2 uA, GAIN 0 and 1}
    gain1            {Held-peak INL with GAIN = 1, 2 to 100 pe}
    gain1_walk       {Peaking-time shift with GAIN = 1, 2 to 100 pe}
    pm_recycle       {Phase margin, preamplifier's recycling diode loop}
    tp_line_mismatch {Peaking-time line, 6 mismatch samples}
    function_mismatch {Held gain, 6 mismatch samples}
    pedestal_mean    {Pedestal at OUT against vcm_sh, mean of 6 samples}
    pedestal_sigma   {Pedestal at OUT against vcm_sh, sigma of 6 samples}
}

# the [[spec]] rows of a TOML file: name -> {min max unit stretch}
proc spec_rows {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    foreach block [regexp -all -inline -indices -line {^\[\[spec\]\]\s*$} $text] {
        set start [lindex $block 1]
        set rest [string range $text [expr {$start + 1}] end]
        regexp {^(.*?)(\n\s*\[|$)} $rest -> body
        set row {min {} max {} unit {} stretch false}
        foreach key {name min max unit stretch} {
            if {[regexp -line "^$key\\s*=\\s*\"?(\[^\"\]*)\"?\\s*\$" $body -> value]} {
                dict set row $key $value
            }
        }
        if {![dict exists $row name]} {
            error "$path: a \[\[spec\]\] block without a name"
        }
        dict set rows [dict get $row name] $row
    }
    return $rows
}

if {![file exists $values_path]} {
    puts stderr "no $values_path (run signoff run signoff/noonshaper.toml first)"
    exit 1
}
set rows [dict merge [spec_rows [file join $root signoff noonshaper.limits.toml]] \
              [spec_rows [file join $root signoff noonshaper.toml]]]

# figures by row and place
set handle [open $values_path]
set lines [split [string trim [read $handle]] \n]
close $handle
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    error "$values_path does not start with the expected header"
}
set figures {}
foreach line [lrange $lines 1 end] {
    lassign [csv::split $line] row where value unit netlist
    dict lappend figures $row [list $where $value]
}

set table {}
lappend table ".. Written by scripts/datasheet_table.tcl from the values of the last signoff run; do not edit." ""
lappend table ".. list-table:: Electrical characteristics (signoff run signoff/noonshaper.toml; transistors, band-pass stage extracted)"
lappend table "   :header-rows: 1" ""
foreach heading {Characteristic Min Typ Max Limit Unit Taken} {
    lappend table [expr {$heading eq "Characteristic" ? "   * - $heading" : "     - $heading"}]
}
dict for {name label} $labels {
    if {![dict exists $rows $name]} {
        error "no row $name in the limits"
    }
    if {![dict exists $figures $name]} {
        error "the signoff run has no figure for $name"
    }
    set row [dict get $rows $name]
    set values {}
    set typical {}
    set places {}
    foreach pair [dict get $figures $name] {
        lassign $pair where value
        lappend values $value
        lappend places $where
        if {$where eq "tt"} {
            set typical $value
        }
    }
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set limit {}
    if {[dict get $row min] ne "" && [dict get $row max] ne ""} {
        set limit "[dict get $row min] to [dict get $row max]"
    } elseif {[dict get $row min] ne ""} {
        set limit "at least [dict get $row min]"
    } else {
        set limit "at most [dict get $row max]"
    }
    if {[dict get $row stretch] eq "true"} {
        append limit " (stretch)"
    }
    set samples [llength [lsearch -all -regexp $places {sample \d+$}]]
    if {$samples > 0} {
        set sampled [lsort -unique [regsub -all { sample \d+} $places {}]]
        set taken "[join $sampled {, }], [expr {$samples / [llength $sampled]}] samples each"
    } elseif {[llength $values] == 1} {
        set taken [lindex $places 0]
    } else {
        set taken "[llength $values] corners"
    }
    if {$name eq "model_agreement"} {
        append taken ", model"
    }
    set unit [dict get $row unit]
    lappend table "   * - $label" "     - [format %.4g $low]" \
        "     - [expr {$typical eq {} ? {} : [format %.4g $typical]}]" "     - [format %.4g $high]" \
        "     - $limit" "     - $unit" "     - $taken"
}
set handle [open $output w]
puts $handle [join $table \n]
close $handle
puts "wrote $output"
