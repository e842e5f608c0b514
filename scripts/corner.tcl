#!/usr/bin/env tclsh
# Corner headers for plain ngspice decks

set corners {
    tt            {tt 1.80  27 typical typical}
    ss_cold       {ss 1.62 -40 high    high}
    ss_hot        {ss 1.62  85 high    high}
    ff_hot        {ff 1.98  85 low     low}
    ff_cold       {ff 1.98 -40 low     low}
    ss_cold_lowrc {ss 1.62 -40 low     low}
    ss_hot_lowrc  {ss 1.62  85 low     low}
    ff_cold_highrc {ff 1.98 -40 high   high}
    ff_hot_highrc {ff 1.98  85 high    high}
}

# signoff's ngspice init for the kit
set spice_init {
    {set num_threads=1}
    {set ng_nomodcheck}
    {set norefvalue}
    {set numdgt=10}
    {set ngbehavior=hsa}
}

# make ngspice runs from this process read the kit as signoff does
proc use_spice_init {run_dir} {
    global spice_init env
    set handle [open [file join $run_dir .spiceinit] w]
    puts $handle [join $spice_init \n]
    close $handle
    set env(SPICE_USERINIT_DIR) $run_dir
}

proc header {name} {
    global corners env
    if {![dict exists $corners $name]} {
        error "unknown corner $name"
    }
    lassign [dict get $corners $name] process vdd temp res cap
    set kit [file join $env(PDK_ROOT) sky130A libs.tech combined]
    set lines [list "* corner $name: $process, $vdd V, $temp C, res $res, cap $cap"]
    foreach switch {MC_MM_SWITCH MC_PR_SWITCH} {
        lappend lines ".param $switch=0"
    }
    foreach factor {corner_factor process_mc_factor mismatch_factor} {
        lappend lines ".param $factor=1"
    }
    set res_name [expr {$res eq "typical" ? "nom" : $res}]
    set cap_name [expr {$cap eq "typical" ? "nom" : $cap}]
    foreach file [list parameters_fet_$process.spice parameters_res_$res_name.spice \
                      parameters_cap_$cap_name.spice models_global.spice models_fet.spice \
                      models_bjt.spice models_diodes.spice models_resistors.spice \
                      models_capacitors.spice] {
        lappend lines ".include $kit/continuous/$file"
    }
    lappend lines ".include $kit/corners/$process.spice"
    lappend lines ".include $kit/corners/$process/specialized_cells.spice"
    lappend lines ".include $kit/rescap/res_${res}__cap_$cap.spice"
    lappend lines ".include $kit/rescap/res_${res}__cap_${cap}__lin.spice"
    lappend lines ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]
}

if {[info script] eq $argv0} {
    if {[llength $argv] != 1} {
        puts stderr "usage: corner.tcl CORNER"
        exit 2
    }
    puts [header [lindex $argv 0]]
}
