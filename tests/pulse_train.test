# Pulse train tests

package require tcltest
namespace import ::tcltest::*
configure -tmpdir [file join [file dirname [file normalize [info script]]] .. build tests]
source [file join [file dirname [info script]] .. scripts pulse_train.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# charge under a list of PWL points
proc charge_of {points} {
    set total 0.0
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq {}} {
            break
        }
        set total [expr {$total + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
    }
    return $total
}

test times-seeded {the same seed gives the same times} -body {
    expr {[pulse_train::times 11 100e3 5e-6 600e-6] eq [pulse_train::times 11 100e3 5e-6 600e-6]}
} -result 1

test times-rate {a long train comes near its mean rate} -body {
    set times [pulse_train::times 3 1e6 0 10e-3]
    near [llength $times] 10000 400
} -result 1

test points-single {one triangle: peak at 1 ns, back to zero at 3 ns} -body {
    set points [pulse_train::points {10e-9} 160e-15]
    list [llength $points] [near [lindex $points 5] [expr {2 * 160e-15 / 3e-9}] 1e-12] \
        [lindex $points 7] [near [charge_of $points] 160e-15 1e-21]
} -result {8 1 0.000000000e+00 1}

test points-overlap {overlapping triangles keep their charge and rising times} -body {
    set points [pulse_train::points {10e-9 11.5e-9 12e-9} 160e-15]
    set rising 1
    foreach {t0 -} [lrange $points 0 end-2] {t1 -} [lrange $points 2 end] {
        if {$t1 ne {} && $t1 <= $t0} {
            set rising 0
        }
    }
    list $rising [near [charge_of $points] [expr {3 * 160e-15}] 1e-21]
} -result {1 1}

test write-files {the source and the times are written} -setup {
    set directory [makeDirectory train]
} -body {
    pulse_train::write [file join $directory t.pwl] [file join $directory t.txt] Itest {1e-6 2e-6} 160e-15 "two pulses"
    set handle [open [file join $directory t.pwl]]
    set text [read $handle]
    close $handle
    set handle [open [file join $directory t.txt]]
    set times [read $handle]
    close $handle
    list [regexp {\nItest cath sipm pwl\(\n} $text] [llength [regexp -all -inline -line {^\+ \S+ \S+$} $text]] \
        [llength $times]
} -result {1 7 2}

cleanupTests
