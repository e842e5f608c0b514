# Channel model tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set build_dir [file join [file dirname $here] build tests model]
set run_dir [file join $build_dir runs]
file mkdir $run_dir
configure -tmpdir $build_dir
source [file join $here .. model runner.tcl]

set cases [file join $here cases]
set ideal [file join $cases model_ideal.params]
set simulators {icarus verilator}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc near_relative {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# build each simulator once, and fail every test of a simulator that did not build
foreach simulator $simulators {
    if {[catch {model::build $simulator [file join $build_dir $simulator]} result]} {
        puts $result
        set build_error($simulator) $result
    } else {
        set executable($simulator) $result
    }
}

proc run_model {simulator params stimulus args} {
    global executable build_error
    if {![info exists executable($simulator)]} {
        error "no $simulator model: $build_error($simulator)"
    }
    model::run $simulator $executable($simulator) $params $stimulus {*}$args
}

# ideal parameters as a dict
proc ideal_parameters {} {
    global ideal
    model::read_params $ideal
}

# ideal parameters with some changed, written to the build folder
proc changed_params {file_name changes} {
    global run_dir
    set path [file join $run_dir $file_name]
    model::write_params $path [dict merge [ideal_parameters] $changes] \
        "Ideal channel with [join [dict keys $changes] {, }] changed"
    return $path
}

# ideal parameter file with one line edited by a regsub
proc edited_params {file_name pattern replacement} {
    global ideal
    set handle [open $ideal]
    set text [read $handle]
    close $handle
    if {![regsub -line $pattern $text $replacement text]} {
        error "no line matches $pattern"
    }
    return [makeFile $text $file_name]
}

# preamplifier step Q/Cf in volts, with Cf = decay / Rf
proc step_height {parameters gain photoelectrons} {
    set rf [dict get $parameters preamp_g${gain}_rf_ohm]
    set decay_s [expr {[dict get $parameters preamp_g${gain}_decay_ns] * 1e-9}]
    expr {$photoelectrons * 0.16e-12 * $rf / $decay_s}
}

# trace columns as a dict of lists
proc read_trace {path} {
    set handle [open $path]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [lindex $lines 0]
    if {$names ne "time_ns csa fvf sh out"} {
        error "trace $path begins with '$names'"
    }
    set columns [dict create]
    foreach line [lrange $lines 1 end] {
        foreach name $names value $line {
            dict lappend columns $name $value
        }
    }
    return $columns
}

proc largest {values} {
    tcl::mathfunc::max {*}$values
}

proc smallest {values} {
    tcl::mathfunc::min {*}$values
}

# index of the largest value
proc peak_index {values} {
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $best]} {
            set best $index
        }
    }
    return $best
}

# Held heights above the pedestal of single events at code 2, each in its own run, as
# a dict by charge, with the shaper output at its peak as sh_CHARGE
proc held_events {simulator params charges} {
    set heights [dict create]
    foreach charge $charges {
        set stimulus [makeFile [join [list "# one $charge-pe event at code 2" \
            "reset 0 0" "code 0 2" "event 100 $charge" "probe 200 peak" "sample 400 held" "end 400"] \
            \n] event_$charge.stim]
        set figures [run_model $simulator $params $stimulus]
        set pedestal [expr {[dict get [ideal_parameters] vcm_v] + [dict get [ideal_parameters] pd_offset_v]}]
        dict set heights $charge [expr {[dict get $figures held] - $pedestal}]
        dict set heights sh_$charge [dict get $figures peak_sh]
    }
    return $heights
}

foreach simulator $simulators {

    # CR-RC2 peak of G (Q/Cf) 2/e^2 at 2 tau after the event, held on OUT
    foreach code {1 2 7} {
        test model-peak-code$code-$simulator "one event peaks at 2 tau at code $code in $simulator" -body {
            set tau [expr {25.0 * $code}]
            set held_time [expr {100 + 2 * $tau + 200}]
            set stimulus [makeFile [join [list "# one 10-pe event at code $code" \
                "reset 0 0" "code 0 $code" "event 100 10" "sample $held_time held" \
                "end $held_time"] \n] peak_code$code.stim]
            set trace [file join $run_dir peak_code${code}_$simulator.trace]
            set figures [run_model $simulator $ideal $stimulus $trace 1]
            set columns [read_trace $trace]
            set sh [dict get $columns sh]
            set index [peak_index $sh]
            set peak_time [lindex [dict get $columns time_ns] $index]

            set parameters [ideal_parameters]
            set expected [expr {7 * [step_height $parameters 0 10] * 2 / exp(2)}]
            set pedestal [expr {[dict get $parameters vcm_v] + [dict get $parameters pd_offset_v]}]
            list [near $peak_time [expr {100 + 2 * $tau}] 0.5] \
                [near_relative [lindex $sh $index] $expected 1e-3] \
                [near_relative [expr {[dict get $figures held] - $pedestal}] $expected 1e-3]
        } -result {1 1 1}
    }

    # GAIN 1 takes the second feedback bank, Cf = 60 pF in the ideal file
    test model-gain-$simulator "GAIN 1 gives the peak of its own Q/Cf in $simulator" -body {
        set stimulus [makeFile [join [list "# one 10-pe event at code 2, GAIN 1" \
            "reset 0 0" "code 0 2" "gain 0 1" "event 100 10" "sample 400 held" "end 400"] \n] gain.stim]
        set figures [run_model $simulator $ideal $stimulus]
        set parameters [ideal_parameters]
        set pedestal [expr {[dict get $parameters vcm_v] + [dict get $parameters pd_offset_v]}]
        set expected [expr {7 * [step_height $parameters 1 10] * 2 / exp(2)}]
        near_relative [expr {[dict get $figures held] - $pedestal}] $expected 1e-3
    } -result 1

    # OUT follows 3 mV below its pedestal, so a 1-pe event (1.7 mV at sh) is lost
    # and a 10-pe event is held 3 mV low
    test model-track-offset-$simulator "events below the pedestal step are lost in $simulator" -body {
        set params [changed_params track.params {pd_track_offset_v -0.001}]
        set figures {}
        foreach charge {0.1 10} {
            set stimulus [makeFile [join [list "# one event at code 2 under a pedestal step"                 "reset 0 0" "code 0 2" "event 100 $charge" "sample 400 held" "end 400"] \n] track.stim]
            lappend figures [dict get [run_model $simulator $params $stimulus] held]
        }
        set parameters [ideal_parameters]
        set pedestal [expr {[dict get $parameters vcm_v] + [dict get $parameters pd_offset_v]}]
        set expected [expr {7 * [step_height $parameters 0 10] * 2 / exp(2) - 0.003}]
        list [near [lindex $figures 0] $pedestal 1e-9] \
            [near_relative [expr {[lindex $figures 1] - $pedestal}] $expected 1e-3]
    } -result {1 1}

    # preamplifier decay Rf Cf = 4500 ns, with Cf kept at 30 pF
    test model-decay-$simulator "csa falls to 1/e 4500 ns after the event in $simulator" -body {
        set params [changed_params decay.params {preamp_g0_decay_ns 4500 preamp_g0_rf_ohm 150e3}]
        set figures [run_model $simulator $params [file join $cases model_decay.stim]]
        set start [dict get $figures start_csa]
        set decayed [dict get $figures decayed_csa]
        list [near_relative $start [expr {-0.16e-12 * 10 / 30e-12}] 1e-3] \
            [near_relative [expr {$decayed / $start}] [expr {exp(-1)}] 0.01]
    } -result {1 1}

    # Servo with so little sink gain that csa does not feel it: while a 10-pe event
    # holds csa far below the servo's centre, only the leak acts, and the sink grows
    # by gm leak t / C
    test model-servo-leak-$simulator "the leak alone acts below the servo's centre in $simulator" -body {
        set params [changed_params servo_leak.params {servo_gm_s 1e-9 servo_leak_a 1e-9 servo_pull_a 30e-9 servo_hold_f 1e-12}]
        set stimulus [makeFile [join [list "# one event, the servo probed twice" \
            "reset 0 0" "code 0 2" "event 100 10" "probe 200 early" "probe 1200 late" "end 1200"] \n] servo_leak.stim]
        set figures [run_model $simulator $params $stimulus]
        set rise [expr {[dict get $figures late_servo] - [dict get $figures early_servo]}]
        near_relative $rise [expr {1e-9 * 1e-9 * 1e-6 / 1e-12}] 1e-3
    } -result 1

    # and while a DC current out of IN holds csa far above it, the pull-back less the
    # leak lowers the sink by gm (pull - leak) t / C
    test model-servo-pull-$simulator "the pull-back acts above the servo's centre in $simulator" -body {
        set params [changed_params servo_pull.params {servo_gm_s 1e-9 servo_leak_a 1e-9 servo_pull_a 30e-9 servo_hold_f 1e-12}]
        set stimulus [makeFile [join [list "# 0.5 uA out of IN, the servo probed twice" \
            "reset 0 0" "code 0 2" "current 0 -0.5" "probe 3000 early" "probe 4000 late" "end 4000"] \n] servo_pull.stim]
        set figures [run_model $simulator $params $stimulus]
        set fall [expr {[dict get $figures late_servo] - [dict get $figures early_servo]}]
        list [expr {[dict get $figures early_csa] > 0.04}] \
            [near_relative $fall [expr {-1e-9 * 29e-9 * 1e-6 / 1e-12}] 1e-3]
    } -result {1 1}

    # with a fast preamplifier and real sink gain, the servo takes over a DC input
    # current of 0.2 uA and returns csa to its rest level
    test model-servo-dc-$simulator "the servo sinks a DC input current in $simulator" -body {
        set changes {preamp_g0_rf_ohm 150e3 preamp_g0_decay_ns 100 servo_gm_s 20e-6
                     servo_leak_a 1e-9 servo_pull_a 30e-9 servo_hold_f 1e-12}
        set params [changed_params servo_dc.params $changes]
        set stimulus [makeFile [join [list "# 0.2 uA into IN from the start" \
            "reset 0 0" "code 0 2" "current 0 0.2" "probe 1000 early" "probe 20000 late" "end 20000"] \n] servo_dc.stim]
        set figures [run_model $simulator $params $stimulus]
        set early_servo [dict get $figures early_servo]
        list [near_relative $early_servo [expr {20e-6 * 1e-9 * 1e-6 / 1e-12}] 0.05] \
            [near [dict get $figures early_csa] [expr {-(0.2e-6 - $early_servo) * 150e3}] 1e-3] \
            [near [dict get $figures late_csa] 0.0 1e-5] \
            [near_relative [dict get $figures late_servo] 0.2e-6 1e-3]
    } -result {1 1 1 1}

    test model-servo-width-$simulator "a servo without a transition width fails in $simulator" -body {
        run_model $simulator [changed_params servo_width.params {servo_width_v 0}] [file join $cases model_event.stim]
    } -returnCodes error -match glob -result {*servo_width_v must be positive*}

    test model-servo-order-$simulator "a leak above the pull-back fails in $simulator" -body {
        run_model $simulator [changed_params servo_order.params {servo_leak_a 40e-9}] [file join $cases model_event.stim]
    } -returnCodes error -match glob -result {*servo_leak_a*must lie below servo_pull_a*}

    # Baseline holder on a band-pass stage that is a plain gain of -0.2 at code 2, behind a
    # preamplifier of 150 kOhm that settles in 100 ns: a DC current at IN moves fvf by
    # -0.15 V per uA and sh by 0.2 of that, against the holder's own 1.2 times its reference.
    set holder_changes {
        preamp_g0_rf_ohm 150e3 preamp_g0_decay_ns 100
        bandpass_c2_n0 -0.2 bandpass_c2_n1 0 bandpass_c2_d1 0 bandpass_c2_d2 0
        blh_push_a 50e-9 blh_leak_a 1e-9 blh_width_v 0.8e-3 blh_hold_f 10e-12 blh_vcm_ns 400
    }

    # 1 uA into IN holds sh 30 mV above rest, so only the leak acts: the hold node sags by
    # 1 nA x 10 us / 10 pF = 1 mV between the probes, and sh by 1.2 times that
    test model-blh-sag-$simulator "the leak alone lowers the hold node above rest in $simulator" -body {
        set params [changed_params blh_sag.params $holder_changes]
        set stimulus [makeFile [join [list "# 1 uA into IN, the holder probed twice" \
            "reset 0 0" "code 0 2" "current 0 1" "probe 5000 early" "probe 15000 late" "end 15000"] \n] blh_sag.stim]
        set figures [run_model $simulator $params $stimulus]
        set sag [expr {[dict get $figures late_blh] - [dict get $figures early_blh]}]
        set fall [expr {[dict get $figures late_sh] - [dict get $figures early_sh]}]
        list [expr {[dict get $figures early_sh] > 0.02}] [near_relative $sag -1e-3 1e-4] \
            [near_relative $fall -1.2e-3 1e-4]
    } -result {1 1 1}

    # 1 uA out of IN holds sh 30 mV below rest, so the push less the leak raises the hold
    # node by 49 nA x 1 us / 10 pF = 4.9 mV between the probes
    test model-blh-push-$simulator "the push raises the hold node below rest in $simulator" -body {
        set params [changed_params blh_push.params $holder_changes]
        set stimulus [makeFile [join [list "# 1 uA out of IN, the holder probed twice" \
            "reset 0 0" "code 0 2" "current 0 -1" "probe 1000 early" "probe 2000 late" "end 2000"] \n] blh_push.stim]
        set figures [run_model $simulator $params $stimulus]
        set rise [expr {[dict get $figures late_blh] - [dict get $figures early_blh]}]
        list [expr {[dict get $figures early_sh] < -0.01}] [expr {[dict get $figures late_sh] < -0.01}] \
            [near_relative $rise 4.9e-3 1e-4]
    } -result {1 1 1}

    # and then settles where the push equals the leak, at sh = 0, with the hold node at
    # G fvf / (1 + G) = 0.2 x 0.15 V / 1.2 = 25 mV
    test model-blh-rest-$simulator "the holder returns sh to rest in $simulator" -body {
        set params [changed_params blh_rest.params $holder_changes]
        set stimulus [makeFile [join [list "# 1 uA out of IN, the holder probed once settled" \
            "reset 0 0" "code 0 2" "current 0 -1" "probe 80000 settled" "end 80000"] \n] blh_rest.stim]
        set figures [run_model $simulator $params $stimulus]
        list [near [dict get $figures settled_fvf] 0.15 1e-9] [near [dict get $figures settled_sh] 0.0 1e-5] \
            [near_relative [dict get $figures settled_blh] 0.025 1e-3]
    } -result {1 1 1}

    # the same sag with the reference's gain doubled lowers sh by 2.4 times the hold node's sag
    test model-blh-ref-gain-$simulator "the reference's measured gain scales its path to sh in $simulator" -body {
        set params [changed_params blh_ref.params [concat $holder_changes {blh_ref_gain 2}]]
        set stimulus [makeFile [join [list "# 1 uA into IN, the holder probed twice" \
            "reset 0 0" "code 0 2" "current 0 1" "probe 5000 early" "probe 15000 late" "end 15000"] \n] blh_ref.stim]
        set figures [run_model $simulator $params $stimulus]
        set sag [expr {[dict get $figures late_blh] - [dict get $figures early_blh]}]
        set fall [expr {[dict get $figures late_sh] - [dict get $figures early_sh]}]
        list [near_relative $sag -1e-3 1e-4] [near_relative $fall -2.4e-3 1e-4]
    } -result {1 1}

    test model-blh-ref-gain-zero-$simulator "a reference gain of zero fails in $simulator" -body {
        run_model $simulator [changed_params blh_ref_zero.params {blh_ref_gain 0}] [file join $cases model_event.stim]
    } -returnCodes error -match glob -result {*blh_ref_gain must be positive*}

    test model-blh-order-$simulator "a holder leak above its push fails in $simulator" -body {
        run_model $simulator [changed_params blh_order.params {blh_leak_a 60e-9}] [file join $cases model_event.stim]
    } -returnCodes error -match glob -result {*blh_leak_a*must lie below blh_push_a*}

    test model-blh-hold-$simulator "a holder without a hold capacitance fails in $simulator" -body {
        run_model $simulator [changed_params blh_hold.params {blh_hold_f 0}] [file join $cases model_event.stim]
    } -returnCodes error -match glob -result {*blh_hold_f must be positive*}

    test model-blh-filter-$simulator "a negative vcm filter time fails in $simulator" -body {
        run_model $simulator [changed_params blh_filter.params {blh_vcm_ns -400}] [file join $cases model_event.stim]
    } -returnCodes error -match glob -result {*blh_vcm_ns must be positive*}

    test model-blh-missing-$simulator "a parameter file without the holder's leak fails in $simulator" -body {
        set params [edited_params no_blh_leak.params {^blh_leak_a .*$} {}]
        run_model $simulator $params [file join $cases model_event.stim]
    } -returnCodes error -match glob -result {*lacks blh_leak_a*}

    test model-blh-garbled-$simulator "a garbled holder width fails in $simulator" -body {
        set params [edited_params garbled_blh.params {^blh_width_v .*$} {blh_width_v 0.8e-3x}]
        run_model $simulator $params [file join $cases model_event.stim]
    } -returnCodes error -match glob -result {*'0.8e-3x' of blh_width_v is not a number*}

    # clip levels hit exactly, and OUT capped below the shaper's own clip
    test model-clip-$simulator "fvf, shaper and OUT clip at their levels in $simulator" -body {
        set changes {fvf_low_v -0.3 fvf_high_v 0.3 shaper_low_v -0.6 shaper_high_v 0.6 pd_high_v 1.3}
        set params [changed_params clip.params $changes]
        set trace [file join $run_dir clip_$simulator.trace]
        run_model $simulator $params [file join $cases model_clip.stim] $trace
        set columns [read_trace $trace]
        set times [dict get $columns time_ns]
        list [near [expr {[lindex $times 1] - [lindex $times 0]}] 1.0 1e-9] \
            [near [largest [dict get $columns sh]] 0.6 1e-12] \
            [near [smallest [dict get $columns sh]] -0.6 1e-12] \
            [near [smallest [dict get $columns fvf]] -0.3 1e-12] \
            [near [largest [dict get $columns fvf]] 0.3 1e-12] \
            [near [largest [dict get $columns out]] 1.3 1e-12]
    } -result {1 1 1 1 1 1}

    # HOLD keeps the peak with a droop of -1 mV/us for 2 us, RESET clears it
    test model-hold-$simulator "HOLD keeps OUT against a second event, RESET clears it in $simulator" -body {
        set params [changed_params hold.params {pd_droop_v_per_us -0.001}]
        set figures [run_model $simulator $params [file join $cases model_hold.stim]]
        set parameters [ideal_parameters]
        set pedestal [expr {[dict get $parameters vcm_v] + [dict get $parameters pd_offset_v]}]
        set tracked [dict get $figures tracked]
        set held [dict get $figures held]
        set expected [expr {7 * [step_height $parameters 0 10] * 2 / exp(2)}]
        list [near_relative [expr {$tracked - $pedestal}] $expected 1e-3] \
            [near [expr {$held - $tracked}] -0.002 5e-7] \
            [near [dict get $figures cleared] $pedestal 1e-9]
    } -result {1 1 1}

    # a 4th-order section against 1 - exp(-x) (1 + x + x^2/2 + x^3/6)
    # With four poles this close to z = 1 the direct form loses about 3e-5 of the step to
    # rounding in double precision. The bilinear transform alone, in exact arithmetic, is
    # within 1e-7, so the limit of 1e-4 sits just above the rounding.
    test model-section-$simulator "the step response of 1/(1 + 175 s)^4 in $simulator" -body {
        set changes {
            preamp_g0_rf_ohm 1e14 preamp_g0_decay_ns 3e12
            integrator_c3_d1 700 integrator_c3_d2 183750 integrator_c3_d3 21437500
            integrator_c3_d4 937890625
            bandpass_c3_n0 1 bandpass_c3_n1 0 bandpass_c3_d1 0 bandpass_c3_d2 0
        }
        set params [changed_params section.params $changes]
        set figures [run_model $simulator $params [file join $cases model_section.stim]]
        set step [expr {-[step_height [ideal_parameters] 0 10]}]
        set worst 0.0
        foreach x {1 2 3 4 6 8 20} {
            set expected [expr {$step * (1 - exp(-$x) * (1 + $x + $x ** 2 / 2.0 + $x ** 3 / 6.0))}]
            set error [expr {abs([dict get $figures tau${x}_fvf] - $expected) / abs($step)}]
            set worst [expr {max($worst, $error)}]
        }
        puts "model: 4th-order section within [format %.2g $worst] of its step in $simulator"
        expr {$worst < 1e-4}
    } -result 1

    # a 5th-order section of five real poles against its partial fractions
    test model-section-fifth-$simulator "the step response of five real poles in $simulator" -body {
        set taus {175.0 120.0 60.0 20.0 5.0}
        set coefficients {1.0}
        foreach tau $taus {
            set product {}
            for {set k 0} {$k <= [llength $coefficients]} {incr k} {
                set low [expr {$k < [llength $coefficients] ? [lindex $coefficients $k] : 0.0}]
                set high [expr {$k > 0 ? [lindex $coefficients $k-1] * $tau : 0.0}]
                lappend product [expr {$low + $high}]
            }
            set coefficients $product
        }
        set changes {preamp_g0_rf_ohm 1e14 preamp_g0_decay_ns 3e12
                     bandpass_c3_n0 1 bandpass_c3_n1 0 bandpass_c3_d1 0 bandpass_c3_d2 0}
        foreach k {1 2 3 4 5} {
            lappend changes integrator_c3_d$k [lindex $coefficients $k]
        }
        set params [changed_params fifth.params $changes]
        set figures [run_model $simulator $params [file join $cases model_section.stim]]
        set step [expr {-[step_height [ideal_parameters] 0 10]}]
        set worst 0.0
        foreach x {1 2 3 4 6 8 20} {
            set t [expr {$x * 175.0}]
            set response 1.0
            foreach tau $taus {
                set weight 1.0
                foreach other $taus {
                    if {$other != $tau} {
                        set weight [expr {$weight * $tau / ($tau - $other)}]
                    }
                }
                set response [expr {$response - $weight * exp(-$t / $tau)}]
            }
            set error [expr {abs([dict get $figures tau${x}_fvf] - $step * $response) / abs($step)}]
            set worst [expr {max($worst, $error)}]
        }
        puts "model: 5th-order section within [format %.2g $worst] of its step in $simulator"
        expr {$worst < 1e-4}
    } -result 1

    # the pin-level wrapper holds the same event as the stimulus testbench
    test model-pins-$simulator "noonshaper_pins holds the event of model_event.stim in $simulator" -body {
        set pins_executable [model::build $simulator [file join $build_dir pins_$simulator] \
                            [file join $cases model_pins_tb.sv] pins_testbench]
        set pins [model::run $simulator $pins_executable $ideal [file join $cases model_event.stim]]
        set stimulus [run_model $simulator $ideal [file join $cases model_event.stim]]
        list [dict get $pins steps] [near_relative [dict get $pins held] [dict get $stimulus held] 1e-9]
    } -result {2400 1}

    # static transfers, with the shaper's clip levels at 1 V so that every curve rises
    # over the swing. The ideal chain peaks at G = 7 (Q/Cf) 2/e^2 = 10.1 mV/pe, so a
    # 2.5-pe event reaches 25.3 mV and a 25-pe event 252.6 mV at sh.
    test model-transfer-gain-$simulator "k2 = 0.1/V raises the gain by 2.27% from 2.5 to 25 pe in $simulator" -body {
        set params [changed_params square.params {shaper_k2_per_v 0.1 shaper_low_v -1 shaper_high_v 1}]
        set figures [held_events $simulator $params {2.5 25}]
        set growth [expr {([dict get $figures 25] / 25) / ([dict get $figures 2.5] / 2.5) - 1}]

        # (1 + 0.1 x 0.2526) / (1 + 0.1 x 0.02526) - 1
        near $growth 0.02267 2e-5
    } -result 1

    test model-transfer-cube-$simulator "k3 = -0.2/V2 lowers the gain by 5.06% from 5 to 50 pe in $simulator" -body {
        set params [changed_params cube.params {shaper_k3_per_v2 -0.2 shaper_low_v -1 shaper_high_v 1}]
        set figures [held_events $simulator $params {5 50}]
        set growth [expr {([dict get $figures 50] / 50) / ([dict get $figures 5] / 5) - 1}]

        # (1 - 0.2 x 0.5053^2) / (1 - 0.2 x 0.05053^2) - 1
        near $growth -0.05057 2e-5
    } -result 1

    # Q^2 against its least-squares line over the row's charges is 353.48 pe^2 off at
    # 50 pe, which is its largest residual, so the INL is k2 G^2 353.48 over the 50-pe height
    test model-transfer-inl-$simulator "k2 = 0.1/V gives the INL worked out by hand in $simulator" -body {
        set params [changed_params inl.params {shaper_k2_per_v 0.1 shaper_low_v -1 shaper_high_v 1}]
        set charges {1 2 5 10 20 30 40 50}
        set figures [held_events $simulator $params $charges]
        set heights {}
        foreach charge $charges {
            lappend heights [dict get $figures $charge]
        }
        set gain [expr {7 * [step_height [ideal_parameters] 0 1] * 2 / exp(2)}]
        set full_scale [expr {$gain * 50 * (1 + 0.1 * $gain * 50)}]
        set expected [expr {0.1 * $gain ** 2 * 353.48 / $full_scale * 100}]
        puts [format "model: INL %.4f%% FS against %.4f%% by hand in %s" [measure::inl_pct $charges $heights] $expected $simulator]
        near_relative [measure::inl_pct $charges $heights] $expected 2e-3
    } -result 1

    # the peak detector's own curve bends OUT and leaves sh straight
    test model-transfer-detector-$simulator "pd_k2 = 0.1/V bends OUT by 2.27% and not sh in $simulator" -body {
        set params [changed_params detector.params {pd_k2_per_v 0.1 shaper_low_v -1 shaper_high_v 1}]
        set figures [held_events $simulator $params {2.5 25}]
        set growth [expr {([dict get $figures 25] / 25) / ([dict get $figures 2.5] / 2.5) - 1}]
        set shaper [expr {([dict get $figures sh_25] / 25) / ([dict get $figures sh_2.5] / 2.5) - 1}]
        list [near $growth 0.02267 2e-5] [near $shaper 0 1e-9]
    } -result {1 1}

    test model-transfer-missing-$simulator "a parameter file without the shaper transfer fails in $simulator" -body {
        set params [edited_params no_transfer.params {^shaper_k2_per_v .*$} {}]
        run_model $simulator $params [file join $cases model_event.stim]
    } -returnCodes error -match glob -result {*lacks shaper_k2_per_v*}

    test model-transfer-garbled-$simulator "a garbled transfer term fails in $simulator" -body {
        set params [edited_params garbled_transfer.params {^shaper_k3_per_v2 .*$} {shaper_k3_per_v2 -0.0x7}]
        run_model $simulator $params [file join $cases model_event.stim]
    } -returnCodes error -match glob -result {*'-0.0x7' of shaper_k3_per_v2 is not a number*}

    # 1 - 3 x 2 x 0.6^2 is below zero, so the curve turns over inside the swing
    test model-transfer-turning-$simulator "a shaper transfer that turns over within the swing fails in $simulator" -body {
        set params [changed_params turning.params {shaper_k3_per_v2 -2 shaper_low_v -0.6 shaper_high_v 0.6}]
        run_model $simulator $params [file join $cases model_event.stim]
    } -returnCodes error -match glob -result {*shaper transfer*does not rise*}

    test model-transfer-detector-turning-$simulator "a peak detector transfer that turns over fails in $simulator" -body {
        set params [changed_params detector_turning.params {pd_k2_per_v -1 shaper_low_v -0.6 shaper_high_v 0.6}]
        run_model $simulator $params [file join $cases model_event.stim]
    } -returnCodes error -match glob -result {*peak detector transfer*does not rise*}

    # parameter files that must fail
    test model-params-missing-$simulator "a missing parameter file fails in $simulator" -body {
        run_model $simulator [file join $cases model_none.params] [file join $cases model_event.stim]
    } -returnCodes error -match glob -result {*cannot open parameter file*}

    test model-params-garbled-$simulator "a garbled value fails in $simulator" -body {
        set params [edited_params garbled.params {^vcm_v .*$} {vcm_v 0.9x}]
        run_model $simulator $params [file join $cases model_event.stim]
    } -returnCodes error -match glob -result {*'0.9x' of vcm_v is not a number*}

    test model-params-unknown-$simulator "an unknown name fails in $simulator" -body {
        set params [edited_params unknown.params {^vcm_v } {vcm_volts }]
        run_model $simulator $params [file join $cases model_event.stim]
    } -returnCodes error -match glob -result {*unknown parameter vcm_volts*}

    test model-params-lacking-$simulator "a missing name fails in $simulator" -body {
        set params [edited_params lacking.params {^pd_high_v .*$} {}]
        run_model $simulator $params [file join $cases model_event.stim]
    } -returnCodes error -match glob -result {*lacks pd_high_v*}

    test model-params-twice-$simulator "a repeated name fails in $simulator" -body {
        set params [edited_params twice.params {^vcm_v .*$} "vcm_v 0.9\nvcm_v 0.8"]
        run_model $simulator $params [file join $cases model_event.stim]
    } -returnCodes error -match glob -result {*vcm_v is given twice*}

    test model-params-short-$simulator "a line without a value fails in $simulator" -body {
        set params [edited_params short.params {^vcm_v .*$} {vcm_v}]
        run_model $simulator $params [file join $cases model_event.stim]
    } -returnCodes error -match glob -result {*expected a name and a value*}

    # stimulus files that must fail
    test model-stimulus-missing-$simulator "a missing stimulus file fails in $simulator" -body {
        run_model $simulator $ideal [file join $cases model_none.stim]
    } -returnCodes error -match glob -result {*cannot open stimulus file*}

    test model-stimulus-unknown-$simulator "an unknown command fails in $simulator" -body {
        set stimulus [makeFile "reset 0 0\npulse 10 1\nend 20" unknown.stim]
        run_model $simulator $ideal $stimulus
    } -returnCodes error -match glob -result {*line 2: unknown command 'pulse'*}

    test model-stimulus-backwards-$simulator "a time that goes back fails in $simulator" -body {
        set stimulus [makeFile "event 100 1\nsample 50 early\nend 200" backwards.stim]
        run_model $simulator $ideal $stimulus
    } -returnCodes error -match glob -result {*line 2: time 50 ns goes back from 100 ns*}

    test model-stimulus-garbled-$simulator "a garbled time fails in $simulator" -body {
        set stimulus [makeFile "event 1O0 1\nend 200" garbled.stim]
        run_model $simulator $ideal $stimulus
    } -returnCodes error -match glob -result {*line 1: time '1O0' is not a number*}

    test model-stimulus-code-$simulator "code 8 fails in $simulator" -body {
        set stimulus [makeFile "code 0 8\nend 200" code.stim]
        run_model $simulator $ideal $stimulus
    } -returnCodes error -match glob -result {*line 1: code '8' is not 1 to 7*}

    test model-stimulus-name-$simulator "a sample name with an equals sign fails in $simulator" -body {
        set stimulus [makeFile "sample 10 held=1\nend 20" name.stim]
        run_model $simulator $ideal $stimulus
    } -returnCodes error -match glob -result {*line 1: 'held=1' is not a name*}

    test model-stimulus-words-$simulator "a line with an extra word fails in $simulator" -body {
        set stimulus [makeFile "hold 10 1 now\nend 200" words.stim]
        run_model $simulator $ideal $stimulus
    } -returnCodes error -match glob -result {*line 1: too many words*}
}

# the same figures from both simulators
test model-agreement {Icarus and Verilator print the same figures for one event} -body {
    set icarus [run_model icarus $ideal [file join $cases model_event.stim]]
    set verilator [run_model verilator $ideal [file join $cases model_event.stim]]
    list [dict size $icarus] [model::disagreement $icarus $verilator]
} -result {20 {}}

test model-steps {the run ends at its end line} -body {
    dict get [run_model verilator $ideal [file join $cases model_event.stim]] steps
} -result 2401

test model-sample-names {sample names may carry a charge with a point} -body {
    set stimulus [makeFile "reset 0 0\nsample 10 before_1.5\nprobe 20 early_2.0\nend 20" names.stim]
    set figures [run_model icarus $ideal $stimulus]
    lsort [dict keys $figures]
} -result {before_1.5 early_2.0_blh early_2.0_csa early_2.0_fvf early_2.0_out early_2.0_servo early_2.0_sh steps}

# runner
test model-read-garbled {a parameter file line that is not a name and a number fails} -body {
    model::read_params [makeFile "vcm_v 0.9\npd_gain one\n" garbled_read.params]
} -returnCodes error -match glob -result {*line 'pd_gain one' that is not a name and a number*}

test model-write-garbled {a parameter that is not a number is not written} -body {
    model::write_params [file join $run_dir garbled_write.params] {vcm_v 0.9x}
} -returnCodes error -match glob -result {*vcm_v = '0.9x' is not a number*}

test model-write-nan {nan is not written} -body {
    model::write_params [file join $run_dir nan_write.params] {vcm_v NaN}
} -returnCodes error -match glob -result {*not a number*}

test model-unknown-simulator {an unknown simulator fails} -body {
    model::build nosim [file join $run_dir nosim]
} -returnCodes error -match glob -result {*unknown simulator 'nosim'*}

cleanupTests
