# cbsc_core drawn from the kit's device generators, routed on a channel of
# one metal3 track a net: metal2 stubs come up from the nfet row, metal4 stubs
# down from the pfet row and the capacitors

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out

# start from nothing, so that no cell of an earlier run is loaded
foreach old [glob -nocomplain *.mag] { file delete $old }

drc off
load cbsc_core
snap internal

# devices: name model w l drain gate source bulk, where a gap of w um
# lines a group up with its partners across the channel
# nfet row, left to right; the dummies of the mth group have every
# terminal on vss

set nrow {
    gap   - 8 0 - - - -
    m3    nfet_01v8_lvt 4 0.5 amp1 amp1 vss vss
    m4    nfet_01v8_lvt 4 0.5 amp2 amp2 vss vss
    gap   - 18 0 - - - -
    m6    nfet_01v8_lvt 8 0.5 latch1 amp1 vss vss
    m12   nfet_01v8 1 0.15 latch1 pre vss vss
    m7    nfet_01v8_lvt 8 0.5 latch2 amp2 vss vss
    m15   nfet_01v8 2 0.5 mirror mirror vss vss
    m16   nfet_01v8 2 0.5 buf mirror vss vss
    m18   nfet_01v8 0.42 0.15 drive buf vss vss
    m20   nfet_01v8 0.5 0.15 k1 drive vss vss
    msb1  nfet_01v8 0.5 0.15 vop ce nb1 vss
    mnb1  nfet_01v8 2 2 nb1 vctl vss vss
    mnr   nfet_01v8 2 2 vbn vbn vss vss
    mnb2  nfet_01v8 2 2 nb2 vctl vss vss
    msb2  nfet_01v8 0.5 0.15 von ce nb2 vss
    ms5   nfet_01v8 0.42 0.15 m1t ps vbn vss
    ms7   nfet_01v8 0.42 0.15 m1t pt vctl vss
    ms8   nfet_01v8 0.42 0.15 m2t pt vctl vss
    ms6   nfet_01v8 0.42 0.15 m2t ps vbn vss
    c1n   nfet_01v8_lvt 1.6 0.15 m1b ps vcm vss
    c3n   nfet_01v8_lvt 1.6 0.15 m1b pt vop vss
    c4n   nfet_01v8_lvt 1.6 0.15 m2b pt von vss
    c2n   nfet_01v8_lvt 1.6 0.15 m2b ps vcm vss
    msw1  nfet_01v8 2 0.15 von ce n1 vss
    mnk3  nfet_01v8 0.5 0.15 n3 pre vrefn vss
    mni   nfet_01v8 0.42 0.15 preb pre vss vss
    msw2  nfet_01v8 2 0.15 pd vdd n2 vss
    md1   nfet_01v8 0.42 0.15 td ps vrefn vss
    md2   nfet_01v8_lvt 0.42 0.15 td le vxp vss
    md3   nfet_01v8_lvt 0.42 0.15 td spd tdb vss
    s1n   nfet_01v8_lvt 1.6 0.15 t2 ps vrefp vss
    s3n   nfet_01v8_lvt 1.6 0.15 t2 le vxn vss
    s4n   nfet_01v8_lvt 1.6 0.15 t1 le vxn vss
    s2n   nfet_01v8_lvt 1.6 0.15 t1 ps vrefn vss
    s9n   nfet_01v8_lvt 1.6 0.15 cxt spdb vrefn vss
    s8n   nfet_01v8_lvt 1.6 0.15 cxt spd t1 vss
    s6n   nfet_01v8_lvt 1.6 0.15 cxb spd vg vss
    s7n   nfet_01v8_lvt 1.6 0.15 cxb spdb vth vss
    s5n   nfet_01v8_lvt 1.6 0.15 vg geb vth vss
    mthd  nfet_01v8 10 1 vss vss vss vss
    mth1  nfet_01v8 10 1 vth vth vss vss
    mvcn1 nfet_01v8 10 1 n1 vg vss vss
    mth2  nfet_01v8 10 1 vth vth vss vss
    mvcn2 nfet_01v8 10 1 n2 vg vss vss
    mth3  nfet_01v8 10 1 vth vth vss vss
    mvcn2 nfet_01v8 10 1 n2 vg vss vss
    mth4  nfet_01v8 10 1 vth vth vss vss
    mvcn1 nfet_01v8 10 1 n1 vg vss vss
    mth5  nfet_01v8 10 1 vth vth vss vss
    mthd  nfet_01v8 10 1 vss vss vss vss
}

# pfet row in groups; the input pair and its dummies sit in their own well
# on tail

set tailrow {
    m12d  pfet_01v8_lvt 12 0.35 tail tail tail tail
    m1    pfet_01v8_lvt 12 0.35 amp1 vxp tail tail
    m2    pfet_01v8_lvt 12 0.35 amp2 vxn tail tail
    m2    pfet_01v8_lvt 12 0.35 amp2 vxn tail tail
    m1    pfet_01v8_lvt 12 0.35 amp1 vxp tail tail
    m12d  pfet_01v8_lvt 12 0.35 tail tail tail tail
}

set krow {
    m5    pfet_01v8_lvt 10 0.5 tail ik vdd vdd
    m0    pfet_01v8_lvt 10 0.5 ik ik vdd vdd
    m5    pfet_01v8_lvt 10 0.5 tail ik vdd vdd
    m8    pfet_01v8_lvt 2 0.35 latch1 latch1 vdd vdd
    m10   pfet_01v8_lvt 1.7 0.35 latch1 latch2 vdd vdd
    m13   pfet_01v8_lvt 2 0.35 mirror latch1 vdd vdd
    m14   pfet_01v8_lvt 2 0.35 buf latch2 vdd vdd
    m11   pfet_01v8_lvt 1.7 0.35 latch2 latch1 vdd vdd
    m9    pfet_01v8_lvt 2 0.35 latch2 latch2 vdd vdd
    m17   pfet_01v8 0.5 0.15 drive buf vdd vdd
    m19   pfet_01v8 1 0.15 k1 drive vdd vdd
}

set cmrow {
    mpa1  pfet_01v8 2 2 na1 ibf vdd vdd
    msa1  pfet_01v8 1 0.15 vop ceb na1 vdd
    mpr   pfet_01v8 2 2 vbn ibf vdd vdd
    msa2  pfet_01v8 1 0.15 von ceb na2 vdd
    mpa2  pfet_01v8 2 2 na2 ibf vdd vdd
    c1p   pfet_01v8_lvt 3.7 0.35 vcm psb m1b vdd
    c3p   pfet_01v8_lvt 3.7 0.35 vop ptb m1b vdd
    c4p   pfet_01v8_lvt 3.7 0.35 von ptb m2b vdd
    c2p   pfet_01v8_lvt 3.7 0.35 vcm psb m2b vdd
    mpb   pfet_01v8 5 2 ibf ibf vdd vdd
}

set lsrow {
    s1p   pfet_01v8_lvt 3.7 0.35 vrefp psb t2 vdd
    s3p   pfet_01v8_lvt 3.7 0.35 vxn leb t2 vdd
    s4p   pfet_01v8_lvt 3.7 0.35 vxn leb t1 vdd
    s2p   pfet_01v8_lvt 3.7 0.35 vrefn psb t1 vdd
    s9p   pfet_01v8_lvt 3.7 0.35 vrefn spd cxt vdd
    s8p   pfet_01v8_lvt 3.7 0.35 t1 spdb cxt vdd
    s6p   pfet_01v8_lvt 3.7 0.35 vg spdb cxb vdd
    s7p   pfet_01v8_lvt 3.7 0.35 vth spd cxb vdd
    s5p   pfet_01v8_lvt 3.7 0.35 vth ge vg vdd
    mpth  pfet_01v8 2 2 vth ibf vdd vdd
}

set chrow {
    mp1   pfet_01v8 5.25 0.35 pd pd vdd vdd
    mp2   pfet_01v8 5.25 0.35 n3 pd vdd vdd
    mp2   pfet_01v8 5.25 0.35 n3 pd vdd vdd
    mp1   pfet_01v8 5.25 0.35 pd pd vdd vdd
    msw3  pfet_01v8 4 0.15 vop ceb n3 vdd
    mpk1  pfet_01v8 0.5 0.15 vrefp preb n1 vdd
    mpi   pfet_01v8 0.84 0.15 preb pre vdd vdd
}

# capacitors: name width top bottom; c1 and c2 of the level-shifter are
# 3.61 um units, 11 on t1 and 9 on t2, interleaved on one shared bottom
# plate, which takes the only stub of vg

set shifters {}
foreach plate {t1 t2 t1 t2 t1 t2 t1 t2 t1 t2 t1 t1 t2 t1 t2 t1 t2 t1 t2 t1} {
    lappend shifters cu 3.61 $plate vg
}
set cmcaps {cc1 6.18 vctl vop  cc2 6.18 vctl von  cm1 4.33 m1t m1b  cm2 4.33 m2t m2b}
set cxcap {cx 10.28 cxt cxb}
set balance {cda 2 td vss  cdb 3.62 tdb vss}

# ports

set ports {vxp vxn vop von vcm vrefp vrefn pre ce ceb le leb pt ptb ps psb
    spd spdb k1 ik ibf vdd vss ge geb}

# geometry in um

set pitch 0.9
set trackpitch 0.9
set gap 0.6

proc nm {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [nm $x1] [nm $y1] [nm $x2] [nm $y2]
    paint $layer
}

proc square {layer x y s} {
    set h [expr {$s / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

proc hwire {layer y x1 x2 w} {
    set h [expr {$w / 2.0}]
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}

# via1 with its metals grown on both y sides and on the outer x side only,
# so that the drain and source pads of a short gate keep their spacing

proc contact {x y ex} {
    square via1 $x $y 0.26
    set x1 [expr {$x - 0.13 - ($ex < 0 ? 0.03 : 0)}]
    set x2 [expr {$x + 0.13 + ($ex > 0 ? 0.03 : 0)}]
    set y1 [expr {$y - 0.16}]
    set y2 [expr {$y + 0.16}]
    rect m1 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
}

# metal2 from a via1 out to a stub, as tall as the via2 pad it may end on,
# and held back on the via1 side so that no notch or short gap is left

proc jog {y x1 x2} {
    set end [expr {$x2 + ($x2 > $x1 ? 0.185 : -0.185)}]
    rect m2 [expr {min($x1, $end)}] [expr {$y - 0.185}] [expr {max($x1, $end)}] [expr {$y + 0.185}]
}

# stubs to the channel: net, x, y of the free end, and m2 or m4

set stubs {}

proc stub {net x y layer} {
    global stubs
    lappend stubs [list $net $x $y $layer]
}

proc place {cell x y} {
    box values [nm $x] [nm $y] [nm $x] [nm $y]
    getcell $cell child 0 0
}

proc ringbox {cell} {
    lmap v [cellname list property $cell FIXED_BBOX] { expr {$v / 200.0} }
}

proc mosfet {model w l side} {
    if {$side eq "n"} {
        set opts {topc 1 botc 0 viagt 100}
    } else {
        set opts {topc 0 botc 1 viagb 100}
    }
    magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 {*}$opts
}

# one transistor at x with its ring's channel side on edge; drain, gate,
# bulk and source leave on stubs -1.5, -0.5, 0.5 and 1.5 pitches from x,
# the drain and source further out on long gates

proc transistor {side x edge w l drain gate source bulk cell} {
    global pitch
    lassign [ringbox $cell] rx1 ry1 rx2 ry2
    set sd [expr {$l / 2.0 + 0.145}]
    set dir [expr {$side eq "n" ? 1 : -1}]
    set yc [expr {$edge - $dir * $ry2}]
    set ydev [expr {$yc - $dir * 0.155}]
    set ygate [expr {$ydev + $dir * ($w / 2.0 + 0.275)}]
    set yring [expr {$yc + $dir * $ry2}]
    set sx [expr {max(1.5 * $pitch, $sd + 0.6)}]
    place $cell $x $yc

    set points [list \
        $drain [expr {$x - $sd}] $ydev [expr {$x - $sx}] $ydev \
        $gate $x [expr {$ygate + $dir * 0.05}] [expr {$x - 0.5 * $pitch}] [expr {$ygate + $dir * 0.05}] \
        $bulk [expr {$x + 0.5 * $pitch}] $yring [expr {$x + 0.5 * $pitch}] [expr {$yring + $dir * 0.6}] \
        $source [expr {$x + $sd}] $ydev [expr {$x + $sx}] $ydev]
    foreach {net x1 y1 x2 y2} $points ex {-1 -1 1 1} {
        contact $x1 $y1 $ex
        if {$x1 != $x2} { jog $y1 $x1 $x2 } else { vwire m2 $x1 $y1 $y2 0.26 }
        if {$side eq "n"} {
            stub $net $x2 $y2 m2
        } else {
            # via3 sits beside via2 rather than on it
            set y3 [expr {$y2 + $dir * 0.45}]
            square m2 $x2 $y2 0.37
            square via2 $x2 $y2 0.28
            rect m3 [expr {$x2 - 0.25}] [expr {$y3 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
            square via3 $x2 $y3 0.32
            square m4 $x2 $y3 0.4
            stub $net $x2 $y3 m4
        }
    }
}

# a row of transistors from x; returns the x where the row ends

proc row {side x edge devices} {
    global pitch gap
    set last 0
    foreach {name model w l drain gate source bulk} $devices {
        if {$name eq "gap"} {
            set x [expr {$x + $last + $w}]
            set last 0
            continue
        }
        set cell [mosfet $model $w $l $side]
        lassign [ringbox $cell] rx1 ry1 rx2 ry2
        set sd [expr {$l / 2.0 + 0.145}]
        set sx [expr {max(1.5 * $pitch, $sd + 0.6)}]
        set half [expr {max($sx + 0.5 * $pitch, $rx2 + 0.3 + $gap / 2.0)}]
        set x [expr {$x + $last + $half}]
        transistor $side $x $edge $w $l $drain $gate $source $bulk $cell
        set last $half
    }
    return [expr {$x + $last}]
}

# capacitors in a row from x with their plates' lower edge on edge; with a
# shared bottom plate only the first takes a bottom stub. The generator
# centres the plate 0.73 um left of the cell's origin and puts the bottom
# plate's metal4 1.2 um right of it

proc capacitors {x edge list shared} {
    set first 1
    set x0 $x
    foreach {name w top bottom} $list {
        set cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $w]
        lassign [ringbox $cell] bx1 by1 bx2 by2
        set cx [expr {$x - $bx1}]
        set cy [expr {$edge - $by1}]
        place $cell $cx $cy
        stub $top [expr {$cx - 0.73}] [expr {$cy - $w / 2.0 + 0.3}] m4
        set xbottom [expr {$cx + $bx2 + 1.2}]
        if {$first || !$shared} {
            stub $bottom $xbottom [expr {$cy - $w / 2.0 - 0.1}] m4
        }
        set first 0
        set x [expr {$xbottom + 1.6}]
    }
    if {$shared} {
        rect m3 $x0 $edge [expr {$xbottom + 0.3}] [expr {$edge + $by2 - $by1}]
    }
    return $x
}

# the pfet row and capacitors are drawn far up and moved down onto the
# channel once its tracks are known

set nedge 0
set far 1000.0
set nend [row n 0 $nedge $nrow]

# the top band: pfet groups, each under its own well, and capacitors

set top [list pfets $tailrow pfets $krow pfets $cmrow caps $cmcaps pfets $chrow \
    pfets $lsrow caps $balance caps $cxcap shared $shifters]
set x 0
set wells {}
foreach {kind list} $top {
    if {$kind eq "pfets"} {
        set start [expr {$x + 3.0 * ($x > 0)}]
        set x [row p $start $far $list]
        lappend wells $start $x
    } else {
        set x [capacitors [expr {$x + 1.5}] [expr {$far + 1.0}] $list [expr {$kind eq "shared"}]]
    }
}
set cend $x

# one well over each pfet group, so that the devices' own wells merge

foreach {x1 x2} $wells {
    rect nwell [expr {$x1 + 0.3}] [expr {$far - 0.4}] [expr {$x2 - 0.3}] [expr {$far + 16.0}]
}

# channel: each net has one metal3 track; nets whose spans do not overlap
# share a row, filled from the left, and every stub has a via where it meets
# its own track

foreach s $stubs {
    lassign $s net x
    lappend span($net) $x
}
set order {}
foreach net [array names span] {
    set xs [lsort -real $span($net)]
    set x1 [lindex $xs 0]
    lappend order [list $net $x1 [expr {max([lindex $xs end], $x1 + 0.6)}]]
}
set ends {}
foreach item [lsort -real -index 1 $order] {
    lassign $item net x1 x2
    set row 0
    while {$row < [llength $ends] && [lindex $ends $row] > $x1 - 1.2} { incr row }
    if {$row == [llength $ends]} { lappend ends $x2 } else { lset ends $row $x2 }
    set track($net) [list $row $x1 $x2]
}
set ybase [expr {$nedge + 2.0}]
set pedge [expr {$ybase + ([llength $ends] - 1) * $trackpitch + 2.2}]
set shift [expr {$far - $pedge}]

box values [nm -20] [nm [expr {$far - 30}]] [nm [expr {$cend + 20}]] [nm [expr {$far + 60}]]
select area
move s [nm $shift]
select clear

puts "net track x1 x2"
foreach net [lsort [array names track]] {
    lassign $track($net) row x1 x2
    set ytrack($net) [expr {$ybase + $row * $trackpitch}]
    puts [format "%-8s %3d %8.2f %8.2f" $net $row $x1 $x2]
    hwire m3 $ytrack($net) $x1 $x2 0.3
}
foreach s $stubs {
    lassign $s net x y layer
    set yt $ytrack($net)
    if {$layer eq "m2"} {
        vwire m2 $x $y [expr {$yt + 0.15}] 0.2
        square m2 $x $yt 0.4
        square via2 $x $yt 0.28
    } else {
        set y [expr {$y - $shift}]
        vwire m4 $x $y $yt 0.3
        square m4 $x $yt 0.4
        square via3 $x $yt 0.32
    }
    square m3 $x $yt 0.4
    lappend vias($net) $x
}

# pads closer than the metal3 spacing are joined, so that no notch is left
foreach net [array names vias] {
    set xs [lsort -real $vias($net)]
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        if {$x2 - $x1 < 0.75} { hwire m3 $ytrack($net) $x1 $x2 0.4 }
    }
}

# port labels on the left ends of their tracks

foreach net $ports {
    lassign $track($net) row x1
    set y $ytrack($net)
    box values [nm [expr {$x1 - 0.2}]] [nm [expr {$y - 0.2}]] [nm [expr {$x1 + 0.2}]] [nm [expr {$y + 0.2}]]
    label $net c m3
    port make
}

select top cell
writeall force
gds write cbsc_core.gds
quit -noprompt
