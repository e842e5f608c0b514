# Band-pass stage layout

# Start the top cell (make layout runs this from build/layout)
drc off
cellname rename (UNNAMED) bandpass
load bandpass

# Draw in um on the 5 nm grid
proc um {v} { format %.3f [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1,$x2)}]]um [um [expr {min($y1,$y2)}]]um \
        [um [expr {max($x1,$x2)}]]um [um [expr {max($y1,$y2)}]]um
    paint $layer
}

proc hwire {layer x1 x2 y w} { rect $layer $x1 [expr {$y - $w/2.0}] $x2 [expr {$y + $w/2.0}] }
proc vwire {layer x y1 y2 w} { rect $layer [expr {$x - $w/2.0}] $y1 [expr {$x + $w/2.0}] $y2 }

# Paint a cut on its landing pads (width, height). Magic's minimum cut box
# misses the larger enclosure both decks ask for on one pair of sides.
array set cutsize {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}
array set landing {
    mcon {metal1 0.29 0.23}
    via1 {metal1 0.26 0.32 metal2 0.32 0.26}
    via2 {metal2 0.37 0.28 metal3 0.37 0.37}
    via3 {metal3 0.38 0.38 metal4 0.38 0.38}
    via4 {metal5 1.42 1.42}
}
proc box2 {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}
proc cut {type x y} {
    foreach {layer w h} $::landing($type) { box2 $layer $x $y $w $h }
    box2 $type $x $y $::cutsize($type) $::cutsize($type)
}

proc at {x y} { box [um $x]um [um $y]um [um $x]um [um $y]um }

proc portlabel {name layer x y} {
    box [um [expr {$x - 0.1}]]um [um [expr {$y - 0.1}]]um [um [expr {$x + 0.1}]]um [um [expr {$y + 0.1}]]um
    label $name c $layer
    port make
}

# Route in channels: one metal2 track per net, metal1 drops, metal3 jumpers.
# A supply track runs between out and n1, which would otherwise couple
# across M6 (about 20 fF) and bypass Rz.
set base(C)  1.0
set base(BN) 29.2
set base(BP) 34.8
set base(A)  46.4
set tracks(C)  {p3b2 p3b1 p3b0 p2b2 p2b1 p2b0 taub2 taub1 taub0 ib pbias d1 nb clamp1 clamp2 out vss n1 n2 vsum}
set tracks(BN) {taub2 taub1 taub0 tau2 tau1 tau0 ib d1 n1}
set tracks(BP) {tau2 tau1 tau0 vn pbias vcmf}
set tracks(A)  {taub2 taub1 taub0 pbias d1 up1 up2 tail n1 vdd out}

proc ty {channel net} {
    set k [lsearch -exact $::tracks($channel) $net]
    if {$k < 0} { error "no track for $net in channel $channel" }
    expr {$::base($channel) + 0.6 * $k}
}

proc reach {channel net x} { lappend ::span($channel,$net) $x }

proc jumper {net x y1 y2 channels} {
    vwire metal3 $x $y1 $y2 0.5
    foreach channel $channels {
        cut via2 $x [ty $channel $net]
        reach $channel $net $x
    }
}

# Align NMOS diffusion tops on yN and PMOS diffusion bottoms on yP
set yN 28.0
set yP 39.0

# Place a MOS with its diffusion's left edge at x, then drop each source/drain
# strip to its track and the joined gates to the gate channel. The offsets are
# those of the kit generator with guard 0: finger pitch L + 0.29 um, gate contact
# 0.275 um above an NMOS diffusion and 0.32 um below a PMOS one.
proc mos {name type w l nf x netA netB gate} {
    global yN yP
    set pitch [expr {$l + 0.29}]
    if {[string match pfet* $type]} {
        set y $yP
        at [expr {$x - 0.18}] [expr {$y - 0.5}]
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf topc 0 botc 1 guard 0
        set gy [expr {$y - 0.32}]
        set sdy [expr {$y + $w - 0.1}]
        set sd A
        set gch BP
    } else {
        set y [expr {$yN - $w}]
        at $x [expr {$y - 0.13}]
        magic::gencell sky130::sky130_fd_pr__$type $name w $w l $l nf $nf topc 1 botc 0 guard 0
        set gy [expr {$yN + 0.275}]
        set sdy [expr {$y + 0.1}]
        set sd C
        set gch BN
    }

    for {set i 0} {$i <= $nf} {incr i} {
        set sx [expr {$x + 0.145 + $i * $pitch}]
        set net [expr {$i % 2 ? $netB : $netA}]
        vwire metal1 $sx $sdy [ty $sd $net] 0.23
        cut via1 $sx [ty $sd $net]
        reach $sd $net $sx
    }

    set g0 [expr {$x + 0.145 + 0.5 * $pitch}]
    set g1 [expr {$g0 + ($nf - 1) * $pitch}]
    for {set i 0} {$i < $nf} {incr i} { cut mcon [expr {$g0 + $i * $pitch}] $gy }
    set half [expr {max($l, 0.4) / 2.0}]
    rect metal1 [expr {$g0 - $half}] [expr {$gy - 0.12}] [expr {$g1 + $half}] [expr {$gy + 0.12}]
    if {$gate eq "-"} {
        # dummy: gates tied to the first strip
        rect metal1 [expr {$x + 0.03}] [expr {$gy - 0.12}] $g0 [expr {$y + ($sd eq "A" ? 0.1 : $w - 0.1)}]
    } else {
        set gx [expr {($g0 + $g1) / 2.0}]
        vwire metal1 $gx $gy [ty $gch $gate] 0.3
        cut via1 $gx [ty $gch $gate]
        reach $gch $gate $gx
    }
    return [expr {$nf * $pitch + 0.29}]
}

# Draw a tap strip, its local interconnect past the contact ends (li.5)
proc tapstrip {diff contact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.085}] [expr {$x2 - 0.15}] [expr {$y + 0.085}]
    rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# Tie a tap strip to its supply track
proc tie {channel net x ytap} {
    cut mcon $x $ytap
    vwire metal1 $x [expr {$ytap + ($ytap < [ty $channel $net] ? -0.1 : 0.1)}] [ty $channel $net] 0.3
    cut via1 $x [ty $channel $net]
    reach $channel $net $x
}

# Place a row from x = 23.5, with a tap tie in a gap at least every 8 um
proc row {devices channel supply ytap} {
    set x 23.5
    set last 22.3
    tie $channel $supply $last $ytap
    foreach {name type w l nf a b g gap} $devices {
        set x [expr {$x + [mos $name $type $w $l $nf $x $a $b $g]}]
        if {$x + $gap / 2.0 - $last > 8.0} {
            set last [expr {$x + $gap / 2.0}]
            tie $channel $supply $last $ytap
        }
        set x [expr {$x + $gap}]
    }
    tie $channel $supply [expr {$x + 0.6}] $ytap
    return $x
}

# Place a MIM unit by its cell origin, which is 0.73 um right of the cap centre
proc mim {name w ox oy} {
    at [expr {$ox - ($w + 1.86) / 2.0}] [expr {$oy - $w / 2.0 - 0.2}]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $w nx 1 ny 1
}
# Find a unit's top plate and bottom-plate contact strip, both metal4
proc mimtop {w ox oy} {
    set left [expr {$ox - ($w + 1.86) / 2.0 + 0.395}]
    list $left [expr {$oy - $w / 2.0 + 0.195}] [expr {$left + $w - 0.39}] [expr {$oy + $w / 2.0 - 0.195}]
}
proc mimstrip {w ox oy} {
    set right [expr {$ox + ($w + 1.86) / 2.0 - 0.02}]
    list [expr {$right - 0.48}] [expr {$oy - $w / 2.0 - 0.14}] $right [expr {$oy + $w / 2.0 + 0.14}]
}

# ---------------------------------------------------------------------------
# Place the PMOS row
# ---------------------------------------------------------------------------

set prow {
    Minvp0 pfet_01v8 0.84 0.15 1  vdd taub0 tau0  0.6
    Minvp1 pfet_01v8 0.84 0.15 1  vdd taub1 tau1  0.6
    Minvp2 pfet_01v8 0.84 0.15 1  vdd taub2 tau2  0.6
    Mup0   pfet_01v8 0.42 0.15 1  vdd up1   tau0  0.6
    Mup1   pfet_01v8 0.42 0.15 1  up1 up2   tau1  0.6
    Mup2   pfet_01v8 0.42 0.15 1  up2 pbias tau2  0.6
    Mpd    pfet_01v8 5    0.5  1  vdd pbias pbias 0.6
    M7     pfet_01v8 5    0.5  15 vdd out   pbias 0.6
    Mtail  pfet_01v8 5    0.5  24 vdd tail  pbias 2.0
}

# Interleave the input pair, whose mismatch is the stage's offset: nine
# two-finger pieces each of M1 and M2 in ABBA order put the two centroids a
# tenth of a piece apart. The pieces keep the schematic's 5 um finger, and a
# dummy piece on vdd at each end gives the end pieces inner neighbours.
set pattern {1 2 2 1 1 2 2 1 1 2 2 1 1 2 2 1 1 2}
set count(1) 0
set count(2) 0
lappend prow Mdummy_1 pfet_01v8_lvt 5 0.5 2 vdd vdd - 0.6
foreach side $pattern {
    set drain [expr {$side == 1 ? "d1" : "n1"}]
    set gate [expr {$side == 1 ? "vn" : "vcmf"}]
    lappend prow M${side}_[incr count($side)] pfet_01v8_lvt 5 0.5 2 tail $drain $gate 0.6
}
lappend prow Mdummy_2 pfet_01v8_lvt 5 0.5 2 vdd vdd - 0.6

set pend [row $prow A vdd 45.0]
puts "bandpass: PMOS row placed, ends at x = [um $pend]"

# ---------------------------------------------------------------------------
# Place the NMOS row
# ---------------------------------------------------------------------------

# Interleave the mirror M3/M4 as single 4 um fingers, ABABBA. The sinks set
# how the pair current splits, so they sit side by side between Mib and Mbn
# with the same neighbours. They keep their single 14 um finger, because a
# narrower finger simulates in another model bin.
set nrow {
    Ms2b0   nfet_01v8     3    0.15 1  n2    p2b0   tau0  0.6
    Ms2b1   nfet_01v8     6    0.15 1  n2    p2b1   tau1  0.6
    Ms2b2   nfet_01v8     12   0.15 1  n2    p2b2   tau2  0.6
    Ms3b0   nfet_01v8     1    0.15 1  vsum  p3b0   tau0  0.6
    Ms3b1   nfet_01v8     2    0.15 1  vsum  p3b1   tau1  0.6
    Ms3b2   nfet_01v8     4    0.15 1  vsum  p3b2   tau2  0.6
    Mk3b0   nfet_01v8     0.42 2    1  out   p3b0   taub0 0.6
    Mk3b1   nfet_01v8     0.42 2    1  out   p3b1   taub1 0.6
    Mk3b2   nfet_01v8     0.42 2    1  out   p3b2   taub2 0.6
    Minvn0  nfet_01v8     0.42 0.15 1  vss   taub0  tau0  0.6
    Minvn1  nfet_01v8     0.42 0.15 1  vss   taub1  tau1  0.6
    Minvn2  nfet_01v8     0.42 0.15 1  vss   taub2  tau2  0.6
    Mclamp0 nfet_01v8     1    0.15 1  out   clamp1 taub0 0.6
    Mclamp1 nfet_01v8     1    0.15 1  clamp1 clamp2 taub1 0.6
    Mclamp2 nfet_01v8     1    0.15 1  vss   clamp2 taub2 0.6
    Mgate0  nfet_01v8     1    0.15 1  nb    pbias  tau0  0.6
    Mgate1  nfet_01v8     1    0.15 1  nb    pbias  tau1  0.6
    Mgate2  nfet_01v8     1    0.15 1  nb    pbias  tau2  0.6
    Mib     nfet_01v8     2    4    1  vss   ib     ib    0.6
    Msk1    nfet_01v8     14   4    1  vss   d1     ib    0.6
    Msk2    nfet_01v8     14   4    1  vss   n1     ib    0.6
    Mbn     nfet_01v8     2    4    1  vss   nb     ib    2.0
    M3_1    nfet_01v8_lvt 4    0.5  1  vss   d1     d1    0.6
    M4_1    nfet_01v8_lvt 4    0.5  1  vss   n1     d1    0.6
    M3_2    nfet_01v8_lvt 4    0.5  1  vss   d1     d1    0.6
    M4_2    nfet_01v8_lvt 4    0.5  1  vss   n1     d1    0.6
    M4_3    nfet_01v8_lvt 4    0.5  1  vss   n1     d1    0.6
    M3_3    nfet_01v8_lvt 4    0.5  1  vss   d1     d1    0.6
    M6      nfet_01v8_lvt 4    0.5  15 vss   out    n1    0.6
}

set nend [row $nrow C vss 13.1]
puts "bandpass: NMOS row placed, ends at x = [um $nend]"

# ---------------------------------------------------------------------------
# Draw the well and taps
# ---------------------------------------------------------------------------

rect nwell 21.7 38.3 [expr {$pend + 1.3}] 45.5
tapstrip nsd nsc 22.0 [expr {$pend + 1.0}] 45.0
tapstrip psd psc 22.0 [expr {$nend + 1.0}] 13.1

# ---------------------------------------------------------------------------
# Place the C2/C3 array
# ---------------------------------------------------------------------------

# Every tau is set by C2/C3 and R2/R3 as unit counts, so the 56 units of 8.2 um
# form one common-centroid array of 8 x 7 inside a ring of dummies. Each bank
# bit is point-symmetric about the array centre, and the seven C3 units fill
# the middle row, so the C2 and C3 centroids coincide. C3b0 and one C2b0 unit
# share the two centre cells, the only half-pitch offset left.
# Rows are listed top (6) to bottom (0):
#   A/B/C = C2b2/C2b1/C2b0 (bottom plate on in)
#   a/b/c = C3b2/C3b1/C3b0 (bottom plate on out)
set map {
    ABAACABB
    ABACAABA
    ABAACABA
    abacCaba
    ABACAABA
    ABAACABA
    BBACAABA
}
array set topnet {A p2b2 B p2b1 C p2b0 a p3b2 b p3b1 c p3b0}
set unit 8.2
set px 12.5
set py 12.0
set x0 40.0
set y0 86.0

for {set r -1} {$r <= 7} {incr r} {
    for {set c -1} {$c <= 8} {incr c} {
        mim Cu[expr {$r + 1}]_[expr {$c + 1}] $unit [expr {$x0 + $c * $px}] [expr {$y0 + $r * $py}]
    }
}

# Merge the bottom plates in metal3, on in for rows 0-2 and 4-6 and on out for
# row 3. Unrelated metal3 must stay 1.34 um from a cap (capm.11), and that sets
# the 12 um row pitch. The out plates join through a strap in the gap below
# the centre C2b0 unit and leave the array on the right.
set m3x [expr {($unit + 1.86) / 2.0}]
set m3y [expr {$unit / 2.0 + 0.2}]
set left [expr {$x0 - $m3x}]
set right [expr {$x0 + 7 * $px + $m3x}]
proc gapx {c} { list [expr {$::x0 + $c * $::px + $::m3x}] [expr {$::x0 + ($c + 1) * $::px - $::m3x}] }

# Draw one band per row and join the rows in the column gaps only. The metal5
# top-plate tracks cross the row gaps, where metal3 under them added about
# 0.5 fF to every unit.
foreach r {0 1 2 4 5 6} {
    rect metal3 $left [expr {$y0 + $r * $py - $m3y}] $right [expr {$y0 + $r * $py + $m3y}]
}
for {set c 0} {$c < 7} {incr c} {
    lassign [gapx $c] gl gr
    rect metal3 $gl [expr {$y0 - $m3y}] $gr [expr {$y0 + 2 * $py + $m3y}]
    rect metal3 $gl [expr {$y0 + 4 * $py - $m3y}] $gr [expr {$y0 + 6 * $py + $m3y}]
}
rect metal3 [expr {$x0 + 4 * $px - $m3x}] [expr {$y0 + 3 * $py}] \
    [expr {$x0 + 4 * $px + $m3x}] [expr {$y0 + 4 * $py}]

# Join the out plates of row 3 down to the strap in the same way
set strap [expr {$y0 + 2 * $py + 6.0}]
rect metal3 $left [expr {$y0 + 3 * $py - $m3y}] [expr {$x0 + 3 * $px + $m3x}] [expr {$y0 + 3 * $py + $m3y}]
rect metal3 [expr {$x0 + 5 * $px - $m3x}] [expr {$y0 + 3 * $py - $m3y}] $right [expr {$y0 + 3 * $py + $m3y}]
foreach c {0 1 2 5 6} {
    lassign [gapx $c] gl gr
    rect metal3 $gl [expr {$strap - 0.4}] $gr [expr {$y0 + 3 * $py}]
}
set xout [expr {$x0 + 106.4}]
hwire metal3 [lindex [gapx 0] 0] [expr {$xout + 0.25}] $strap 0.8

# Join the in plates through the contact strips right of column 4
lassign [mimstrip $unit [expr {$x0 + 4 * $px}] $y0] sl sb sr
lassign [mimstrip $unit [expr {$x0 + 4 * $px}] [expr {$y0 + 6 * $py}]] - - - st
rect metal4 $sl $sb $sr $st

# Lead in up through the top ring
set xin [expr {$x0 + 3 * $px + 5.85}]
vwire metal3 $xin [expr {$y0 + 6 * $py}] [expr {$y0 + 7 * $py + 6.0}] 0.7
portlabel in metal3 $xin [expr {$y0 + 7 * $py + 5.6}]

# Tie both plates of every dummy together and to its neighbours in metal4
for {set r -1} {$r <= 7} {incr r} {
    for {set c -1} {$c <= 8} {incr c} {
        if {$r >= 0 && $r <= 6 && $c >= 0 && $c <= 7} continue
        set ox [expr {$x0 + $c * $px}]
        set oy [expr {$y0 + $r * $py}]
        lassign [mimtop $unit $ox $oy] tl tb tr tt
        lassign [mimstrip $unit $ox $oy] sl
        rect metal4 $tr $tb $sl $tt
        if {($r == -1 || $r == 7) && $c < 8} {
            lassign [mimtop $unit [expr {$ox + $px}] $oy] nl
            rect metal4 $sl $tb $nl $tt
        }
        if {($c == -1 || $c == 8) && $r < 7} {
            lassign [mimtop $unit $ox [expr {$oy + $py}]] nl nb
            rect metal4 $tl $tt $tr $nb
        }
    }
}
# Tie the ring to vss through the bottom-left dummy's plate
hwire metal3 1.25 [expr {$x0 - $px}] [expr {$y0 - $py}] 0.8

# Collect the top plates on metal5, one track per bank net in each column
# (three at most), down to a metal4 bus per net below the ring
set busy(p2b2) 57.0
set busy(p2b1) 59.0
set busy(p2b0) 61.0
set busy(p3b2) 63.0
set busy(p3b1) 65.0
set busy(p3b0) 67.0
set slots {0.7 3.9 7.1}
for {set c 0} {$c <= 7} {incr c} {
    set ox [expr {$x0 + $c * $px}]
    lassign [mimtop $unit $ox $y0] tl
    set used {}
    for {set r 6} {$r >= 0} {incr r -1} {
        set net $topnet([string index [lindex $map [expr {6 - $r}]] $c])
        set oy [expr {$y0 + $r * $py}]
        if {[lsearch -exact $used $net] < 0} {
            set tx [expr {$tl + [lindex $slots [llength $used]]}]
            lappend used $net
            set trackx($net) $tx
            vwire metal5 $tx [expr {$busy($net) - 0.75}] [expr {$oy + 0.75}] 1.6
            cut via4 $tx $busy($net)
            lappend busx($net) $tx
        }
        cut via4 $trackx($net) $oy
    }
}

# Run the buses left to the switch jumpers
set jx 1.5
foreach net {vss p3b2 p3b1 p3b0 p2b2 p2b1 p2b0 taub2 taub1 taub0 tau2 tau1 tau0 ib vn pbias d1} {
    set jumpx($net) $jx
    set jx [expr {$jx + 1.2}]
}
foreach net {p2b2 p2b1 p2b0 p3b2 p3b1 p3b0} {
    set end [tcl::mathfunc::max {*}$busx($net)]
    hwire metal4 [expr {$jumpx($net) - 0.7}] [expr {$end + 0.8}] $busy($net) 1.4
    cut via3 $jumpx($net) $busy($net)
}

# ---------------------------------------------------------------------------
# Place the resistor row, Cc, Rz and Cvcm
# ---------------------------------------------------------------------------

# R3/R2 must track C2/C3, so R2, the seven R3 units and the seven Rvcm units
# are one unit in one row, with a dummy at each end:
# dummy, Rvcm0-6, R3u0-6, R2, dummy. The generator's ring is the body tap.
set xr 162.0
set yr 39.7
set rl 43.4
at [expr {$xr - 8 * 1.17 - 0.91}] [expr {$yr - $rl / 2.0 - 2.645}]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 Rrow w 0.69 l $rl nx 17 viagl 100 viagr 100
proc rx {i} { expr {$::xr + ($i - 8) * 1.17} }
set rtop [expr {$yr + $rl / 2.0 + 0.9975}]
set rbot [expr {$yr - $rl / 2.0 - 0.9975}]

# Chain the units, alternating bottom and top joints
foreach {i end} {1 top 2 bot 3 top 4 bot 5 top 6 bot 8 top 9 bot 10 top 11 bot 12 top 13 bot 14 top} {
    set y [expr {$end eq "top" ? $rtop : $rbot}]
    hwire metal1 [rx $i] [rx [expr {$i + 1}]] $y 0.6
}

# Short the dummies to the ring
foreach i {0 16} {
    set edge [expr {$i == 0 ? $xr - 8 * 1.17 - 0.91 : $xr + 8 * 1.17 + 0.91}]
    rect metal1 $edge [expr {$rbot - 1.0}] [rx $i] [expr {$rtop + 1.0}]
    vwire metal1 [rx $i] [expr {$rbot - 1.0}] [expr {$rtop + 1.0}] 0.59
}

# Tie the ring to vss from its right side. The ring carries metal1 on its
# sides only, because the generator's corners with metal on all four sides
# break the mcon spacing rule.
set xring [expr {$xr + 8 * 1.17 + 0.91}]
set ringbot [expr {$yr - $rl / 2.0 - 2.645}]
vwire metal1 $xring [expr {$ringbot + 1.0}] [ty C vss] 0.3
cut via1 $xring [ty C vss]
reach C vss $xring

# Place Rz left of Cc, to reach the top plate away from the bottom-plate strip
set xz 175.5
set yz 24.0
at [expr {$xz - 0.91}] [expr {$yz - 0.5 - 2.645}]
magic::gencell sky130::sky130_fd_pr__res_high_po_0p69 Rz w 0.69 l 1 nx 1 viagl 100
set xc 187.0
mim Cc 15 $xc $yz
cut via1 $xz [expr {$yz + 1.5}]
cut via2 $xz [expr {$yz + 1.5}]
box2 metal3 $xz [expr {$yz + 1.5}] 0.6 0.6
cut via3 $xz [expr {$yz + 1.5}]
lassign [mimtop 15 $xc $yz] tl
hwire metal4 $xz [expr {$tl + 1.0}] [expr {$yz + 1.5}] 0.6
cut via1 $xz [expr {$yz - 1.5}]
vwire metal2 $xz [expr {$yz - 1.5}] [ty C n1] 0.3
reach C n1 $xz
vwire metal1 [expr {$xz - 0.91}] [expr {$yz - 2.0}] [ty C vss] 0.3
cut via1 [expr {$xz - 0.91}] [ty C vss]
reach C vss [expr {$xz - 0.91}]
vwire metal3 [expr {$xc - 6.5}] [expr {$yz - 7.0}] [expr {[ty C out] - 0.3}] 1.0
cut via2 [expr {$xc - 6.5}] [ty C out]
reach C out [expr {$xc - 6.5}]

# Place Cvcm as 4 x 8 units of 7.55 um on one vss plate, tops joined in metal4
set cu 7.55
set cx0 157.0
set cy0 73.0
for {set c 0} {$c < 4} {incr c} {
    for {set r 0} {$r < 8} {incr r} {
        mim Cvcm_${r}_$c $cu [expr {$cx0 + $c * 10.6}] [expr {$cy0 + $r * 9.4}]
    }
    set ox [expr {$cx0 + $c * 10.6}]
    lassign [mimtop $cu $ox $cy0] tl tb tr
    lassign [mimtop $cu $ox [expr {$cy0 + 7 * 9.4}]] tl tb tr tt
    rect metal4 $tl [expr {$cy0 - 5.5}] $tr $tt
}
set cm3x [expr {($cu + 1.86) / 2.0}]
set cm3y [expr {$cu / 2.0 + 0.2}]
rect metal3 [expr {$cx0 - $cm3x}] [expr {$cy0 - $cm3y}] [expr {$cx0 + 31.8 + $cm3x}] [expr {$cy0 + 65.8 + $cm3y}]
set xvcmf [expr {$xout + 3.6}]
hwire metal4 [expr {$xvcmf - 0.5}] [expr {$cx0 + 31.8}] [expr {$cy0 - 5.1}] 0.8
cut via3 $xvcmf [expr {$cy0 - 5.1}]
set xcv 197.9
rect metal3 [expr {$cx0 + 31.8}] [expr {$cy0 - $cm3y}] [expr {$xcv + 0.4}] [expr {$cy0 - $cm3y + 1.0}]
vwire metal3 $xcv [expr {[ty C vss] - 0.3}] [expr {$cy0 - $cm3y + 1.0}] 0.8
cut via2 $xcv [ty C vss]
reach C vss $xcv

# ---------------------------------------------------------------------------
# Place the pole-zero resistor row
# ---------------------------------------------------------------------------

# Every bit's Rpz x C2 product must be the same, so the 84 units of Rpz0,
# Rpz1 and Rpz2 (48, 24 and 12) share one row left of the C2/C3 array, with a
# dummy at each end. Each chain is cut into pairs joined at the top, and the
# 42 pairs follow the bits 0102010 six times over, a palindrome that puts every
# chain's centroid at the row centre. The row hangs from its bottom ring, so a
# change of lpz moves only its top. The generator's unit pitch is 0.83 um,
# its ring runs 0.74 um outside the end units, and each head contact is
# centred 0.9975 um beyond the body.
set lpz 97.1
set xpz -15.515
set ypzring 73.2
set pairs [string repeat 0102010 6]
proc pzx {i} { expr {$::xpz + ($i - 42.5) * 0.83} }
at [expr {[pzx 0] - 0.74}] $ypzring
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 Rpz w 0.35 l $lpz nx 86 viagl 100 viagr 100
set pzbot [expr {$ypzring + 1.6475}]
set pztop [expr {$pzbot + $lpz + 1.995}]

# Give each chain, in and each chain end a metal2 track below the row
set level 0
foreach key {0 1 2 in p2b0 p2b1 p2b2} {
    set pzy($key) [expr {$ypzring - 0.8 - 0.6 * $level}]
    incr level
}

# Join the pairs at the top
for {set p 0} {$p < 42} {incr p} {
    set first [expr {2 * $p + 1}]
    hwire metal1 [pzx $first] [pzx [expr {$first + 1}]] $pztop 0.6
    lappend chain([string index $pairs $p]) $first [expr {$first + 1}]
}

# Drop a unit's bottom head to a track
proc pzdrop {i y} {
    vwire metal1 [pzx $i] $y $::pzbot 0.25
    cut via1 [pzx $i] $y
    return [pzx $i]
}

# Chain each bit's pairs from in to its bus jumper
foreach bit {0 1 2} {
    set units $chain($bit)
    lappend inx [pzdrop [lindex $units 0] $pzy(in)]
    foreach {from to} [lrange $units 1 end-1] {
        hwire metal2 [expr {[pzdrop $from $pzy($bit)] - 0.16}] [expr {[pzdrop $to $pzy($bit)] + 0.16}] $pzy($bit) 0.3
    }
    set net p2b$bit
    hwire metal2 [expr {$jumpx($net) - 0.2}] [expr {[pzdrop [lindex $units end] $pzy($net)] + 0.16}] $pzy($net) 0.3
    cut via2 $jumpx($net) $pzy($net)
}

# Short the dummies to the ring
foreach i {0 85} {
    set edge [expr {$i == 0 ? [pzx 0] - 0.74 : [pzx 85] + 0.74}]
    rect metal1 $edge [expr {$pzbot - 1.05}] [pzx $i] [expr {$pztop + 1.05}]
    vwire metal1 [pzx $i] [expr {$pzbot - 1.05}] [expr {$pztop + 1.05}] 0.25
}

# Tie the ring to the array ring's vss strap
set xpzring [expr {[pzx 85] + 0.74}]
cut via1 $xpzring [expr {$y0 - $py}]
cut via2 $xpzring [expr {$y0 - $py}]

# Bring in from the C2 bands at the column 0 joint. The lead leaves the array
# on metal3 between the two lowest dummies of the left ring column, 1.34 um
# clear of both caps (capm.11), and crosses the vss strap on metal2.
set xinpz 21.6
set yinpz 79.9
hwire metal2 [expr {[tcl::mathfunc::min {*}$inx] - 0.16}] $xinpz $pzy(in) 0.3
vwire metal2 $xinpz [expr {$pzy(in) - 0.15}] $yinpz 0.3
cut via2 $xinpz $yinpz
lassign [gapx 0] gl gr
hwire metal3 [expr {$xinpz - 0.25}] $gr $yinpz 0.5
rect metal3 $gl [expr {$yinpz - 0.25}] $gr [expr {$y0 - $m3y}]
puts "bandpass: pole-zero row placed, x = [um [expr {[pzx 0] - 0.74}]] to [um $xpzring]"

# ---------------------------------------------------------------------------
# Draw the jumpers
# ---------------------------------------------------------------------------

set bottom 0.2
jumper vss  $jumpx(vss)  [expr {[ty C vss] - 0.3}] [expr {$y0 - $py}] {C}
foreach net {p3b2 p3b1 p3b0} {
    jumper $net $jumpx($net) [expr {[ty C $net] - 0.3}] [expr {$busy($net) + 0.3}] {C}
}
foreach net {p2b2 p2b1 p2b0} {
    jumper $net $jumpx($net) [expr {[ty C $net] - 0.3}] [expr {$pzy($net) + 0.3}] {C}
}
foreach net {taub2 taub1 taub0} {
    jumper $net $jumpx($net) [expr {[ty C $net] - 0.3}] [expr {[ty A $net] + 0.3}] {C BN A}
}
foreach net {tau2 tau1 tau0} {
    jumper $net $jumpx($net) $bottom [expr {[ty BP $net] + 0.3}] {BN BP}
}
jumper ib    $jumpx(ib)    $bottom [expr {[ty BN ib] + 0.3}] {C BN}
jumper vn    $jumpx(vn)    $bottom [expr {[ty BP vn] + 0.3}] {BP}
jumper pbias $jumpx(pbias) [expr {[ty C pbias] - 0.3}] [expr {[ty A pbias] + 0.3}] {C BP A}
jumper d1    $jumpx(d1)    [expr {[ty C d1] - 0.3}] [expr {[ty A d1] + 0.3}] {C BN A}

jumper n1   [expr {$xout - 1.2}] [expr {[ty C n1] - 0.3}] [expr {[ty A n1] + 0.3}] {C BN A}
jumper out  $xout $bottom [expr {$strap + 0.4}] {C A}
jumper vsum [expr {$xout + 1.2}] $bottom [expr {$rtop + 0.9}] {C}
jumper n2   [expr {$xout + 2.4}] [expr {[ty C n2] - 0.3}] [expr {$rbot + 1.0}] {C}
jumper vcmf $xvcmf [expr {[ty BP vcmf] - 0.3}] [expr {$cy0 - 4.6}] {BP}

# Link the resistor ends to their jumpers
proc rlink {i y x} {
    cut via1 [rx $i] $y
    hwire metal2 [expr {$x - 0.3}] [expr {[rx $i] + 0.3}] $y 0.3
    cut via2 $x $y
}
rlink 7  [expr {$rtop - 0.6}] $xvcmf
rlink 14 [expr {$rtop + 0.6}] [expr {$xout + 1.2}]
rlink 8  [expr {$rbot - 0.7}] $xout
rlink 15 [expr {$rbot + 0.7}] [expr {$xout + 2.4}]
cut via1 [rx 1] $rbot
cut via2 [rx 1] $rbot
vwire metal3 [rx 1] $bottom [expr {$rbot + 0.3}] 0.5

# ---------------------------------------------------------------------------
# Draw the tracks
# ---------------------------------------------------------------------------

reach C vss 0.2
reach A vdd 0.2
foreach key [array names span] {
    lassign [split $key ,] channel net
    set xs $span($key)
    hwire metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] \
        [ty $channel $net] 0.3
}

# ---------------------------------------------------------------------------
# Label the ports and write the GDS
# ---------------------------------------------------------------------------

portlabel vss  metal2 0.5 [ty C vss]
portlabel vdd  metal2 0.5 [ty A vdd]
foreach net {tau0 tau1 tau2 ib vn} { portlabel $net metal3 $jumpx($net) 0.5 }
portlabel out  metal3 $xout 0.5
portlabel vsum metal3 [expr {$xout + 1.2}] 0.5
portlabel vcm  metal3 [rx 1] 0.5

select top cell
lassign [box values] llx lly urx ury
set grid 0.005
puts [format "bandpass: %.1f x %.1f um, writing bandpass.gds" [expr {($urx - $llx) * $grid}] [expr {($ury - $lly) * $grid}]]
gds write bandpass.gds
quit -noprompt
