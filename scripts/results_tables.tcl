#!/usr/bin/env tclsh
# Tables of the model sweeps for the datasheet

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root sim measure.tcl]
set results [file join $root doc results]
set corners {tt ss_cold ss_hot ff_hot ff_cold}

# a list-table from a caption, headings and rows of cells
proc list_table {caption headings rows} {
    set lines [list ".. list-table:: $caption" "   :header-rows: 1" ""]
    foreach row [concat [list $headings] $rows] {
        set first 1
        foreach cell $row {
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    return [join $lines \n]
}

proc write_table {name text} {
    global results
    set handle [open [file join $results $name] w]
    puts $handle ".. Written by scripts/results_tables.tcl from the sweep results in doc/results; do not edit.\n"
    puts $handle $text
    close $handle
    puts "results: wrote doc/results/$name"
}

proc pick {rows args} {
    foreach row $rows {
        set match 1
        foreach {key value} $args {
            if {[dict get $row $key] ne $value} {
                set match 0
                break
            }
        }
        if {$match} {
            return $row
        }
    }
    error "no row with $args"
}

# held gain and INL at every setting and corner
if {[file exists [file join $results linearity_summary.csv]]} {
    set summary [measure::read_csv [file join $results linearity_summary.csv]]
    set rows {}
    foreach corner $corners {
        set cells [list $corner]
        foreach code {1 2 3 4 5 6 7} {
            set row [pick $summary corner $corner code $code]
            lappend cells [format "%.2f / %.3f" [dict get $row gain_mv_pe] [dict get $row inl_pct_fs]]
        }
        lappend rows $cells
    }
    set text [list_table \
        "Held gain (mV/pe) and INL (% FS) from 1 to 50 pe in 0.5 pe steps (make sweep-linearity, model)" \
        {Corner {25 ns} {50 ns} {75 ns} {100 ns} {125 ns} {150 ns} {175 ns}} $rows]

    # model beside the transistors at the linearity row's charges
    set measured [measure::read_csv [file join $results linearity_transistors.csv]]
    set rows {}
    foreach corner $corners {
        set model [pick $summary corner $corner code 2]
        set transistors [pick $measured corner $corner]
        lappend rows [list $corner \
            [format %.3f [dict get $model inl_spec_points_pct_fs]] [format %.3f [dict get $transistors inl_pct_fs]] \
            [format %.2f [dict get $model gain_spec_points_mv_pe]] [format %.2f [dict get $transistors gain_mv_pe]]]
    }
    append text \n\n [list_table \
        "INL (% FS) and held gain (mV/pe) at 1, 2, 5, 10, 20, 30, 40 and 50 pe, 50 ns setting (make sweep-linearity: model in Verilator, transistors from sim/linearity.sp with the band-pass stage extracted)" \
        {Corner {Model INL} {Transistors INL} {Model gain} {Transistors gain}} $rows]
    write_table linearity.rst $text

    set rows {}
    foreach corner $corners {
        set row [pick $summary corner $corner code gain1]
        lappend rows [list $corner [format %.3f [dict get $row gain_mv_pe]] [format %.3f [dict get $row inl_pct_fs]]]
    }
    write_table gain1.rst [list_table \
        "GAIN = 1, 50 ns setting, 2 to 100 pe in 1 pe steps (make sweep-linearity, model)" \
        {Corner {Held gain (mV/pe)} {INL (% FS)}} $rows]
}

# pile-up against rate, one table a corner
if {[file exists [file join $results pileup.csv]]} {
    set pileup [measure::read_csv [file join $results pileup.csv]]
    set tables {}
    set pileup_corners {}
    foreach row $pileup {
        if {[dict get $row corner] ni $pileup_corners} {
            lappend pileup_corners [dict get $row corner]
        }
    }
    foreach corner $pileup_corners {
        set rows {}
        foreach row $pileup {
            if {[dict get $row corner] ne $corner} {
                continue
            }
            lappend rows [list [expr {[dict get $row code] == 2 ? 50 : 175}] \
                [format %g [expr {[dict get $row rate_hz] / 1e3}]] [dict get $row caught] \
                [format %.2f [dict get $row mean_error_pct]] [format %.2f [dict get $row rms_error_pct]] \
                [format %.2f [dict get $row worst_error_pct]] \
                [format "%d (%.1f%%)" [dict get $row within_1pct] [expr {100.0 * [dict get $row within_1pct] / [dict get $row caught]}]] \
                [format %.2f [dict get $row shaper_baseline_mv]] [format %.1f [dict get $row csa_shift_mv]] \
                [format %.2f [dict get $row blh_shift_mv]]]
        }
        lappend tables [list_table \
            "Held-peak error of 10-pe events against an isolated one (make sweep-pileup, model, $corner, 300 events a rate, seed 7)" \
            {{Setting (ns)} {Rate (kHz)} {Read} {Mean error (%)} {RMS error (%)} {Worst error (%)} {Within 1%} {sh_out before the event (mV)} {csa_out shift (mV)} {Holder shift (mV)}} \
            $rows]
    }
    write_table pileup.rst [join $tables \n\n]
}

# held values at 100 kHz, transistors against the model
if {[file exists [file join $results rate_run.csv]]} {
    set rows {}
    foreach row [measure::read_csv [file join $results rate_run.csv]] {
        set cells [list [expr {[dict get $row code] == 2 ? 50 : 175}] [dict get $row event] \
            [format %.2f [dict get $row time_us]]]
        foreach name {previous_us next_us} {
            set value [dict get $row $name]
            lappend cells [expr {$value eq "" ? "" : [format %.2f $value]}]
        }
        foreach name {transistor_mv model_mv} {
            lappend cells [format %.2f [dict get $row $name]]
        }
        foreach name {difference_mv transistor_error_pct model_error_pct transistor_hold_mv model_hold_mv} {
            lappend cells [format %+.2f [dict get $row $name]]
        }
        lappend rows $cells
    }
    write_table rate_run.rst [list_table \
        "Held heights of 10-pe events at a mean rate of 100 kHz, event 0 isolated (make rate-run, tt, seed 11: transistors from sim/rate_run.sp with the band-pass stage extracted, and the model in Verilator on the same events)" \
        {{Setting (ns)} Event {Time (us)} {From the previous event (us)} {To the next event (us)} {Transistors (mV)} {Model (mV)} {Model - transistors (mV)} {Transistors' error (%)} {Model's error (%)} {Transistors' holder shift (mV)} {Model's holder shift (mV)}} \
        $rows]
}

# dark current as single-pe pulses
if {[file exists [file join $results darkcount.csv]]} {
    set rows {}
    foreach row [measure::read_csv [file join $results darkcount.csv]] {
        lappend rows [list [dict get $row corner] [expr {[dict get $row servo] eq "built" ? "one-sided (built)" : "mean-following"}] \
            [expr {[dict get $row crosstalk] > 0 ? "one in five doubled" : "none"}] \
            [format %+.1f [dict get $row csa_mean_mv]] [format %.1f [dict get $row csa_rms_mv]] \
            [format %+.1f [dict get $row csa_top_mv]] [format %+.1f [dict get $row csa_lowest_mv]] \
            [format %.0f [dict get $row fvf_room_mv]] [format %+.2f [dict get $row held_error_mean_pct]] \
            [format %.2f [dict get $row held_error_rms_pct]] [dict get $row held_clipped]]
    }
    write_table darkcount.rst [list_table \
        "csa_out against its level with 2 uA of DC, and 50-pe events against an isolated one, with 2 uA of dark current as 1-pe pulses (make sweep-darkcount, model, code 2, seed 5). The mean-following servo is the model's servo with a wide, symmetric transition and the same loop gain, for comparison" \
        {Corner Servo Crosstalk {csa_out mean (mV)} {csa_out rms (mV)} {csa_out top (mV)} {csa_out lowest (mV)} {Follower room below it (mV)} {50-pe error, mean (%)} {50-pe error, rms (%)} {50-pe events short by 5% or more}} \
        $rows]
}
