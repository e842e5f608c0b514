# Channel model runner

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $model::root sim measure.tcl]

proc model::require {tool} {
    if {[auto_execok $tool] eq ""} {
        error "model: $tool is not on PATH"
    }
}

# run one build command and keep its output in a log
proc model::build_step {command log} {
    if {[catch {exec {*}$command > $log 2>@1}]} {
        set handle [open $log]
        set lines [split [string trim [read $handle]] \n]
        close $handle
        error "model: [lindex $command 0] failed, see $log:\n[join [lrange $lines end-20 end] \n]"
    }
}

# compile the model into dir and return the command that runs it
# A testbench of your own (with its top module's name) that clocks noonshaper_pins
# needs delays, so Verilator builds it with --timing. The model itself has no delays
# and no timescale, which such a testbench's own timescale does not need.
proc model::build {simulator dir {testbench ""} {top testbench}} {
    variable root
    set timing {}
    if {$testbench eq ""} {
        set testbench [file join $root model testbench.sv]
    } else {
        set timing {--timing -Wno-TIMESCALEMOD}
    }
    set sources [list [file join $root model noonshaper.sv] $testbench]
    if {$simulator ni {icarus verilator}} {
        error "model: unknown simulator '$simulator', expected icarus or verilator"
    }
    set dir [file normalize $dir]
    file mkdir $dir
    puts "model: building $simulator in $dir"
    switch -- $simulator {
        icarus {
            require iverilog
            require vvp
            set executable [file join $dir noonshaper.vvp]
            file delete $executable
            build_step [list iverilog -g2012 -s $top -o $executable {*}$sources] \
                [file join $dir build.log]
            set command [list vvp -n $executable]
        }
        verilator {
            require verilator
            set executable [file join $dir noonshaper]
            file delete $executable

            # two C++ jobs, so parallel builds leave room on the shared machine
            build_step [list verilator --binary {*}$timing -j 2 --top-module $top -Mdir $dir \
                            -o noonshaper {*}$sources] [file join $dir build.log]
            set command [list $executable +verilator+quiet]
        }
    }
    if {![file exists $executable]} {
        error "model: $simulator built no $executable"
    }
    return $command
}

# run the model and return every printed figure as a dict
proc model::run {simulator executable params stimulus {trace ""} {trace_every ""}} {
    set command [list {*}$executable +params=$params +stimulus=$stimulus]
    if {$trace ne ""} {
        lappend command +trace=$trace
        if {$trace_every ne ""} {
            lappend command +trace_every=$trace_every
        }
    }
    puts "model: running $simulator on [file tail $stimulus]"
    set failed [catch {exec {*}$command 2>@1} output]
    if {$failed} {
        set output [regsub {\n?child process exited abnormally$} $output ""]
    }

    # an error line fails the run even when the simulator exits with 0
    foreach line [split $output \n] {
        if {[string match *ERROR* $line]} {
            error "model: $simulator: [string trim $line]"
        }
    }
    if {$failed} {
        error "model: $simulator failed:\n$output"
    }

    # collect name = number
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^([\w.-]+) = (\S+)$} [string trim $line] -> name value]} {
            continue
        }
        if {![measure::is_number $value]} {
            error "model: $simulator printed $name = $value, which is not a number"
        }
        if {[dict exists $figures $name]} {
            error "model: $simulator printed $name twice"
        }
        dict set figures $name $value
    }
    if {![dict exists $figures steps]} {
        error "model: $simulator printed no step count:\n$output"
    }
    return $figures
}

# figures of two runs that differ by more than rounding, as {name first second ...}
proc model::disagreement {first second} {
    # Icarus and Verilator compute in IEEE doubles in the same order and both take $exp
    # and the reading of numbers from the C library. In the model tests they printed the
    # same figures to 15 digits and the same traces to 12. The tolerance of 1e-9 relative
    # (1e-15 V near zero) leaves room for another C library and is far below any
    # modelling error.
    set tolerance 1e-9
    set floor 1e-15
    set differences {}
    foreach name [lsort -unique [concat [dict keys $first] [dict keys $second]]] {
        if {![dict exists $first $name] || ![dict exists $second $name]} {
            lappend differences $name [expr {[dict exists $first $name] ? [dict get $first $name] : "none"}] \
                [expr {[dict exists $second $name] ? [dict get $second $name] : "none"}]
            continue
        }
        set a [dict get $first $name]
        set b [dict get $second $name]
        if {abs($a - $b) > max($floor, $tolerance * max(abs($a), abs($b)))} {
            lappend differences $name $a $b
        }
    }
    return $differences
}

# write a parameter file from a dict of name and value
proc model::write_params {path parameters {title "Channel model parameters"}} {
    set lines [list "# $title"]
    dict for {name value} $parameters {
        if {![string is double -strict $value] || [string match -nocase *nan* $value]
            || [string match -nocase *inf* $value]} {
            error "model: parameter $name = '$value' is not a number"
        }
        lappend lines "$name [expr {double($value)}]"
    }
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
}

# read a parameter file into a dict of name and value; comments and blank lines are skipped
proc model::read_params {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    set parameters [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        if {[llength $line] != 2 || ![measure::is_number [lindex $line 1]]} {
            error "model: $path has a line '$line' that is not a name and a number"
        }
        dict set parameters {*}$line
    }
    return $parameters
}

# build both simulators when run as a script (tclsh model/runner.tcl DIR)
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: runner.tcl DIR"
        exit 2
    }
    foreach simulator {icarus verilator} {
        set start [clock milliseconds]
        set command [model::build $simulator [file join [lindex $argv 0] $simulator]]
        puts [format "model: %s built in %.2f s, run as %s" $simulator \
                  [expr {([clock milliseconds] - $start) / 1000.0}] $command]
    }
}
