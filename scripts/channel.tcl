#!/usr/bin/env tclsh
# Channel netlist from the block netlists

set blocks {bias preamp servo integrator fvf bandpass blh peak_det}

# block port -> channel net, loop pairs joined
set joined {
    bias       {ibias ibias ib_pre ib_pre ib_fvf ib_fvf ib_bp ib_bp ib_pd ib_pd ib_srv ib_srv
                ib_blh ib_blh vref_csa vref_csa vref_in vref_in vcm_sh vcm_sh vdd vdd vss vss}
    preamp     {fb in inm in out csa_out vref vref_in gain gain ib ib_pre vdd vdd vss vss
                dbd recycle dbg recycle}
    servo      {sense csa_out ref vref_csa sink in hold servo_gate gate servo_gate ib ib_srv
                vdd vdd vss vss}
    integrator {in csa_out out x tau0 tau0 tau1 tau1 tau2 tau2 vdd vdd vss vss}
    fvf        {in x out fvf_out drain fvf_drain gate fvf_drain ib ib_fvf vdd vdd vss vss}
    bandpass   {in fvf_out vsum vsum vn vsum out sh_out vcm vcm_bp tau0 tau0 tau1 tau1 tau2 tau2
                ib ib_bp vdd vdd vss vss}
    blh        {sense sh_out ref vcm_sh hold vcm_bp tau0 tau0 tau1 tau1 tau2 tau2 ib ib_blh
                vdd vdd vss vss}
    peak_det   {in sh_out fbn out out out hold hold reset reset ib ib_pd vdd vdd vss vss}
}

# the same with every loop open at its own pair of ports
set opened [dict replace $joined \
    preamp   {fb in inm inm out csa_out vref vref_in gain gain ib ib_pre vdd vdd vss vss
              dbd recycle_drain dbg recycle_gate} \
    servo    {sense csa_out ref vref_csa sink in hold servo_hold gate servo_gate ib ib_srv
              vdd vdd vss vss} \
    fvf      {in x out fvf_out drain fvf_drain gate fvf_gate ib ib_fvf vdd vdd vss vss} \
    bandpass {in fvf_out vsum vsum vn vn out sh_out vcm blh_gate tau0 tau0 tau1 tau1 tau2 tau2
              ib ib_bp vdd vdd vss vss} \
    blh      {sense sh_out ref vcm_sh hold blh_hold tau0 tau0 tau1 tau1 tau2 tau2 ib ib_blh
              vdd vdd vss vss} \
    peak_det {in sh_out fbn fbn out out hold hold reset reset ib ib_pd vdd vdd vss vss}]

set pins {in out tau0 tau1 tau2 gain hold reset ibias vdd vss}
set loop_pins {inm fvf_gate fvf_drain vn vsum fbn servo_gate servo_hold recycle_gate recycle_drain blh_gate blh_hold}

proc read_block {path name} {
    set handle [open $path]
    set text [read $handle]
    close $handle

    # join continuation lines and drop the deck end
    set text [string map [list "\n+" " "] $text]
    regsub -all -line -nocase {^\.end\s*$} $text {} text
    if {![regexp -line -nocase "^\\.subckt\\s+$name\\s+(.*)\$" $text -> ports]} {
        error "$path has no .subckt $name"
    }
    return [list [string trim $text] $ports]
}

proc instance {name ports connections} {
    set nets {}
    foreach port $ports {
        if {![dict exists $connections $port]} {
            error "port $port of $name has no net in the channel"
        }
        lappend nets [dict get $connections $port]
    }
    foreach port [dict keys $connections] {
        if {$port ni $ports} {
            error "$name has no port $port"
        }
    }
    return "x$name $nets $name"
}

proc top {name pins blocks ports connections} {
    set lines [list ".subckt $name $pins"]
    foreach block $blocks {
        lappend lines [instance $block [dict get $ports $block] [dict get $connections $block]]
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

# top subcircuits for a netlist that already holds the blocks
proc channel_tops {netlist_text} {
    global blocks joined opened pins loop_pins
    set text [string map [list "\n+" " "] $netlist_text]
    set ports {}
    foreach block $blocks {
        if {![regexp -line -nocase "^\\.subckt\\s+$block\\s+(.*)\$" $text -> block_ports]} {
            error "the netlist has no .subckt $block"
        }
        dict set ports $block [string trim $block_ports]
    }
    return "[top noonshaper $pins $blocks $ports $joined]\n\n[top noonshaper_loops [concat $pins $loop_pins] $blocks $ports $opened]"
}

if {[info script] ne $argv0} {
    return
}

if {[llength $argv] < 2 || [llength $argv] > 3} {
    puts stderr "usage: channel.tcl NETLIST_DIR OUTPUT ?EXTRACTED_DIR?"
    exit 2
}
lassign $argv netlist_dir output extracted_dir

# a drawn block comes from its extraction when one is given
set bodies {}
set ports {}
foreach block $blocks {
    set path [file join $netlist_dir $block.spice]
    if {$extracted_dir ne "" && [file exists [file join $extracted_dir $block.spice]]} {
        set path [file join $extracted_dir $block.spice]
        puts "$block from $path"
    }
    lassign [read_block $path $block] body block_ports
    lappend bodies $body
    dict set ports $block $block_ports
}

set handle [open $output w]
puts $handle "* noonshaper channel, written by scripts/channel.tcl from the block netlists; do not edit\n"
puts $handle [join $bodies \n\n]
puts $handle "\n[top noonshaper $pins $blocks $ports $joined]"
puts $handle "\n[top noonshaper_loops [concat $pins $loop_pins] $blocks $ports $opened]"
close $handle
puts "wrote $output"
