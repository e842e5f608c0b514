# Bench measurements

namespace eval measure {}

# a finite number as ngspice prints it; nan and inf are not
proc measure::is_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# header names and numeric rows of a wrdata table
proc measure::table_rows {path} {
    if {![file exists $path]} {
        error "no table $path"
    }
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {[llength $lines] < 2} {
        error "table $path has no rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    set row_number 1
    foreach line [lrange $lines 1 end] {
        incr row_number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $names]} {
            error "$path line $row_number has [llength $fields] fields, expected [llength $names]"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path line $row_number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    return [list $names $rows]
}

# read a wrdata table of real vectors: {name {values} ...}
proc measure::read_table {path} {
    lassign [table_rows $path] names rows
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    foreach row $rows {
        foreach name $names field $row {
            dict lappend columns $name $field
        }
    }
    return $columns
}

# read a wrdata table of complex vectors: {scale {values} name {{re im} ...} ...}
proc measure::read_complex_table {path} {
    lassign [table_rows $path] names rows
    set count [expr {[llength $names] - 1}]
    if {$count < 2 || $count % 2} {
        error "$path does not hold pairs of real and imaginary columns"
    }
    set result [dict create [lindex $names 0] {}]
    for {set index 1} {$index < [llength $names]} {incr index 2} {
        if {[lindex $names $index] ne [lindex $names [expr {$index + 1}]]} {
            error "$path: columns [lindex $names $index] and [lindex $names [expr {$index + 1}]] do not pair"
        }
        dict set result [lindex $names $index] {}
    }
    foreach row $rows {
        dict lappend result [lindex $names 0] [lindex $row 0]
        for {set index 1} {$index < [llength $names]} {incr index 2} {
            dict lappend result [lindex $names $index] [lrange $row $index [expr {$index + 1}]]
        }
    }
    return $result
}

proc measure::column {table name} {
    if {![dict exists $table $name]} {
        error "no column $name among [dict keys $table]"
    }
    return [dict get $table $name]
}

proc measure::check_pairs {xs ys {least 2}} {
    if {[llength $xs] != [llength $ys]} {
        error "[llength $xs] x values against [llength $ys] y values"
    }
    if {[llength $xs] < $least} {
        error "need at least $least points, got [llength $xs]"
    }
    foreach value [concat $xs $ys] {
        if {![is_number $value]} {
            error "'$value' is not a number"
        }
    }
}

# mean of the samples in a time window
proc measure::mean_between {times values from to} {
    check_pairs $times $values 1
    set sum 0.0
    set count 0
    foreach t $times v $values {
        if {$t >= $from && $t <= $to} {
            set sum [expr {$sum + $v}]
            incr count
        }
    }
    if {$count == 0} {
        error "no sample between $from and $to"
    }
    return [expr {$sum / $count}]
}

# linear interpolation at time t
proc measure::value_at {times values at} {
    check_pairs $times $values
    if {$at < [lindex $times 0] || $at > [lindex $times end]} {
        error "time $at lies outside the waveform"
    }
    for {set index 1} {$index < [llength $times]} {incr index} {
        set t1 [lindex $times $index]
        if {$t1 >= $at} {
            set t0 [lindex $times [expr {$index - 1}]]
            set v0 [lindex $values [expr {$index - 1}]]
            set v1 [lindex $values $index]
            if {$t1 == $t0} {
                return $v1
            }
            return [expr {$v0 + ($v1 - $v0) * ($at - $t0) / ($t1 - $t0)}]
        }
    }
}

# largest positive excursion after from: {time height}, parabola through the top three samples
proc measure::pulse_peak {times values from baseline} {
    check_pairs $times $values 3
    set best -1
    set count [llength $times]
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $times $index] < $from} {
            continue
        }
        if {$best < 0 || [lindex $values $index] > [lindex $values $best]} {
            set best $index
        }
    }
    if {$best < 0} {
        error "no sample after $from"
    }
    set t [lindex $times $best]
    set v [lindex $values $best]
    if {$best > 0 && $best < $count - 1} {
        set ta [lindex $times [expr {$best - 1}]]
        set va [lindex $values [expr {$best - 1}]]
        set tb [lindex $times [expr {$best + 1}]]
        set vb [lindex $values [expr {$best + 1}]]
        set step [expr {($tb - $ta) / 2.0}]
        set curve [expr {$va - 2.0 * $v + $vb}]
        if {abs($tb - $t - ($t - $ta)) < 1e-3 * $step && $curve < 0} {
            set shift [expr {0.5 * ($va - $vb) / $curve}]
            set t [expr {$t + $shift * $step}]
            set v [expr {$v - 0.25 * ($va - $vb) * $shift}]
        }
    }
    set height [expr {$v - $baseline}]
    if {$height <= 0} {
        error "no positive pulse after $from"
    }
    return [list $t $height]
}

# lowest point after the peak of a pulse: {time depth}, depth below the baseline
proc measure::undershoot {times values from baseline} {
    lassign [pulse_peak $times $values $from $baseline] t_peak
    set lowest {}
    foreach t $times v $values {
        if {$t > $t_peak && ($lowest eq {} || $v < $lowest)} {
            set lowest $v
            set t_low $t
        }
    }
    if {$lowest eq {}} {
        error "no sample after the peak at $t_peak"
    }
    set depth [expr {$baseline - $lowest}]
    if {$depth <= 0} {
        error "the pulse does not fall below its baseline after its peak"
    }
    return [list $t_low $depth]
}

# time after which the waveform stays within band of its baseline to its end,
# which must come at least hold later
proc measure::recovery_time {times values from baseline band hold} {
    check_pairs $times $values 2
    foreach value [list $from $baseline $band $hold] {
        if {![is_number $value]} {
            error "'$value' is not a number"
        }
    }
    if {$band <= 0} {
        error "the band $band is not positive"
    }
    set last_out -1
    set first -1
    set count [llength $times]
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $times $index] < $from} {
            continue
        }
        if {$first < 0} {
            set first $index
        }
        if {abs([lindex $values $index] - $baseline) > $band} {
            set last_out $index
        }
    }
    if {$first < 0} {
        error "no sample after $from"
    }
    if {$last_out == $count - 1} {
        error "the waveform is still more than $band from its baseline at its end"
    }
    if {$last_out < 0} {
        set recovered $from
    } else {
        set t0 [lindex $times $last_out]
        set v0 [lindex $values $last_out]
        set t1 [lindex $times [expr {$last_out + 1}]]
        set v1 [lindex $values [expr {$last_out + 1}]]
        set level [expr {$v0 < $baseline ? $baseline - $band : $baseline + $band}]
        set recovered [expr {$t0 + ($t1 - $t0) * ($level - $v0) / ($v1 - $v0)}]
    }
    if {[lindex $times end] - $recovered < $hold} {
        error "the waveform stays within $band of its baseline for only [expr {[lindex $times end] - $recovered}] before its end, not $hold"
    }
    return $recovered
}

# largest distance from the baseline after from
proc measure::excursion {times values from baseline} {
    check_pairs $times $values 1
    set largest {}
    foreach t $times v $values {
        if {$t >= $from && ($largest eq {} || abs($v - $baseline) > $largest)} {
            set largest [expr {abs($v - $baseline)}]
        }
    }
    if {$largest eq {}} {
        error "no sample after $from"
    }
    return $largest
}

# Largest distance from the baseline between the end of a pulse and until,
# as a share of the pulse's height: {share t_end height}. The pulse ends five
# peaking times after its peak, where an ideal CR-RC2 pulse has fallen to
# 0.16% of its height.
proc measure::tail_excursion {times values from baseline until} {
    foreach value [list $from $baseline $until] {
        if {![is_number $value]} {
            error "'$value' is not a number"
        }
    }
    lassign [pulse_peak $times $values $from $baseline] t_peak height
    set rise [peaking_time $times $values $from $baseline]
    set t_end [expr {$t_peak + 5.0 * $rise}]
    if {$t_end >= $until} {
        error "the pulse ends at $t_end, not before $until"
    }
    if {[lindex $times end] < $until} {
        error "the waveform ends at [lindex $times end], before $until"
    }
    set largest {}
    foreach t $times v $values {
        if {$t >= $t_end && $t <= $until && ($largest eq {} || abs($v - $baseline) > $largest)} {
            set largest [expr {abs($v - $baseline)}]
        }
    }
    if {$largest eq {}} {
        error "no sample between $t_end and $until"
    }
    return [list [expr {$largest / $height}] $t_end $height]
}

# first sample from which every later one stays within band of final
proc measure::settling_time {times values final band} {
    check_pairs $times $values 1
    set settled {}
    foreach t $times v $values {
        if {abs($v - $final) > $band} {
            set settled {}
        } elseif {$settled eq {}} {
            set settled $t
        }
    }
    if {$settled eq {}} {
        error "the last sample lies outside the band"
    }
    return $settled
}

# samples between two times: {times values}
proc measure::window {times values from to} {
    set kept_times {}
    set kept_values {}
    foreach t $times value $values {
        if {$t >= $from && $t <= $to} {
            lappend kept_times $t
            lappend kept_values $value
        }
    }
    return [list $kept_times $kept_values]
}

# time-weighted mean and rms about it, highest and lowest sample in a window:
# {mean rms top bottom}. The samples may be spaced unevenly, as a simulator writes them.
proc measure::window_stats {times values from to} {
    check_pairs $times $values 1
    lassign [window $times $values $from $to] inside_times inside_values
    if {[llength $inside_times] == 0} {
        error "no sample between $from and $to"
    }
    set top [tcl::mathfunc::max {*}$inside_values]
    set bottom [tcl::mathfunc::min {*}$inside_values]
    set span [expr {[lindex $inside_times end] - [lindex $inside_times 0]}]
    if {$span <= 0} {
        return [list [lindex $inside_values 0] 0.0 $top $bottom]
    }

    # trapezoids for the first and second moments
    set first 0.0
    set second 0.0
    for {set index 1} {$index < [llength $inside_times]} {incr index} {
        set t0 [lindex $inside_times [expr {$index - 1}]]
        set t1 [lindex $inside_times $index]
        set v0 [lindex $inside_values [expr {$index - 1}]]
        set v1 [lindex $inside_values $index]
        set first [expr {$first + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set second [expr {$second + ($v0 * $v0 + $v0 * $v1 + $v1 * $v1) / 3.0 * ($t1 - $t0)}]
    }
    set mean [expr {$first / $span}]
    set variance [expr {$second / $span - $mean * $mean}]
    return [list $mean [expr {sqrt(max($variance, 0.0))}] $top $bottom]
}

# mean and rms about it of equally weighted values, every one required: {mean rms}
proc measure::mean_rms {values} {
    check_pairs $values $values 1
    set mean [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    return [list $mean [expr {sqrt($square / [llength $values])}]]
}

# from the first crossing of share x height to the peak
proc measure::peaking_time {times values from baseline {share 0.01}} {
    lassign [pulse_peak $times $values $from $baseline] t_peak height
    set level [expr {$baseline + $share * $height}]
    set previous_t {}
    foreach t $times v $values {
        if {$t < $from} {
            continue
        }
        if {$previous_t ne {} && $previous_v < $level && $v >= $level} {
            set t_cross [expr {$previous_t + ($t - $previous_t) * ($level - $previous_v) / ($v - $previous_v)}]
            return [expr {$t_peak - $t_cross}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "the pulse never crosses [expr {$share * 100}]% of its height"
}

# least-squares line: {slope intercept}
proc measure::line_fit {xs ys} {
    check_pairs $xs $ys
    set n [llength $xs]
    set sx 0.0
    set sy 0.0
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$n * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "all x values are equal"
    }
    set slope [expr {($n * $sxy - $sx * $sy) / $denominator}]
    return [list $slope [expr {($sy - $slope * $sx) / $n}]]
}

# largest distance from the line as a share of the line's value there
proc measure::line_deviation_pct {xs ys} {
    lassign [line_fit $xs $ys] slope intercept
    set worst 0.0
    foreach x $xs y $ys {
        set line [expr {$slope * $x + $intercept}]
        if {$line == 0} {
            error "the line passes through zero at x = $x"
        }
        set deviation [expr {abs($y - $line) / abs($line) * 100.0}]
        if {$deviation > $worst} {
            set worst $deviation
        }
    }
    return $worst
}

# integral nonlinearity as a share of the value at the largest x
proc measure::inl_pct {xs ys} {
    lassign [line_fit $xs $ys] slope intercept
    set full_scale {}
    set largest {}
    foreach x $xs y $ys {
        if {$largest eq {} || $x > $largest} {
            set largest $x
            set full_scale $y
        }
    }
    if {$full_scale <= 0} {
        error "full scale $full_scale is not positive"
    }
    set worst 0.0
    foreach x $xs y $ys {
        set error [expr {abs($y - ($slope * $x + $intercept))}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [expr {$worst / $full_scale * 100.0}]
}

# largest step met with every step below it met, and the first step missed:
# {largest next}; a verdict is pass, MISSED or FAILED
proc measure::last_met {steps verdicts} {
    check_pairs $steps $steps 1
    if {[llength $steps] != [llength $verdicts]} {
        error "[llength $steps] steps against [llength $verdicts] verdicts"
    }
    set pairs {}
    foreach step $steps verdict $verdicts {
        if {$verdict ni {pass MISSED FAILED}} {
            error "'$verdict' is not a verdict"
        }
        lappend pairs [list $step $verdict]
    }
    set largest {}
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair step verdict
        if {$verdict eq "pass"} {
            set largest $step
            continue
        }
        if {$largest eq {}} {
            error "no step meets its limits, not even the lowest"
        }
        if {$verdict eq "FAILED"} {
            error "the run at $step failed, so the largest step met is not known"
        }
        return [list $largest $step]
    }
    error "every step up to $largest meets its limits, so the steps do not reach the largest"
}

# lowest of a list of margins, every one required
proc measure::lowest {values} {
    check_pairs $values $values 1
    return [tcl::mathfunc::min {*}$values]
}

proc measure::lower {first second} {
    return [lowest [list $first $second]]
}

# complex helpers on {re im}
proc measure::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc measure::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} {
        error "division by zero"
    }
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# loop gain from the voltage and current return ratios (double injection)
proc measure::loop_gain {tv ti} {
    lassign [cmul $tv $ti] pr pi
    lassign $tv vr vi
    lassign $ti ir ii
    return [cdiv [list [expr {$pr - 1}] $pi] [list [expr {$vr + $ir + 2}] [expr {$vi + $ii}]]]
}

# loop gain from the probe readings: x and y voltages of the voltage run,
# probe current of the current run
proc measure::double_injection {vx vy current} {
    lassign $vy re im
    set voltage_ratio [cdiv [list [expr {-$re}] [expr {-$im}]] $vx]
    lassign $current re im
    set current_ratio [cdiv $current [list [expr {1 - $re}] [expr {-$im}]]]
    return [loop_gain $voltage_ratio $current_ratio]
}

# phase margin of a loop gain given as frequencies and {re im} pairs
proc measure::phase_margin {freqs gains} {
    check_pairs $freqs $freqs 2
    if {[llength $freqs] != [llength $gains]} {
        error "[llength $freqs] frequencies against [llength $gains] gains"
    }
    lassign [lindex $gains 0] re0 im0
    if {$re0 <= 0} {
        error "the loop gain is not positive at the lowest frequency, so the feedback is not negative"
    }

    # unwrap the phase from the lowest frequency
    set phases {}
    set offset 0.0
    set previous {}
    foreach gain $gains {
        lassign $gain re im
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1) + $offset}]
        if {$previous ne {}} {
            while {$phase - $previous > 180} {
                set phase [expr {$phase - 360}]
                set offset [expr {$offset - 360}]
            }
            while {$phase - $previous < -180} {
                set phase [expr {$phase + 360}]
                set offset [expr {$offset + 360}]
            }
        }
        lappend phases $phase
        set previous $phase
    }

    set previous_magnitude {}
    foreach f $freqs gain $gains phase $phases {
        lassign $gain re im
        set magnitude [expr {hypot($re, $im)}]
        if {$previous_magnitude ne {} && $previous_magnitude >= 1 && $magnitude < 1} {
            set share [expr {log($previous_magnitude) / (log($previous_magnitude) - log($magnitude))}]
            set crossing_phase [expr {$previous_phase + $share * ($phase - $previous_phase)}]
            set crossing [expr {exp(log($previous_f) + $share * (log($f) - log($previous_f)))}]
            set margin [expr {180.0 + $crossing_phase}]

            # A margin past 180 deg means the phase turned a whole cycle on the way up,
            # which a loop closed elsewhere around the break can cause.
            if {$margin > 180.0 || $margin < -180.0} {
                error "the phase at the crossing is [format %.1f $crossing_phase] deg from the lowest frequency, a whole turn away"
            }
            return [list $margin $crossing]
        }
        set previous_magnitude $magnitude
        set previous_phase $phase
        set previous_f $f
    }
    error "the loop gain never falls through unity"
}

# rms from a noise spectrum in V/sqrt(Hz), trapezoids on its square
proc measure::noise_rms {freqs spectrum} {
    check_pairs $freqs $spectrum 2
    set total 0.0
    for {set index 1} {$index < [llength $freqs]} {incr index} {
        set f0 [lindex $freqs [expr {$index - 1}]]
        set f1 [lindex $freqs $index]
        if {$f1 <= $f0} {
            error "frequencies must rise"
        }
        set s0 [lindex $spectrum [expr {$index - 1}]]
        set s1 [lindex $spectrum $index]
        if {$s0 < 0 || $s1 < 0} {
            error "negative noise spectrum"
        }
        set total [expr {$total + 0.5 * ($s0 * $s0 + $s1 * $s1) * ($f1 - $f0)}]
    }
    return [expr {sqrt($total)}]
}

# print a figure as name = value
proc measure::figure {name value} {
    if {![is_number $value]} {
        error "figure $name has no numeric value: '$value'"
    }
    puts [format "%s = %.6g" $name $value]
}

# device area of a SPICE netlist in um2: {mim resistor mos}
# MOS footprint is gate area plus one 0.58 um contacted diffusion per finger edge
proc measure::device_area {text} {
    set text [string map [list "\n+" " "] $text]
    set areas [dict create mim 0.0 resistor 0.0 mos 0.0]
    foreach line [split $text \n] {
        if {![regexp -nocase {^x\S*\s.*?(sky130_fd_pr__\S+)} $line -> model]} {
            continue
        }
        set values [dict create m 1 nf 1]
        foreach {- key value} [regexp -all -inline {(\w+)=(\S+)} $line] {
            dict set values [string tolower $key] $value
        }
        foreach key {w l m nf} {
            if {$key in {w l} && ![dict exists $values $key]} {
                error "no $key in: $line"
            }
            if {![is_number [dict get $values $key]]} {
                error "$key is not a number in: $line"
            }
        }
        set w [dict get $values w]
        set l [dict get $values l]
        set m [dict get $values m]
        set nf [dict get $values nf]
        switch -glob -- $model {
            *cap_mim* {dict set areas mim [expr {[dict get $areas mim] + $w * $l * $m}]}
            *res_* {dict set areas resistor [expr {[dict get $areas resistor] + $w * $l * $m}]}
            *fet_* {
                set footprint [expr {$w * $l + $w / $nf * ($nf + 1) * 0.58}]
                dict set areas mos [expr {[dict get $areas mos] + $footprint * $m}]
            }
            default {error "no area rule for $model"}
        }
    }
    return $areas
}

# value of the rational function N(s)/D(s) at f in Hz, s in 1/ns:
# numerator {power coefficient ...}, denominator {power coefficient ...} with 1 at power 0 implied
proc measure::rational_value {numerator denominator f} {
    set omega [expr {2.0 * acos(-1) * $f * 1e-9}]
    set n [power_sum $numerator $omega]
    set d [power_sum [concat 0 1 $denominator] $omega]
    return [cdiv $n $d]
}

# sum of c (j omega)^k over {k c ...} as {re im}
proc measure::power_sum {terms omega} {
    set re 0.0
    set im 0.0
    foreach {power coefficient} $terms {
        lassign [j_power $power $omega] pr pi
        set re [expr {$re + $coefficient * $pr}]
        set im [expr {$im + $coefficient * $pi}]
    }
    return [list $re $im]
}

proc measure::j_power {power omega} {
    set magnitude [expr {pow($omega, $power)}]
    switch [expr {$power % 4}] {
        0 {return [list $magnitude 0.0]}
        1 {return [list 0.0 $magnitude]}
        2 {return [list [expr {-$magnitude}] 0.0]}
        3 {return [list 0.0 [expr {-$magnitude}]]}
    }
}

# rational fit of a measured response, Sanathanan-Koerner iterations on the relative error.
# freqs in Hz, response as {re im} pairs, numerator powers as a list (for example {0 1}),
# denominator order na (powers 1..na, 1 at power 0). Returns {numerator denominator worst_pct}
# in the form rational_value takes, coefficients in ns^k; worst_pct is the largest error of
# the fitted response against the measured one, as a share of the measured magnitude.
proc measure::rational_fit {freqs response powers order {iterations 10}} {
    package require math::linearalgebra
    check_pairs $freqs $freqs 2
    if {[llength $freqs] != [llength $response]} {
        error "[llength $freqs] frequencies against [llength $response] responses"
    }
    foreach value $response {
        if {[llength $value] != 2 || ![is_number [lindex $value 0]] || ![is_number [lindex $value 1]]} {
            error "'$value' is not a complex pair"
        }
    }
    set unknowns [expr {[llength $powers] + $order}]
    if {2 * [llength $freqs] < $unknowns} {
        error "[llength $freqs] frequencies cannot fix $unknowns coefficients"
    }
    set pi [expr {acos(-1)}]

    # weights start flat, then follow 1/|D| of the previous pass
    set weights [lrepeat [llength $freqs] 1.0]
    for {set pass 0} {$pass < $iterations} {incr pass} {
        set rows {}
        set rhs {}
        foreach f $freqs h $response w $weights {
            set omega [expr {2.0 * $pi * $f * 1e-9}]
            lassign $h hr hi
            set scale [expr {$w / hypot($hr, $hi)}]
            set real_row {}
            set imag_row {}
            foreach power $powers {
                lassign [j_power $power $omega] pr pim
                lappend real_row [expr {$pr * $scale}]
                lappend imag_row [expr {$pim * $scale}]
            }
            for {set power 1} {$power <= $order} {incr power} {
                lassign [cmul $h [j_power $power $omega]] pr pim
                lappend real_row [expr {-$pr * $scale}]
                lappend imag_row [expr {-$pim * $scale}]
            }
            lappend rows $real_row $imag_row
            lappend rhs [expr {$hr * $scale}] [expr {$hi * $scale}]
        }

        # scale the columns to unit norm before the solve
        set norms {}
        for {set column 0} {$column < $unknowns} {incr column} {
            set sum 0.0
            foreach row $rows {
                set sum [expr {$sum + [lindex $row $column] ** 2}]
            }
            if {$sum == 0} {
                error "coefficient $column has no effect on the response"
            }
            lappend norms [expr {sqrt($sum)}]
        }
        set scaled {}
        foreach row $rows {
            set scaled_row {}
            foreach value $row norm $norms {
                lappend scaled_row [expr {$value / $norm}]
            }
            lappend scaled $scaled_row
        }
        set solution [math::linearalgebra::leastSquaresSVD $scaled $rhs]
        set coefficients {}
        foreach value $solution norm $norms {
            lappend coefficients [expr {$value / $norm}]
        }

        set numerator {}
        foreach power $powers value [lrange $coefficients 0 [llength $powers]-1] {
            lappend numerator $power $value
        }
        set denominator {}
        set power 1
        foreach value [lrange $coefficients [llength $powers] end] {
            lappend denominator $power $value
            incr power
        }
        set weights {}
        foreach f $freqs {
            set omega [expr {2.0 * $pi * $f * 1e-9}]
            lassign [power_sum [concat 0 1 $denominator] $omega] dr di
            lappend weights [expr {1.0 / hypot($dr, $di)}]
        }
    }

    # worst relative error of the fit
    set worst 0.0
    foreach f $freqs h $response {
        lassign [rational_value $numerator $denominator $f] fr fi
        lassign $h hr hi
        set error [expr {hypot($fr - $hr, $fi - $hi) / hypot($hr, $hi) * 100.0}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return [list $numerator $denominator $worst]
}

# first time after from at which the waveform crosses level, either way
proc measure::crossing_time {times values level from} {
    check_pairs $times $values
    set previous_t {}
    foreach t $times v $values {
        if {$t < $from} {
            continue
        }
        if {$previous_t ne {} && ($previous_v - $level) * ($v - $level) <= 0 && $v != $previous_v} {
            return [expr {$previous_t + ($t - $previous_t) * ($level - $previous_v) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "the waveform never crosses $level after $from"
}

# excursions from the value at x = 0 to where the slope falls to half its value there,
# towards negative and positive x: {below above}
proc measure::clip_points {xs ys} {
    check_pairs $xs $ys 5
    set count [llength $xs]
    set centre -1
    for {set index 0} {$index < $count} {incr index} {
        if {$index > 0 && [lindex $xs $index] <= [lindex $xs $index-1]} {
            error "x values must rise"
        }
        if {$centre < 0 || abs([lindex $xs $index]) < abs([lindex $xs $centre])} {
            set centre $index
        }
    }
    if {$centre == 0 || $centre == $count - 1} {
        error "x = 0 is not inside the sweep"
    }
    set slope0 [expr {([lindex $ys $centre+1] - [lindex $ys $centre-1]) / ([lindex $xs $centre+1] - [lindex $xs $centre-1])}]
    if {$slope0 == 0} {
        error "the sweep is flat at x = 0"
    }
    set y0 [lindex $ys $centre]
    set excursions {}
    foreach direction {-1 1} {
        set found {}
        for {set index $centre} {$index + $direction >= 0 && $index + $direction < $count} {incr index $direction} {
            set next [expr {$index + $direction}]
            set slope [expr {([lindex $ys $next] - [lindex $ys $index]) / ([lindex $xs $next] - [lindex $xs $index])}]
            if {$slope / $slope0 < 0.5} {
                set found [expr {[lindex $ys $index] - $y0}]
                break
            }
        }
        if {$found eq {}} {
            error "the slope never halves towards [expr {$direction < 0 ? "negative" : "positive"}] x"
        }
        lappend excursions $found
    }
    return $excursions
}

# the value farthest from zero, with its sign
proc measure::largest_signed {values} {
    check_pairs $values $values 1
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} {
            set worst $value
        }
    }
    return $worst
}

# the value of largest magnitude, every one required
proc measure::largest_magnitude {values} {
    return [expr {abs([largest_signed $values])}]
}

# Routh test of 1 + d1 s + ... + dn s^n, denominator as {power coefficient ...}:
# true when every root lies in the left half plane
proc measure::stable {denominator} {
    set coefficients {1.0}
    foreach {power value} $denominator {
        if {![is_number $value] || $power != [llength $coefficients]} {
            error "denominator terms must be numbers in rising powers from 1"
        }
        lappend coefficients $value
    }
    while {[llength $coefficients] > 1 && [lindex $coefficients end] == 0} {
        set coefficients [lrange $coefficients 0 end-1]
    }

    # rows of the Routh array from the highest power down
    set highest [lreverse $coefficients]
    set first {}
    set second {}
    foreach {a b} $highest {
        lappend first $a
        lappend second [expr {$b eq {} ? 0.0 : $b}]
    }
    set rows [list $first $second]
    for {set row 2} {$row < [llength $coefficients]} {incr row} {
        set upper [lindex $rows end-1]
        set lower [lindex $rows end]
        set pivot [lindex $lower 0]
        if {$pivot == 0} {
            return 0
        }
        set next {}
        for {set column 0} {$column < [llength $upper] - 1} {incr column} {
            set b [expr {[lindex $lower $column+1] eq {} ? 0.0 : [lindex $lower $column+1]}]
            lappend next [expr {([lindex $lower 0] * [lindex $upper $column+1] - [lindex $upper 0] * $b) / $pivot}]
        }
        if {[llength $next] == 0} {
            set next {0.0}
        }
        lappend rows $next
    }
    set sign [expr {[lindex $coefficients end] > 0 ? 1 : -1}]
    foreach row [lrange $rows 0 [llength $coefficients]-1] {
        if {[lindex $row 0] * $sign <= 0} {
            return 0
        }
    }
    return 1
}

# largest value of a first-order follower with time constant tau that only rises,
# driven by the waveform from its first value
proc measure::tracked_peak {times values tau} {
    check_pairs $times $values 2
    if {!($tau > 0)} {
        error "the time constant must be positive, not $tau"
    }
    set output [lindex $values 0]
    set previous [lindex $times 0]
    foreach t $times value $values {
        if {$t < $previous} {
            error "times must not fall"
        }
        if {$value > $output} {
            set output [expr {$output + ($value - $output) * (1.0 - exp(-($t - $previous) / $tau))}]
        }
        set previous $t
    }
    return $output
}

# the name = value lines of a run log as a dict
proc measure::figures_of {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

# rows of a comma-separated file with a header, as dicts; comment lines are dropped
proc measure::read_csv {path} {
    package require csv
    if {![file exists $path]} {
        error "no $path"
    }
    set handle [open $path]
    set lines {}
    foreach line [split [read $handle] \n] {
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines [csv::split $line]
        }
    }
    close $handle
    if {[llength $lines] < 2} {
        error "$path has no rows"
    }
    set names [lindex $lines 0]
    set rows {}
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != [llength $names]} {
            error "$path: '[join $line ,]' does not have [llength $names] fields"
        }
        set row {}
        foreach name $names field $line {
            dict set row $name $field
        }
        lappend rows $row
    }
    return $rows
}

# least-squares polynomial with the given powers of x (for example {1 2 3}, no constant):
# {coefficients worst}, coefficients in the order of the powers, worst the residual of
# largest magnitude
proc measure::polynomial_fit {xs ys powers} {
    package require math::linearalgebra
    check_pairs $xs $ys [expr {[llength $powers] + 1}]
    if {[llength $powers] == 0} {
        error "no powers to fit"
    }
    foreach power $powers {
        if {![string is integer -strict $power] || $power < 0} {
            error "power '$power' is not a whole number of at least 0"
        }
    }
    if {[llength [lsort -unique -integer $powers]] != [llength $powers]} {
        error "powers $powers repeat"
    }

    # scale the columns to unit norm before the solve
    set norms {}
    foreach power $powers {
        set sum 0.0
        foreach x $xs {
            set sum [expr {$sum + (double($x) ** $power) ** 2}]
        }
        if {$sum == 0} {
            error "x to the power $power is zero at every point"
        }
        lappend norms [expr {sqrt($sum)}]
    }
    set rows {}
    foreach x $xs {
        set row {}
        foreach power $powers norm $norms {
            lappend row [expr {double($x) ** $power / $norm}]
        }
        lappend rows $row
    }
    set solution [math::linearalgebra::leastSquaresSVD $rows $ys]
    set coefficients {}
    foreach value $solution norm $norms {
        lappend coefficients [expr {$value / $norm}]
    }

    # residual of largest magnitude
    set worst 0.0
    foreach x $xs y $ys {
        set fitted 0.0
        foreach power $powers coefficient $coefficients {
            set fitted [expr {$fitted + $coefficient * double($x) ** $power}]
        }
        if {abs($y - $fitted) > abs($worst)} {
            set worst [expr {$y - $fitted}]
        }
    }
    return [list $coefficients $worst]
}

# Logistic step low + (high - low) / (1 + exp(-(x - centre) / width)) through a rising
# curve that reaches both its ends: {low high centre width}. The ends are the curve's
# own extremes, and the centre and width come from a line through the logit of the
# points between 5% and 95% of the way.
proc measure::logistic_fit {xs ys} {
    check_pairs $xs $ys 5
    set order [lsort -real -indices $xs]
    set xs [lmap index $order {lindex $xs $index}]
    set ys [lmap index $order {lindex $ys $index}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    set span [expr {$high - $low}]
    if {!($span > 0) || [lindex $ys end] <= [lindex $ys 0]} {
        error "the curve does not rise"
    }

    # both ends must be flat, within 2% of the step over the outer three points
    foreach end {{0 2} {end-2 end}} level [list $low $high] {
        foreach value [lrange $ys {*}$end] {
            if {abs($value - $level) > 0.02 * $span} {
                error "the curve does not reach its [expr {$level == $low ? "low" : "high"}] end"
            }
        }
    }

    set kept_xs {}
    set logits {}
    foreach x $xs y $ys {
        set fraction [expr {($y - $low) / $span}]
        if {$fraction >= 0.05 && $fraction <= 0.95} {
            lappend kept_xs $x
            lappend logits [expr {log($fraction / (1.0 - $fraction))}]
        }
    }
    if {[llength $kept_xs] < 3} {
        error "only [llength $kept_xs] points lie within the step"
    }
    lassign [line_fit $kept_xs $logits] slope intercept
    if {$slope <= 0} {
        error "the step does not rise"
    }
    return [list $low $high [expr {-$intercept / $slope}] [expr {1.0 / $slope}]]
}

# Push of a one-sided holder against the offset of its input, falling as the offset
# rises, less a constant leak: {push leak width centre rest}. The logistic is fitted to
# the fall, its centre is the offset of half the push, and rest is the offset where
# push and leak balance.
proc measure::push_fit {offsets currents} {
    check_pairs $offsets $currents 5
    set falls [lmap offset $offsets {expr {-$offset}}]
    lassign [logistic_fit $falls $currents] low high centre width
    if {!($low < 0 && $high > 0)} {
        error [format "the current runs from %.3g to %.3g, not through zero" $low $high]
    }
    set push [expr {$high - $low}]
    set leak [expr {-$low}]
    return [list $push $leak $width [expr {-$centre}] [expr {$width * log($push / $leak - 1.0) - $centre}]]
}

# Capacitance and pole of a node fed by a test current of 1 A, from a voltage behind
# it, j omega V = 1 / (C (1 + s tau)): {capacitance tau_ns worst_pct}
proc measure::charge_pole {freqs voltages} {
    check_pairs $freqs $freqs 2
    if {[llength $freqs] != [llength $voltages]} {
        error "[llength $freqs] frequencies against [llength $voltages] voltages"
    }
    set values {}
    foreach f $freqs value $voltages {
        if {[llength $value] != 2 || ![is_number [lindex $value 0]] || ![is_number [lindex $value 1]]} {
            error "'$value' is not a complex pair"
        }
        lappend values [cmul [list 0.0 [expr {2.0 * acos(-1) * $f}]] $value]
    }
    lassign [rational_fit $freqs $values {0} 1] numerator denominator worst
    set capacitance [expr {1.0 / [lindex $numerator 1]}]
    set tau [lindex $denominator 1]
    if {!($capacitance > 0 && $tau > 0)} {
        error [format "capacitance %.3g F and pole %.3g ns must be positive" $capacitance $tau]
    }
    return [list $capacitance $tau $worst]
}
