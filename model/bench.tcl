#!/usr/bin/env tclsh
# Model parameters from the blocks, and the model against the transistors

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts corner.tcl]
source [file join $root scripts channel.tcl]
source [file join $root model runner.tcl]
source [file join $root sim measure.tcl]

set codes {1 2 3 4 5 6 7}

# Under signoff the corner comes from its header and the blocks from its netlist. A plain run
# (CORNER DIR) takes the corner from scripts/corner.tcl and the channel with its drawn blocks
# extracted, so sweeps can run at several corners at once.
if {[info exists env(SIGNOFF_DIR)]} {
    set run_dir $env(SIGNOFF_DIR)
    set corner $env(SIGNOFF_CORNER)
    set header_path $env(SIGNOFF_HEADER)
    set netlist_path $env(SIGNOFF_NETLIST)
    set handle [open $netlist_path]
    set tops [channel_tops [read $handle]]
    close $handle
} elseif {[llength $argv] == 2 || ([llength $argv] == 3 && [lindex $argv 2] eq "params")} {
    lassign $argv corner run_dir only
    set run_dir [file normalize $run_dir]
    file mkdir $run_dir
    set header_path [file join $run_dir header.spice]
    set handle [open $header_path w]
    puts $handle [header $corner]
    close $handle
    set netlist_path [file join $root build noonshaper_extracted.spice]
    if {![file exists $netlist_path]} {
        puts stderr "no $netlist_path (make channel-extracted)"
        exit 1
    }
    set tops ""
} else {
    puts stderr "usage: bench.tcl CORNER RUN_DIR ?params? (or under signoff)"
    exit 2
}
set top_path [file join $run_dir channel_top.spice]
set handle [open $top_path w]
puts $handle "* channel top for the model benches\n$tops"
close $handle

# read the kit as signoff does
use_spice_init $run_dir
cd $run_dir

# run one deck of model/decks in the run folder: {log seconds}
proc run_deck {name {overrides {}}} {
    global root run_dir header_path netlist_path top_path
    set handle [open [file join $root model decks $name.sp]]
    set text [read $handle]
    close $handle
    set text [string map [list {$SIGNOFF_HEADER} $header_path {$SIGNOFF_NETLIST} $netlist_path \
                              {$CHANNEL_TOP} $top_path {$ROOT} $root] $text]
    foreach {parameter value} $overrides {
        if {![regsub -line "(^\\.param\\s.*\\m$parameter=)\\S+" $text "\\1$value" text]} {
            error "$name.sp has no parameter $parameter"
        }
    }
    set handle [open [file join $run_dir $name.sp] w]
    puts -nonewline $handle $text
    close $handle

    puts "model: running $name.sp"
    set start [clock milliseconds]
    set failed [catch {exec ngspice -b $name.sp > $name.log 2> $name.err}]
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set handle [open $name.log]
    set log [read $handle]
    close $handle
    set handle [open $name.err]
    set errors [read $handle]
    close $handle
    if {$failed || [regexp -nocase -line {^\s*(error|fatal)} "$log\n$errors"]} {
        error "$name.sp failed, see $run_dir/$name.log"
    }
    return [list $log $seconds]
}

proc logged {log name} {
    if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)\\s*\$" $log -> value] || ![measure::is_number $value]} {
        error "no figure $name in the log"
    }
    return $value
}

# rows of a complex table between two frequencies: {freqs {re im}...}
proc band {table name from to} {
    return [measure::window [dict get $table frequency] [dict get $table $name] $from $to]
}

# coefficients of a fitted section as parameters prefix_n0..n5, prefix_d1..d5
proc section_parameters {prefix numerator denominator} {
    set parameters {}
    for {set power 0} {$power <= 5} {incr power} {
        dict set parameters ${prefix}_n$power 0.0
        if {$power > 0} {
            dict set parameters ${prefix}_d$power 0.0
        }
    }
    foreach {power value} $numerator {
        dict set parameters ${prefix}_n$power $value
    }
    foreach {power value} $denominator {
        dict set parameters ${prefix}_d$power $value
    }
    return $parameters
}

# Fit a block's response with the first of its candidates {powers order top_hz} that
# is stable and within the fit limit. A high order or a wide band can place a spurious
# pole beyond the band in the right half plane, which the model would follow.
set fit_limit_pct 3.0
set fit_worst 0.0
proc checked_fit {what table name from candidates {transform {}}} {
    global fit_limit_pct fit_worst
    set misses {}
    foreach candidate $candidates {
        lassign $candidate powers order top
        lassign [band $table $name $from $top] freqs values
        if {$transform ne {}} {
            set values [{*}$transform $freqs $values]
        }
        lassign [measure::rational_fit $freqs $values $powers $order] numerator denominator worst
        if {![measure::stable $denominator]} {
            lappend misses "order $order to [expr {$top / 1e6}] MHz unstable"
            continue
        }
        if {$worst > $fit_limit_pct} {
            lappend misses [format "order %d to %g MHz misses by %.3g%%" $order [expr {$top / 1e6}] $worst]
            continue
        }
        puts [format "model: %s fitted within %.3g%% (order %d to %g MHz)" $what $worst $order [expr {$top / 1e6}]]
        set fit_worst [expr {max($fit_worst, $worst)}]
        return [list $numerator $denominator]
    }
    error "no fit of $what: [join $misses {, }]"
}

set lag_candidates {{{0 1 2} 3 100e6} {{0 1 2} 3 50e6} {{0 1} 2 100e6}}
set integrator_candidates {{{0 1} 3 100e6} {{0 1} 3 50e6} {{0 1} 2 100e6}}
set bandpass_candidates {{{0 1 2 3} 5 100e6} {{0 1 2 3} 5 50e6} {{0 1 2 3} 5 30e6}
                         {{0 1 2} 4 100e6} {{0 1 2} 4 50e6} {{0 1 2} 4 30e6}}

# response over -Rf / (1 + s decay), the lag of the preamplifier
proc divide_decay {rf decay freqs values} {
    set lag {}
    foreach f $freqs value $values {
        set decay_term [list 1.0 [expr {2.0 * acos(-1) * $f * 1e-9 * $decay}]]
        lappend lag [measure::cdiv [measure::cmul $value $decay_term] [list [expr {-$rf}] 0.0]]
    }
    return $lag
}

# preamplifier: Rf and its decay from the low band, then the lag that remains
proc preamp_parameters {table gain} {
    global lag_candidates
    lassign [checked_fit "preamp decay, GAIN = $gain" $table preamp 1e3 {{{0} 1 50e3}}] numerator denominator
    set rf [expr {-[lindex $numerator 1]}]
    set decay [lindex $denominator 1]
    if {$rf <= 0 || $decay <= 0} {
        error "preamp at GAIN = $gain: Rf $rf and decay $decay must be positive"
    }
    lassign [checked_fit "preamp lag, GAIN = $gain" $table preamp 20e3 $lag_candidates \
                 [list divide_decay $rf $decay]] numerator denominator
    set parameters [section_parameters preamp_g${gain}_lag $numerator $denominator]
    dict set parameters preamp_g${gain}_rf_ohm $rf
    dict set parameters preamp_g${gain}_decay_ns $decay
    return $parameters
}

# every block at every code, in place
lassign [run_deck ac] ac_log
# the shaper's own baseline, a few mV off vcm_sh by the band-pass stage's offset
set parameters [dict create vcm_v [logged $ac_log shaper_baseline_v]]
set dc_gains {}
foreach code $codes {
    set table [measure::read_complex_table [file join $run_dir ac_code$code.txt]]
    if {$code == 2} {
        set parameters [dict merge $parameters [preamp_parameters $table 0]]
    }
    lassign [checked_fit "integrator, code $code" $table integrator 10e3 $integrator_candidates] numerator denominator
    set parameters [dict merge $parameters [section_parameters integrator_c$code $numerator $denominator]]
    lassign [checked_fit "band-pass, code $code" $table bandpass 100 $bandpass_candidates] numerator denominator
    set parameters [dict merge $parameters [section_parameters bandpass_c$code $numerator $denominator]]

    # the fitted DC gain -G against the response at the lowest frequency, far below the zero
    set fitted [dict get $parameters bandpass_c${code}_n0]
    set measured [lindex [dict get $table bandpass] 0 0]
    if {abs($fitted - $measured) > 0.005 * abs($measured)} {
        error [format "band-pass, code %d: fitted DC gain %.5g against %.5g at %g Hz" $code $fitted $measured \
                   [lindex [dict get $table frequency] 0]]
    }
    lappend dc_gains [format %.4f $fitted]
}
puts "model: band-pass DC gain -G at codes 1 to 7: [join $dc_gains {, }]"
set table [measure::read_complex_table [file join $run_dir ac_gain1.txt]]
set parameters [dict merge $parameters [preamp_parameters $table 1]]

# follower headroom from the ramp of input current
set ramp [measure::read_table [file join $run_dir ramp_fvf.txt]]
lassign [measure::clip_points [measure::column $ramp current] [measure::column $ramp fvf]] above below
dict set parameters fvf_low_v $below
dict set parameters fvf_high_v $above

# baseline servo at the levels of the channel's operating point: the current into its
# hold node against csa_out, the sink's gain and the hold capacitance
lassign [run_deck servo [list hold_level [logged $ac_log servo_hold_v] in_level [logged $ac_log in_v]]] servo_log
set curve [measure::read_table [file join $run_dir servo_curve.txt]]
lassign [measure::logistic_fit [measure::column $curve offset] [measure::column $curve into_hold]] \
    low high centre width
set sink [measure::read_table [file join $run_dir servo_sink.txt]]
lassign [measure::line_fit [measure::column $sink gate] [measure::column $sink sink]] sink_slope
dict set parameters servo_pull_a [expr {$high - $low}]
dict set parameters servo_leak_a [expr {-$low}]
dict set parameters servo_width_v $width
dict set parameters servo_hold_f [logged $servo_log hold_f]
dict set parameters servo_gm_s [expr {-$sink_slope}]
puts [format "model: servo pull-back %.3g nA, leak %.3g nA, width %.3g mV, centre %.3g mV from vref_csa, sink gain %.3g uS, hold %.3g pF" \
          [expr {($high - $low) * 1e9}] [expr {-$low * 1e9}] [expr {$width * 1e3}] [expr {$centre * 1e3}] \
          [expr {-$sink_slope * 1e6}] [expr {[logged $servo_log hold_f] * 1e12}]]

# Baseline holder at code 7, its hold node where the holder puts it at that code: the
# current into the hold node against sh_out's offset from vcm_sh, then the hold
# capacitance and the vcm filter. The AC deck's operating point is at code 1, and
# sh_out's level is vcm_bp (1 + G) - G fvf_out.
set gain_7 [expr {-[dict get $parameters bandpass_c7_n0]}]
set fvf_level [logged $ac_log fvf_baseline_v]
set hold_level [expr {([logged $ac_log shaper_baseline_v] + $gain_7 * $fvf_level) / (1.0 + $gain_7)}]
run_deck blh [list hold_level $hold_level fvf_level $fvf_level]
set curve [measure::read_table [file join $run_dir blh_curve.txt]]
lassign [measure::push_fit [measure::column $curve offset] [measure::column $curve into_hold]] push leak width centre rest
dict set parameters blh_push_a $push
dict set parameters blh_leak_a $leak
dict set parameters blh_width_v $width

# the reference for 1 A into the hold node
set table [measure::read_complex_table [file join $run_dir blh_ac.txt]]
lassign [band $table reference 1e3 2e6] freqs values
lassign [measure::charge_pole $freqs $values] hold_f vcm_ns worst
if {$worst > $fit_limit_pct} {
    error [format "the holder's vcm filter misses its one-pole fit by %.3g%%" $worst]
}
set fit_worst [expr {max($fit_worst, $worst)}]
puts [format "model: holder's vcm filter fitted within %.3g%% (order 1 to 2 MHz)" $worst]
dict set parameters blh_hold_f $hold_f
dict set parameters blh_vcm_ns $vcm_ns

# The reference reaches sh_out through k (1 - H), 1 + G of the code-7 fit for an ideal
# OTA. The OTA's common-mode error makes k about 1.01 at ff_hot, and the model carries
# the measured k. A k far from 1 means a wrong path or sign, so it stops the bench.
set through [lindex [measure::cdiv [lindex [dict get $table shaper] 0] [lindex [dict get $table reference] 0]] 0]
set expected [expr {1.0 - [dict get $parameters bandpass_c7_n0]}]
set ref_gain [expr {$through / $expected}]
if {abs($ref_gain - 1.0) > 0.05} {
    error [format "sh_out follows the band-pass reference by %.5g at code 7, against 1 + G = %.5g of the fit" \
               $through $expected]
}
dict set parameters blh_ref_gain $ref_gain
puts [format "model: holder push %.3g nA, leak %.3g nA, width %.3g mV, centre %+.2f mV and rest %+.2f mV from vcm_sh (channel %+.2f mV), hold %.3g pF, vcm filter %.0f ns, 1 + G at code 7 %.4f (fit %.4f)" \
          [expr {$push * 1e9}] [expr {$leak * 1e9}] [expr {$width * 1e3}] [expr {$centre * 1e3}] [expr {$rest * 1e3}] \
          [expr {([logged $ac_log shaper_baseline_v] - [logged $ac_log vcm_v]) * 1e3}] \
          [expr {$hold_f * 1e12}] $vcm_ns $through $expected]

# band-pass swing, from the follower's baseline
lassign [run_deck swing [list base [logged $ac_log fvf_baseline_v]]] swing_log
dict set parameters shaper_high_v [logged $swing_log shaper_high_v]
dict set parameters shaper_low_v [logged $swing_log shaper_low_v]

# peak detector: one period of 3 us an event, pulses from 0.5 us, HOLD from 0.8 us
lassign [run_deck peak_det] pd_log
set table [measure::read_table [file join $run_dir peak_det.txt]]
set times [measure::column $table time]
set input [measure::column $table input]
set output [measure::column $table output]
set baseline [measure::column $table baseline]
set period 3e-6

# tracking: 10 to 90% of the 0.1 V step, then the sink once the step is gone
set start [expr {7 * $period + 0.5e-6}]
set from [measure::value_at $times $output [expr {$start - 2e-9}]]
set to [measure::value_at $times $output [expr {$start + 0.29e-6}]]
set rise_10 [measure::crossing_time $times $output [expr {$from + 0.1 * ($to - $from)}] $start]
set rise_90 [measure::crossing_time $times $output [expr {$from + 0.9 * ($to - $from)}] $start]
set track_ns [expr {($rise_90 - $rise_10) / log(9) * 1e9}]
dict set parameters pd_track_ns $track_ns
set early [measure::value_at $times $output [expr {$start + 0.5e-6}]]
set late [measure::value_at $times $output [expr {$start + 2.4e-6}]]
dict set parameters pd_sink_v_per_us [expr {max(0.0, ($early - $late) / 1.9)}]

# pedestal as OUT above the baseline before each event
set offsets {}
foreach index {0 1 2 3 4 5} {
    set start [expr {$index * $period}]
    set base [measure::value_at $times $baseline [expr {$start + 0.48e-6}]]
    set before [measure::value_at $times $output [expr {$start + 0.48e-6}]]
    lappend offsets [expr {$before - $base}]
}
set pd_offset [expr {[tcl::mathop::+ {*}$offsets] / [llength $offsets]}]
dict set parameters pd_offset_v $pd_offset

# droop of the 0.4 V event over 2 us of HOLD
set start [expr {5 * $period}]
set early [measure::value_at $times $output [expr {$start + 0.9e-6}]]
set late [measure::value_at $times $output [expr {$start + 2.9e-6}]]
dict set parameters pd_droop_v_per_us [expr {($late - $early) / 2.0}]

# reset of that event, 1/e of the way to the baseline
set start [expr {6 * $period}]
set from [measure::value_at $times $output [expr {$start - 2e-9}]]
set to [measure::value_at $times $output [expr {$start + 0.29e-6}]]
set crossing [measure::crossing_time $times $output [expr {$to + ($from - $to) / exp(1)}] $start]
dict set parameters pd_reset_ns [expr {($crossing - $start) * 1e9}]

# clip: the 1.5 V pulse
dict set parameters pd_high_v [measure::value_at $times $output [expr {$start + 0.88e-6}]]

# run events of 1 to 50 pe at code 2 in place, each against the run with no event
# on the same time grid
run_deck transfer
set charges {1 2 5 10 20 30 40 50}
set quiet [measure::read_table [file join $run_dir transfer_pe0.txt]]
set times [measure::column $quiet time]
set nodes {csa x fvf sh output}
foreach node $nodes {
    set excursions($node) {}
}
set tracked {}
foreach charge $charges {
    set table [measure::read_table [file join $run_dir transfer_pe$charge.txt]]
    if {[measure::column $table time] ne $times} {
        error "the event of $charge pe is not on the time grid of the run with none"
    }
    foreach node $nodes {
        set sign [expr {$node in {csa x fvf} ? -1.0 : 1.0}]
        set difference($node) {}
        foreach value [measure::column $table $node] base [measure::column $quiet $node] {
            lappend difference($node) [expr {$sign * ($value - $base)}]
        }
        if {$node eq "output"} {
            lappend excursions($node) [measure::value_at $times $difference($node) 880e-9]
        } else {
            lappend excursions($node) [lindex [measure::pulse_peak $times $difference($node) 500e-9 0.0] 1]
        }
    }
    lassign [measure::window $times $difference(sh) 480e-9 800e-9] pulse_times pulse
    lappend tracked [measure::tracked_peak $pulse_times $pulse [expr {$track_ns * 1e-9}]]
}

# fit sh_out = v (1 + k2 v + k3 v^2) through zero, with v the linear excursion c1 Q
lassign [measure::polynomial_fit $charges $excursions(sh) {1 2 3}] terms worst
lassign $terms linear square cube
dict set parameters shaper_k2_per_v [expr {$square / $linear ** 2}]
dict set parameters shaper_k3_per_v2 [expr {$cube / $linear ** 3}]
puts [format "model: shaper transfer fitted within %.3f mV" [expr {abs($worst) * 1000}]]

# Held heights from 5 pe up against what the model's own follower reaches on the same
# sh_out pulses, so that the tracking lag, which the heights already hold, is not
# counted twice. The constant term is the step from the level that OUT follows up to
# the pedestal. Below 5 pe that step softens, which the model leaves out.
set large [lsearch -exact $charges 5]
lassign [measure::polynomial_fit [lrange $tracked $large end] [lrange $excursions(output) $large end] {0 1 2}] \
    terms worst
lassign $terms intercept pd_gain square
dict set parameters pd_gain $pd_gain
dict set parameters pd_k2_per_v [expr {$square / $pd_gain}]
dict set parameters pd_track_offset_v [expr {$pd_offset + $intercept}]
puts [format "model: peak detector transfer fitted within %.3f mV" [expr {abs($worst) * 1000}]]

# report where the nonlinearity sits: each stage's gain at 50 pe against 5 pe, and
# the INL at each node
set growth {}
set previous 1.0
foreach node {csa x fvf sh} label {preamplifier integrator follower band-pass} {
    set ratio [expr {[lindex $excursions($node) end] / 50.0 / ([lindex $excursions($node) $large] / 5.0)}]
    lappend growth [format "%s %+.3f%%" $label [expr {($ratio / $previous - 1.0) * 100.0}]]
    set previous $ratio
}
puts "model: gain at 50 pe over 5 pe, code 2: [join $growth {, }]"
set report {}
foreach node $nodes label {csa_out x fvf_out sh_out OUT} {
    lappend report [format "%s %.3f%%" $label [measure::inl_pct $charges $excursions($node)]]
}
puts "model: INL at code 2, 1 to 50 pe: [join $report {, }]"

set params_path [file join $run_dir params.txt]
model::write_params $params_path $parameters
puts "model: parameters of $corner in $params_path"
if {[info exists only] && $only eq "params"} {
    exit 0
}

# the same 25-pe event on the transistors, and its pedestal
lassign [run_deck channel] channel_log transistor_seconds
set held [logged $channel_log held]
set pedestal [logged $channel_log pedestal]
set transistor_amplitude [expr {$held - $pedestal}]

# and in the model, in both simulators
proc stimulus {path charge} {
    set handle [open $path w]
    puts $handle "# one event at the 50 ns setting, as the function bench"
    puts $handle "code 0 2\ngain 0 0\nreset 0 1\nreset 300 0"
    if {$charge > 0} {
        puts $handle "event 500 $charge"
    }
    puts $handle "hold 800 1\nsample 880 held\nend 900"
    close $handle
}
stimulus [file join $run_dir event.stim] 25
stimulus [file join $run_dir pedestal.stim] 0
set errors {}
foreach simulator {icarus verilator} {
    set executable [model::build $simulator [file join $run_dir $simulator]]
    set start [clock milliseconds]
    set event [model::run $simulator $executable $params_path [file join $run_dir event.stim]]
    set quiet [model::run $simulator $executable $params_path [file join $run_dir pedestal.stim]]
    set seconds($simulator) [expr {([clock milliseconds] - $start) / 1000.0}]
    set amplitude [expr {[dict get $event held] - [dict get $quiet held]}]
    set error [expr {($amplitude - $transistor_amplitude) / $transistor_amplitude * 100.0}]
    measure::figure held_model_${simulator}_mv [expr {$amplitude * 1000}]
    measure::figure held_error_${simulator}_pct $error
    lappend errors $error
}
measure::figure held_transistor_mv [expr {$transistor_amplitude * 1000}]
measure::figure held_error_pct [measure::largest_magnitude $errors]
measure::figure fit_worst_pct $fit_worst
measure::figure transistor_seconds $transistor_seconds
foreach simulator {icarus verilator} {
    measure::figure model_seconds_$simulator $seconds($simulator)
}
