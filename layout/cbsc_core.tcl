# cbsc_core drawn from the kit's device generators, routed on a channel of
# one metal3 track a net: metal2 stubs come up from the nfet row, metal4 stubs
# down from the top band of devices and capacitors. K1's own nodes stay off
# the channel, on metal3 rows over its devices

set root [file dirname [file dirname [file normalize [info script]]]]
set out [file join $root build layout]
file mkdir $out
cd $out

# start from nothing, so that no cell of an earlier run is loaded
foreach old [glob -nocomplain *.mag] { file delete $old }

drc off
load cbsc_core
snap internal

# devices: name model w l drain gate source bulk; gap w moves the next
# device w um further on, and the dummies of a group have every terminal on
# one net

# the top band from the left, nfets included. All of K1 sits there, and so
# does every switch on a net that is joined to vxp or vxn while K1 decides
# (vxp, vxn, td, tdb, t1, t2, cxt), so that these nets take no stub from the
# nfet row

# K1's output stage in small groups of nfets and pfets, in the order of its
# nets, so that each of mirror, buf and drive spans a few devices. A source
# and drain are swapped where that brings the node nearer its other ends

set k1drive {
    m20   nfet_01v8 0.5 0.15 k1 drive vss vss
}

set k1drivep {
    m19   pfet_01v8 1 0.15 k1 drive vdd vdd
    m17   pfet_01v8 0.5 0.15 drive buf vdd vdd
    m14   pfet_01v8_lvt 2 0.35 vdd latch2 buf vdd
}

set k1mirror {
    m18   nfet_01v8 0.42 0.15 drive buf vss vss
    m16   nfet_01v8 2 0.5 buf mirror vss vss
    m15   nfet_01v8 2 0.5 mirror mirror vss vss
    m12   nfet_01v8 1 0.15 vss pre latch1 vss
}

# the latch loads, each a common-centroid group of two units a device, in
# one well with M13. M10 and M11 are split 1.27 and 1.28, mirrored, because
# the generator rounds 1.275 to the 0.01 um grid and the contacts then miss

set latchrow {
    m13   pfet_01v8_lvt 2 0.35 mirror latch1 vdd vdd
    m8    pfet_01v8_lvt 1.5 0.5 latch1 latch1 vdd vdd
    m10   pfet_01v8_lvt 1.27 0.5 latch1 latch2 vdd vdd
    m9    pfet_01v8_lvt 1.5 0.5 latch2 latch2 vdd vdd
    m11   pfet_01v8_lvt 1.28 0.5 latch2 latch1 vdd vdd
    m11   pfet_01v8_lvt 1.27 0.5 latch2 latch1 vdd vdd
    m9    pfet_01v8_lvt 1.5 0.5 latch2 latch2 vdd vdd
    m10   pfet_01v8_lvt 1.28 0.5 latch1 latch2 vdd vdd
    m8    pfet_01v8_lvt 1.5 0.5 latch1 latch1 vdd vdd
}

# the preamplifier loads outside the latch feeds, so that the latch nodes
# reach only the middle of the group

set k1amp {
    m3    nfet_01v8 1.5 1 amp1 amp1 vss vss
    m4    nfet_01v8 1.5 1 amp2 amp2 vss vss
    m6    nfet_01v8 3 1 latch1 amp1 vss vss
    m7    nfet_01v8 3 1 latch2 amp2 vss vss
    m7    nfet_01v8 3 1 latch2 amp2 vss vss
    m6    nfet_01v8 3 1 latch1 amp1 vss vss
    m4    nfet_01v8 1.5 1 amp2 amp2 vss vss
    m3    nfet_01v8 1.5 1 amp1 amp1 vss vss
}

# the tail source, four units around M0, and the input pair, ABBA three
# times, with a dummy at each end in its own well on tail

set tailsource {
    m5    pfet_01v8_lvt 10 0.5 tail ik vdd vdd
    m5    pfet_01v8_lvt 10 0.5 tail ik vdd vdd
    m0    pfet_01v8_lvt 10 0.5 ik ik vdd vdd
    m5    pfet_01v8_lvt 10 0.5 tail ik vdd vdd
    m5    pfet_01v8_lvt 10 0.5 tail ik vdd vdd
}

set tailrow {
    m12d  pfet_01v8_lvt 12 0.7 tail tail tail tail
    m1    pfet_01v8_lvt 12 0.7 amp1 vxp tail tail
    m2    pfet_01v8_lvt 12 0.7 amp2 vxn tail tail
    m2    pfet_01v8_lvt 12 0.7 amp2 vxn tail tail
    m1    pfet_01v8_lvt 12 0.7 amp1 vxp tail tail
    m1    pfet_01v8_lvt 12 0.7 amp1 vxp tail tail
    m2    pfet_01v8_lvt 12 0.7 amp2 vxn tail tail
    m2    pfet_01v8_lvt 12 0.7 amp2 vxn tail tail
    m1    pfet_01v8_lvt 12 0.7 amp1 vxp tail tail
    m1    pfet_01v8_lvt 12 0.7 amp1 vxp tail tail
    m2    pfet_01v8_lvt 12 0.7 amp2 vxn tail tail
    m2    pfet_01v8_lvt 12 0.7 amp2 vxn tail tail
    m1    pfet_01v8_lvt 12 0.7 amp1 vxp tail tail
    m12d  pfet_01v8_lvt 12 0.7 tail tail tail tail
}

# a vx, t or td terminal is put on the source side, next to the bulk stub,
# or gets a gap beside it, so that no switching stub runs next to it

set baln {
    md1   nfet_01v8 0.42 0.15 vrefn ps td vss
    gap   - 1.8 0 - - - -
    md2   nfet_01v8_lvt 0.42 0.15 td le vxp vss
    gap   - 1.8 0 - - - -
    md3   nfet_01v8_lvt 0.42 0.15 td spd tdb vss
}

set vxnnfets {
    s3n   nfet_01v8_lvt 1.6 0.15 t2 le vxn vss
    gap   - 1.8 0 - - - -
    s4n   nfet_01v8_lvt 1.6 0.15 t1 le vxn vss
    gap   - 1.8 0 - - - -
}

set vxnpfets {
    s3p   pfet_01v8_lvt 3.7 0.35 t2 leb vxn vdd
    gap   - 1.8 0 - - - -
    s4p   pfet_01v8_lvt 3.7 0.35 t1 leb vxn vdd
}

set lsn {
    s1n   nfet_01v8_lvt 1.6 0.15 vrefp ps t2 vss
    gap   - 1.8 0 - - - -
    s2n   nfet_01v8_lvt 1.6 0.15 vrefn ps t1 vss
    gap   - 1.8 0 - - - -
    s8n   nfet_01v8_lvt 1.6 0.15 t1 spd cxt vss
    s9n   nfet_01v8_lvt 1.6 0.15 vrefn spdb cxt vss
    s6n   nfet_01v8_lvt 1.6 0.15 cxb spd vg vss
    s7n   nfet_01v8_lvt 1.6 0.15 cxb spdb vth vss
    s5n   nfet_01v8_lvt 1.6 0.15 vg geb vth vss
}

set lsrow {
    s1p   pfet_01v8_lvt 3.7 0.35 vrefp psb t2 vdd
    gap   - 1.8 0 - - - -
    s2p   pfet_01v8_lvt 3.7 0.35 vrefn psb t1 vdd
    gap   - 1.8 0 - - - -
    s8p   pfet_01v8_lvt 3.7 0.35 t1 spdb cxt vdd
    s9p   pfet_01v8_lvt 3.7 0.35 vrefn spd cxt vdd
    s6p   pfet_01v8_lvt 3.7 0.35 vg spdb cxb vdd
    s7p   pfet_01v8_lvt 3.7 0.35 vth spd cxb vdd
    s5p   pfet_01v8_lvt 3.7 0.35 vth ge vg vdd
    mpth  pfet_01v8 2.5 2 vth ibf vdd vdd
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

# the nfet row: the threshold and charging-current units in one
# common-centroid row, and the charging and common-mode nfets

set throw {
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

set chn {
    msw1  nfet_01v8 2 0.15 von ce n1 vss
    mnk3  nfet_01v8 0.5 0.15 n3 pre vrefn vss
    mni   nfet_01v8 0.42 0.15 preb pre vss vss
    msw2  nfet_01v8 2 0.15 pd vdd n2 vss
}

set cmn {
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
set balance {cda 1 td vss  cdb 3.46 tdb vss}

# nets kept apart in the channel: pairs drawn in shielded bands at its top,
# the virtual grounds nearest the top band

set guarded {{vxp vxn} {td tdb} {t1 t2}}
set shield vss

# the clocks and phases, which share rows of their own between two vss
# shields, so that no analog track runs beside them

set clocks {pre le leb ps psb pt ptb ce ceb ge geb}

# K1's own nodes, wired on local metal3 rows over its devices rather than
# in the channel. The nets of a pair get one span and are kept out of each
# other's neighbouring rows, because a capacitance between them counts twice

set local {latch1 latch2 drive buf mirror amp1 amp2}
set apart {{latch1 latch2} {amp1 amp2}}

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

# stubs to the channel: net, x, y of the free end, and m2 or m4; risers of
# the local nets: net, x, y of the via3; and the tops of the top band's
# metal3: x1, x2, y

set stubs {}
set risers {}
set tops {}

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
    global pitch local risers tops
    lassign [ringbox $cell] rx1 ry1 rx2 ry2
    set sd [expr {$l / 2.0 + 0.145}]
    set dir [expr {$side eq "n" ? 1 : -1}]
    set yc [expr {$edge - $dir * $ry2}]
    set ydev [expr {$yc - $dir * 0.155}]
    set ygate [expr {$ydev + $dir * ($w / 2.0 + 0.275)}]
    set yring [expr {$yc + $dir * $ry2}]
    set sx [expr {max(1.5 * $pitch, $sd + 0.6)}]
    place $cell $x $yc
    lappend tops [list [expr {$x - $sx - 0.2}] [expr {$x + $sx + 0.2}] [expr {$ydev + 0.25}]]

    set points [list \
        $drain [expr {$x - $sd}] $ydev [expr {$x - $sx}] $ydev \
        $gate $x [expr {$ygate + $dir * 0.05}] [expr {$x - 0.5 * $pitch}] [expr {$ygate + $dir * 0.05}] \
        $bulk [expr {$x + 0.5 * $pitch}] $yring [expr {$x + 0.5 * $pitch}] [expr {$yring + $dir * 0.6}] \
        $source [expr {$x + $sd}] $ydev [expr {$x + $sx}] $ydev]
    foreach {net x1 y1 x2 y2} $points ex {-1 -1 1 1} terminal {drain gate bulk source} {
        contact $x1 $y1 $ex

        # a diode's gate joins its drain in metal2 and takes no stub
        if {$terminal eq "gate" && $gate eq $drain} {
            set xd [expr {$x - $sx}]
            jog $y1 $x1 $xd
            if {$side ne "n"} { vwire m2 $xd $y1 $ydev 0.26 }
            continue
        }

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
            if {$net in $local} {
                lappend risers [list $net $x2 $y3]
            } else {
                stub $net $x2 $y3 m4
            }
        }
    }
}

# a row of transistors from x; returns the x where the row ends and leaves
# the tallest ring's height in height

proc row {side x edge devices} {
    global pitch gap height
    set last 0
    set height 0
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
        set height [expr {max($height, $ry2 - $ry1)}]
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

# the top band is drawn far up and moved down onto the channel once its
# tracks are known

set nedge 0
set far 1000.0

# the top band from the left: pfet groups, each under its own well, nfet
# groups and capacitors

set top {
    tailsource pfets
    k1drive    nfets
    k1drivep   pfets
    k1mirror   nfets
    latchrow   pfets
    k1amp      nfets
    tailrow    pfets
    baln       nfets
    balance    caps
    vxnnfets     nfets
    vxnpfets     pfets
    lsn        nfets
    lsrow      pfets
    cxcap      caps
    shifters   shared
    chrow      pfets
    cmrow      pfets
    cmcaps     caps
}

# K1's output groups and latch loads follow the group before them at 0.6 um
# rather than 3 um, which still keeps each well clear of the nfets' rings

set tight {k1drivep k1mirror latchrow}

set x 0
set wells {}
foreach {name kind} $top {
    set list [set $name]
    if {$kind eq "pfets" || $kind eq "nfets"} {
        set x1 [expr {$x + ($name in $tight ? 0.6 : 3.0 * ($x > 0))}]
        set x [row p $x1 $far $list]
        if {$kind eq "pfets"} { lappend wells $x1 $x $height }
    } else {
        set x1 [expr {$x + 1.5}]
        set x [capacitors $x1 [expr {$far + 1.0}] $list [expr {$kind eq "shared"}]]
    }
    set start($name) $x1
}
set cend $x

# one well over each pfet group, so that the devices' own wells merge, no
# taller than its devices because the pair's well is on tail

foreach {x1 x2 h} $wells {
    rect nwell [expr {$x1 + 0.3}] [expr {$far - 0.4}] [expr {$x2 - 0.3}] [expr {$far + $h + 0.4}]
}

# the local rows: a net takes the lowest row over the metal3 of every device
# under its span, and the nets of a pair share their span

proc crowded {row x1 x2} {
    global rowspans
    if {![info exists rowspans($row)]} { return 0 }
    foreach piece $rowspans($row) {
        lassign $piece a b
        if {$x1 < $b + 1.2 && $x2 > $a - 1.2} { return 1 }
    }
    return 0
}

foreach riser $risers {
    lassign $riser net x
    lappend localx($net) $x
}
foreach net $local {
    set xs [lsort -real $localx($net)]
    set localspan($net) [list [lindex $xs 0] [lindex $xs end]]
}
foreach pair $apart {
    set xs [lsort -real [concat {*}[lmap net $pair { set localspan($net) }]]]
    foreach net $pair { set localspan($net) [list [lindex $xs 0] [lindex $xs end]] }
}
foreach net $local {
    lassign $localspan($net) x1 x2
    set floor $far
    foreach top $tops {
        lassign $top a b y
        if {$a < $x2 + 0.6 && $b > $x1 - 0.6} { set floor [expr {max($floor, $y + 0.45)}] }
    }
    set row [expr {int(ceil(($floor - $far) / $trackpitch - 1e-6))}]
    set skip {}
    foreach pair $apart {
        set other [lsearch -inline -exact -not $pair $net]
        if {$net in $pair && [info exists localrow($other)]} {
            foreach step {-2 -1 1 2} { lappend skip [expr {$localrow($other) + $step}] }
        }
    }
    while {$row in $skip || [crowded $row $x1 $x2]} { incr row }
    lappend rowspans($row) [list $x1 $x2]
    set localrow($net) $row
    set y [expr {$far + $row * $trackpitch}]
    puts [format "local %-8s %3d %8.2f %8.2f" $net $row $x1 $x2]
    hwire m3 $y $x1 $x2 0.3
    set xs {}
    foreach riser [lsearch -all -inline -index 0 $risers $net] {
        lassign $riser net x y3
        vwire m4 $x $y3 $y 0.3
        square m4 $x $y 0.4
        square via3 $x $y 0.32
        square m3 $x $y 0.4
        lappend xs $x
    }
    set xs [lsort -real $xs]
    foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
        if {$b - $a < 0.75} { hwire m3 $y $a $b 0.4 }
    }
}

# the nfet row, each group starting no further left than the top group it
# serves

set bottom {
    throw    shifters
    chn      chrow
    cmn      cmrow
}
set x 0
foreach {name under} $bottom {
    set x [row n [expr {max($x, $start($under))}] $nedge [set $name]]
}

# channel rows are counted from the top band down while they are filled,
# and turned round once their number is known. A row holds pieces of
# metal3 at least sep apart; an item goes into the first row from first on
# where it fits

proc taken {row x1 x2 sep} {
    global occupied
    if {![info exists occupied($row)]} { return 0 }
    foreach piece $occupied($row) {
        lassign $piece a b
        if {$x1 < $b + $sep && $x2 > $a - $sep} { return 1 }
    }
    return 0
}

proc place {x1 x2 first sep} {
    global occupied
    set row $first
    while {[taken $row $x1 $x2 $sep]} { incr row }
    lappend occupied($row) [list $x1 $x2]
    return $row
}

proc depth {} {
    global occupied
    expr {[tcl::mathfunc::max -1 {*}[array names occupied]] + 1}
}

# channel: each net has one metal3 track and every stub has a via where it
# meets its own track. From the top band down: the guarded pairs in bands,
# two rows under a shield row each, the nets with most of their stubs from
# above, filled in beside the bands, the clocks between shields, and the
# nets with most of their stubs from below, so that stubs stay short

foreach s $stubs {
    lassign $s net x y layer
    lappend span($net) $x
    incr from($net) [expr {$layer eq "m4" ? 1 : -1}]
    if {$layer eq "m2" && [lsearch [concat {*}$guarded] $net] >= 0} {
        error "$net has a stub from the nfet row"
    }
}
foreach net [array names span] {
    set xs [lsort -real $span($net)]
    set x1 [lindex $xs 0]
    set extent($net) [list $x1 [expr {max([lindex $xs end], $x1 + 0.6)}]]
}

# both nets of a pair get the span of either, and every stub of a pair runs
# down to its lower row, so that a stub crossing one net of a pair crosses
# both and both nets' stubs are equally long

set pieces {}
foreach pair $guarded {
    set xs [lsort -real [concat {*}[lmap net $pair { set extent($net) }]]]
    lassign [list [lindex $xs 0] [lindex $xs end]] x1 x2
    set band 0
    while {[taken [expr {3 * $band + 1}] $x1 $x2 2.0]} { incr band }
    foreach net $pair row [list [expr {3 * $band + 1}] [expr {3 * $band + 2}]] {
        lappend occupied($row) [list $x1 $x2]
        set track($net) [list $row $x1 $x2]
        set lowest($net) [expr {3 * $band + 2}]
    }
    foreach row [list [expr {3 * $band}] [expr {3 * $band + 3}]] {
        lappend pieces [list $row [expr {$x1 - 0.6}] [expr {$x2 + 0.6}]]
    }
}

set low {}
set phases {}
set upper {}
foreach net [array names extent] {
    set item [list $net {*}$extent($net)]
    if {[lsearch [concat {*}$guarded] $net] >= 0} {
        continue
    } elseif {$net in $clocks} {
        lappend phases $item
    } elseif {$from($net) > 0 && $net ne $shield} {
        lappend upper $item
    } else {
        lappend low $item
    }
}

# shield pieces in one row closer than 1 um are joined, and kept free
# before the other nets are filled in

set shields {}
foreach row [lsort -unique -integer [lmap piece $pieces { lindex $piece 0 }]] {
    set joined {}
    foreach piece [lsort -real -index 1 [lsearch -all -inline -index 0 $pieces $row]] {
        lassign $piece row x1 x2
        if {[llength $joined] && $x1 < [lindex $joined end 2] + 1.0} {
            lset joined end 2 [expr {max([lindex $joined end 2], $x2)}]
        } else {
            lappend joined $piece
        }
    }
    foreach piece $joined {
        lappend shields $piece
        lappend occupied($row) [lrange $piece 1 2]
    }
}

foreach item [lsort -real -index 1 $upper] {
    lassign $item net x1 x2
    set track($net) [list [place $x1 $x2 0 1.2] $x1 $x2]
}

set xs [lsort -real [concat {*}[lmap item $phases { lrange $item 1 2 }]]]
set fence [list [expr {[lindex $xs 0] - 0.6}] [expr {[lindex $xs end] + 0.6}]]
set first [depth]
lappend shields [list $first {*}$fence]
lappend occupied($first) $fence
foreach item [lsort -real -index 1 $phases] {
    lassign $item net x1 x2
    set track($net) [list [place $x1 $x2 [expr {$first + 1}] 1.2] $x1 $x2]
}
set first [depth]
lappend shields [list $first {*}$fence]
lappend occupied($first) $fence

# the low nets are packed up from the nfet row, vss alone in the lowest row

set ends {}
foreach item [lsort -real -index 1 $low] {
    lassign $item net x1 x2
    if {$net eq $shield} {
        set lowrow($net) 0
        continue
    }
    set row 0
    while {$row < [llength $ends] && [lindex $ends $row] > $x1 - 1.2} { incr row }
    if {$row == [llength $ends]} { lappend ends $x2 } else { lset ends $row $x2 }
    set lowrow($net) [expr {$row + 1}]
}
set rows [expr {$first + 2 + [llength $ends]}]
foreach net [array names lowrow] {
    set track($net) [list $lowrow($net) {*}$extent($net)]
}

# from here rows count from the nfet row up

foreach net [array names track] {
    if {![info exists lowrow($net)]} {
        lset track($net) 0 [expr {$rows - 1 - [lindex $track($net) 0]}]
    }
}
foreach net [array names lowest] {
    set lowest($net) [expr {$rows - 1 - $lowest($net)}]
}
set shields [lmap piece $shields { lset piece 0 [expr {$rows - 1 - [lindex $piece 0]}] }]

set ybase [expr {$nedge + 2.0}]
set pedge [expr {$ybase + ($rows - 1) * $trackpitch + 2.2}]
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
foreach piece $shields {
    lassign $piece row x1 x2
    hwire m3 [expr {$ybase + $row * $trackpitch}] $x1 $x2 0.3
    set ties($piece) 0
}

# the shields are tied to vss wherever a vss stub from the top band
# crosses them

foreach s $stubs {
    lassign $s net x y layer
    set yt $ytrack($net)
    if {$layer eq "m2"} {
        vwire m2 $x $y [expr {$yt + 0.15}] 0.2
        square m2 $x $yt 0.4
        square via2 $x $yt 0.28
    } else {
        set y [expr {$y - $shift}]
        set yend [expr {[info exists lowest($net)] ? $ybase + $lowest($net) * $trackpitch : $yt}]
        vwire m4 $x $y $yend 0.3
        square m4 $x $yt 0.4
        square via3 $x $yt 0.32
        if {$net eq $shield} {
            foreach piece $shields {
                lassign $piece row x1 x2
                if {$x < $x1 + 0.2 || $x > $x2 - 0.2} { continue }
                set ys [expr {$ybase + $row * $trackpitch}]
                square m4 $x $ys 0.4
                square via3 $x $ys 0.32
                square m3 $x $ys 0.4
                incr ties($piece)
            }
        }
    }
    square m3 $x $yt 0.4
    lappend vias($net) $x
}
foreach piece $shields {
    if {$ties($piece) == 0} { error "shield $piece has no $shield stub" }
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
