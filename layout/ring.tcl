# Kowlane ring layout, run by make layout

# MOS sizes from circuits/ring.spice: total w, l, fingers
array set size {
    in     {32 0.52 16}
    tail   {24 0.5 12}
    diode  {3.4 0.26 1}
    ctl    {9 0.26 4}
    sw0    {1.5 0.13 1}
    sw1    {3 0.13 1}
    sw2    {6 0.13 3}
    enp    {1 0.13 1}
    enn    {0.5 0.13 1}
    off    {1 0.13 1}
    ampen  {2 0.13 1}
    kp     {1 0.13 1}
    kn     {8 0.13 4}
    bias   {2 1 1}
    atail  {16 1 8}
    a1     {20 0.5 10}
    a2     {20 0.5 10}
    m1     {2 1 1}
    m2     {2 1 1}
    rin    {8 0.52 4}
    rtail  {6 0.5 3}
    rdiode {0.85 0.26 1}
    rctl   {2.25 0.26 1}
}

# rppd and cap_cmim: w l (cf {} drops the fixed capacitor)
array set res {load {4.5 12} kick {0.5 40} rep {1.125 12}}
array set cap {
    cb0 {4.94 4.94} cb1 {6.98 6.98} cb2 {9.87 9.87} cf {4.4 4.4} ck {3.16 3.16}
    kick {14 14} comp {3.65 3.65}
}

# channel tracks, bottom up (nets in one slot never overlap in x)
set slots {
    vss band0 band1 band2 {cb0 en} {cb1 enb} {cb2 amps} {s kdel} vbn
    shield p0 shield n0 shield p1 shield n1 shield p2 shield n2 shield p3 shield n3 shield
    vctrl kick ibias atail amir vrep rs vdd
}
set ports {vdd vss en ibias vctrl band0 band1 band2 p0 n0 p1 n1 p2 n2 p3 n3}

# lane and track pitches (um)
set pitch 1.2
set ringpitch 1.0

# the resistors need a Python with the klayout module
set python python3
if {[info exists env(PYTHON_EXE)]} {set python $env(PYTHON_EXE)}

# drawing helpers
proc snap {v} {expr {round($v * 200.0) / 200.0}}

proc rect {layer x0 y0 x1 y1 {net {}}} {
    set xa [snap [expr {min($x0, $x1)}]]
    set xb [snap [expr {max($x0, $x1)}]]
    set ya [snap [expr {min($y0, $y1)}]]
    set yb [snap [expr {max($y0, $y1)}]]
    box values $xa $ya $xb $yb
    paint $layer
}

set cut(via1) {0.1 metal1 metal2}
set cut(via2) {0.1 metal2 metal3}
set cut(via3) {0.1 metal3 metal4}
set cut(via4) {0.1 metal4 metal5}
set cut(via5) {0.31 metal5 metal6}

proc via {kind x y net} {
    lassign $::cut($kind) h
    rect $kind [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc lane {x y0 y1 net} {
    set lo [expr {min($y0, $y1) - 0.15}]
    set hi [expr {max($y0, $y1) + 0.15}]
    rect metal4 [expr {$x - 0.11}] $lo [expr {$x + 0.11}] $hi $net
}

# a via stack from metal2 to metal4 with the metal3 pad between
proc up24 {x y net} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}] $net
    via via2 $x $y $net
    via via3 $x $y $net
}

# generated cells
proc home {} {
    load ring
    select top cell
    box values 0 0 0 0
}

proc shapes_of {cell} {
    set f [open $cell.mag]
    set layer {}
    set found [dict create]
    set unit 0.01
    while {[gets $f line] >= 0} {
        if {[regexp {^magscale (\d+) (\d+)} $line -> m n]} {set unit [expr {0.01 * $m / $n}]}
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend found $layer [list [expr {$a * $unit}] [expr {$b * $unit}] \
                [expr {$c * $unit}] [expr {$d * $unit}]]
        }
    }
    close $f
    return $found
}

proc extent {found} {
    set box {1e9 1e9 -1e9 -1e9}
    dict for {layer rects} $found {
        if {$layer eq "checkpaint"} continue
        foreach r $rects {
            lassign $r a b c d
            lassign $box x0 y0 x1 y1
            set box [list [expr {min($x0, $a)}] [expr {min($y0, $b)}] [expr {max($x1, $c)}] [expr {max($y1, $d)}]]
        }
    }
    return $box
}

proc generate {kind args} {
    set cell [magic::gencell_makecell sg13g2::$kind {*}$args]
    load $cell
    save $cell
    home
    return $cell
}

# place a cell with its own origin at x y
proc place {cell x y found} {
    getcell $cell child 0 0 parent [snap $x] [snap $y]
    set got [box values]
    select clear
    lassign [extent $found] x0 y0
    if {![string match rppd_* $cell] &&
        (abs([lindex $got 0] - $x - $x0) > 0.006 || abs([lindex $got 1] - $y - $y0) > 0.006)} {
        error "$cell landed at $got"
    }
}

# MOS cells, with the gate contacts on one side
proc mos_cell {key model gateside} {
    lassign $::size($key) w l nf
    if {$gateside eq "top"} {set c {topc 1 botc 0}} else {set c {topc 0 botc 1}}

    # The generator's diffusion vias on a finger under 0.6 um come within
    # 0.19 um of the gate pad's metal2, so we draw them lower down in pin.
    if {$w / $nf < 0.6} {lappend c viasrc 0 viadrn 0}
    set cell [generate $model w [expr {$w / double($nf)}] l $l nf $nf {*}$c]
    return [list $cell [shapes_of $cell]]
}

proc span {key model gateside} {
    lassign [extent [lindex [mos_cell $key $model $gateside] 1]] x0 y0 x1 y1
    return [expr {$x1 - $x0}]
}

# lanes for a device from lx outward: centre, source, gate, drain, next lx
proc lanes_for {lx width} {
    set n [expr {max(3, int(ceil(($width + 0.7) / $::pitch)))}]
    return [list [expr {$lx + ($n - 1) * $::pitch / 2.0}] $lx \
        [expr {$lx + ($n / 2) * $::pitch}] [expr {$lx + ($n - 1) * $::pitch}] \
        [expr {$lx + $n * $::pitch}]]
}

# MOS, sources on even diffusion columns and drains on odd ones
proc mos {key model cx ybot gateside} {
    lassign $::size($key) w l nf
    lassign [mos_cell $key $model $gateside] cell found
    set narrow [expr {$w / $nf < 0.6}]
    lassign [extent $found] x0 y0 x1 y1
    set oy [expr {$ybot - $y0}]
    place $cell $cx $oy $found

    # diffusion columns, their metal2 bars and the gate pads
    set diffc [expr {$model eq "sg13_lv_nmos" ? "ndiffc" : "pdiffc"}]
    set cols {}
    foreach r [lsort -real -index 0 [dict get $found $diffc]] {
        lappend cols [expr {$cx + ([lindex $r 0] + [lindex $r 2]) / 2.0}]
    }
    set metal [concat [dict get $found metal2] [dict get $found via1]]
    set c0 [lindex $cols 0]
    set bars [expr {$narrow ? [concat [dict get $found metal1] [dict get $found $diffc]] : $metal}]
    set b0 1e9
    set b1 -1e9
    foreach r $bars {
        lassign $r a b c d
        if {$cx + $a <= $c0 && $c0 <= $cx + $c} {
            set b0 [expr {min($b0, $b + $oy)}]
            set b1 [expr {max($b1, $d + $oy)}]
        }
    }
    set gates {}
    foreach r [dict get $found polycont] {
        lappend gates [expr {$cx + ([lindex $r 0] + [lindex $r 2]) / 2.0}]
        set gy [expr {$oy + ([lindex $r 1] + [lindex $r 3]) / 2.0}]
    }
    set g0 1e9
    set g1 -1e9
    foreach r $metal {
        lassign $r a b c d
        if {abs($oy + ($b + $d) / 2.0 - $gy) < 0.2} {
            set g0 [expr {min($g0, $b + $oy)}]
            set g1 [expr {max($g1, $d + $oy)}]
        }
    }
    set m0 1e9
    set m1 -1e9
    set mx0 1e9
    set mx1 -1e9
    foreach r [dict get $found metal1] {
        lassign $r a b c d
        if {abs($oy + ($b + $d) / 2.0 - $gy) < 0.2} {
            set m0 [expr {min($m0, $b + $oy)}]
            set m1 [expr {max($m1, $d + $oy)}]
            set mx0 [expr {min($mx0, $a + $cx)}]
            set mx1 [expr {max($mx1, $c + $cx)}]
        }
    }
    if {$nf > 1} {rect metal1 $mx0 $m0 $mx1 $m1}

    # From l = 0.5 um the pads sit only 0.1 um past the bars, so the gate
    # strap is lifted 0.21 um clear of them and joined to each pad.
    set p0 $g0
    set p1 $g1
    if {$gy > $b1} {
        set g0 [expr {max($g0, $b1 + 0.21)}]
        set g1 [expr {max($g1, $g0 + 0.3)}]
    } else {
        set g1 [expr {min($g1, $b0 - 0.21)}]
        set g0 [expr {min($g0, $g1 - 0.3)}]
    }
    set gy [expr {($g0 + $g1) / 2.0}]
    foreach x $gates {
        rect metal2 [expr {$x - 0.1}] [expr {min($p0, $g0)}] [expr {$x + 0.1}] [expr {max($p1, $g1)}]
    }
    return [dict create narrow $narrow cols $cols b0 $b0 b1 $b1 gates [lsort -real $gates] \
        gy $gy g0 $g0 g1 $g1 nf $nf]
}

# one terminal of a MOS taken to its lane at x, running to y = toward
proc pin {dev term x net toward} {
    set cols [dict get $dev cols]
    set nf [dict get $dev nf]
    if {$term eq "G"} {
        set gy [dict get $dev gy]
        set gates [dict get $dev gates]
        set lo [expr {min([lindex $gates 0] - 0.3, $x - 0.3)}]
        set hi [expr {max([lindex $gates end] + 0.3, $x + 0.3)}]
        rect metal2 $lo [dict get $dev g0] $hi [dict get $dev g1] $net
        up24 $x $gy $net
        lane $x $gy $toward $net
        return
    }
    set b0 [dict get $dev b0]
    set b1 [dict get $dev b1]

    # single finger: metal3 leaves sideways from the column nearer the lane
    if {$nf == 1} {
        set ym [expr {($b0 + $b1) / 2.0}]
        set gy [dict get $dev gy]
        if {$gy > $ym} {
            set ym [expr {min($ym, $gy - 0.51)}]
        } else {
            set ym [expr {max($ym, $gy + 0.51)}]
        }
        if {$x < ([lindex $cols 0] + [lindex $cols 1]) / 2.0} {
            set c [lindex $cols 0]
            set vx [expr {$c - 0.45}]
        } else {
            set c [lindex $cols 1]
            set vx [expr {$c + 0.45}]
        }
        if {[dict get $dev narrow]} {
            set ym [expr {$gy > $ym ? $b0 + 0.1 : $b1 - 0.1}]
            rect metal1 [expr {$c - 0.13}] [expr {$ym - 0.15}] [expr {$c + 0.13}] [expr {$ym + 0.15}]
            rect metal2 [expr {$c - 0.1}] [expr {$ym - 0.15}] [expr {$c + 0.1}] [expr {$ym + 0.15}] $net
            via via1 $c $ym $net
        }
        set edge [expr {$vx < $c ? $c - 0.1 : $c + 0.1}]
        rect metal2 [expr {$vx < $c ? $vx - 0.15 : $vx + 0.15}] [expr {$ym - 0.15}] $edge [expr {$ym + 0.15}] $net
        via via2 $vx $ym $net
        rect metal3 [expr {min($vx - 0.25, $x - 0.15)}] [expr {$ym - 0.15}] [expr {max($vx + 0.25, $x + 0.15)}] [expr {$ym + 0.15}] $net
        set y $ym
    } else {
        # strap in its own band over the columns
        if {$term eq "S"} {
            set y [expr {$b1 - 0.3}]
            set odd 0
        } else {
            set y [expr {$b0 + 0.3}]
            set odd 1
        }
        set mine {}
        for {set k $odd} {$k < [llength $cols]} {incr k 2} {lappend mine [lindex $cols $k]}
        set lo [expr {min([lindex $mine 0] - 0.1, $x - 0.15)}]
        set hi [expr {max([lindex $mine end] + 0.1, $x + 0.15)}]
        rect metal3 $lo [expr {$y - 0.15}] $hi [expr {$y + 0.15}] $net
        foreach c $mine {via via2 $c $y $net}
    }
    via via3 $x $y $net
    lane $x $y $toward $net
}

# tap strip under a metal1 to metal3 rail, 1 um tall
proc rail {kind x0 x1 y net {top metal3}} {
    if {$kind eq "n"} {set d {nsubdiff nsc}} else {set d {psubdiff psc}}
    rect [lindex $d 0] $x0 $y $x1 [expr {$y + 1.0}]
    rect metal1 $x0 [expr {$y + 0.1}] $x1 [expr {$y + 0.9}] $net
    rect [lindex $d 1] [expr {$x0 + 0.2}] [expr {$y + 0.3}] [expr {$x1 - 0.2}] [expr {$y + 0.7}]
    if {$top eq "metal1"} return
    rect metal2 $x0 [expr {$y + 0.1}] $x1 [expr {$y + 0.9}] $net
    rect metal3 $x0 [expr {$y + 0.1}] $x1 [expr {$y + 0.9}] $net
    rect via1 [expr {$x0 + 0.2}] [expr {$y + 0.35}] [expr {$x1 - 0.2}] [expr {$y + 0.65}]
    rect via2 [expr {$x0 + 0.2}] [expr {$y + 0.35}] [expr {$x1 - 0.2}] [expr {$y + 0.65}]
}

# channel lanes, noted so that the tracks can be drawn last
proc track_y {net} {
    set key [regsub {^cb[0-3][pn]([0-2])$} $net {cb\1}]
    set key [regsub {^s[0-3]$} $key s]
    foreach slot $::slots y $::slot_y {
        if {[lsearch -exact $slot $key] >= 0} {return $y}
    }
    error "no track for $net"
}

# A ring node's lane runs on across the whole band of ring tracks, so that
# every node's lanes have the same length wherever its own track lies.
proc reach {x y net} {
    set ty [track_y $net]
    via via3 $x $ty $net
    dict lappend ::taps $net $x
    if {[regexp {^[pn][0-3]$} $net]} {
        lane $x $ty [lindex $::shields [expr {$y < $ty ? "end" : 0}]] $net
    }
}

proc tap_to {x y net} {
    lane $x $y [track_y $net] $net
    reach $x $y $net
}

proc chpin {dev term x net} {
    pin $dev $term $x $net [track_y $net]
    reach $x [dict get $dev gy] $net
}

proc railpin {dev term x net y} {
    pin $dev $term $x $net $y
    via via3 $x $y $net
}

# a capacitor with its top plate on metal6 and bottom plate on metal5
proc capacitor {key cx ybot} {
    lassign $::cap($key) w l
    set cell [generate cap_cmim w $w l $l]
    set found [shapes_of $cell]
    lassign [extent $found] x0 y0 x1 y1
    set oy [expr {$ybot - $y0}]
    place $cell $cx $oy $found
    return [list [expr {$cx + $x0}] $ybot [expr {$cx + $x1}] [expr {$oy + $y1}]]
}

# Magic writes rppd without its EXTBlock (111/0), which the kit's decks need.
# We write the generated cell to GDS, add poly grown by 0.18 um as EXTBlock,
# and read it back with gds readonly so that every GDS keeps that layer.
proc resistor {key} {
    if {[info exists ::rcell($key)]} {return $::rcell($key)}
    lassign $::res($key) w l
    set cell [generate rppd w $w l $l bar 0]
    load $cell
    gds write $cell.gds
    set name rppd_$key
    exec $::python -c {
import sys
import klayout.db as db
source, cell, name, target = sys.argv[1:]
layout = db.Layout()
layout.read(source)
top = layout.cell(cell)
poly = db.Region(top.begin_shapes_rec(layout.layer(5, 0)))
poly += db.Region(top.begin_shapes_rec(layout.layer(128, 0)))
block = poly.merged().sized(int(round(0.18 / layout.dbu))).merged()
top.shapes(layout.layer(111, 0)).insert(block)
layout.rename_cell(top.cell_index(), name)
layout.write(target)
} $cell.gds $cell $name [file normalize $name.gds]
    gds readonly true
    gds read [file normalize $name.gds]
    gds readonly false
    load $name
    save $name
    file delete $cell.mag $cell.gds
    home
    set ::rcell($key) [list $name [shapes_of $name]]
    return $::rcell($key)
}

# a resistor at cx over ybot, giving the heights of its two contacts
proc resistor_at {key cx ybot} {
    lassign [resistor $key] name found
    lassign [extent $found] x0 y0 x1 y1
    set oy [expr {$ybot - $y0}]
    place $name $cx $oy $found
    set ends {}
    foreach r [dict get $found polycont] {
        lappend ends [expr {$oy + ([lindex $r 1] + [lindex $r 3]) / 2.0}]
    }
    return [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
}

# Floorplan. The bias section sits at the left, with the replica half cell
# next to stage 0, then come stages 0 to 3. Each stage mirrors its p half
# onto its n half about the shared tail, so both halves see the same wiring.
# All nets meet in one channel of metal3 tracks between the NMOS row and the
# PMOS row, reached by metal4 lanes. PMOS and capacitor lanes sit on a 1.2 um
# grid and NMOS lanes halfway between, so lanes from above and below never
# meet. A node's capacitors stack in a column over its loads, with its load
# resistor on top, and its band switches sit in a row of their own under the
# vss rail, below the input pair, which keeps the stages and the ring tracks
# short. Every ring node gets a track over the full width of the four
# stages, between two vss shields, so the eight nodes carry the same wire and
# none couples straight to another. That costs about 64 fF a node.
set taps [dict create]
home

# rows, from the tallest devices
proc tallest {model gateside keys} {
    set h 0
    foreach key $keys {
        lassign [extent [lindex [mos_cell $key $model $gateside] 1]] x0 y0 x1 y1
        set h [expr {max($h, $y1 - $y0)}]
    }
    return $h
}
set ysw 0.0
set ytap [expr {$ysw + [tallest sg13_lv_nmos top {sw0 sw1 sw2}] + 0.6}]
set ynmos [expr {$ytap + 2.0}]
set ych [expr {$ynmos + [tallest sg13_lv_nmos top {in tail enn off ampen kn m1 m2 rin rtail}] + 1.2}]
set shields {}
set y [expr {$ych + 0.3}]
set last {}
foreach slot $slots {
    set wide [expr {$slot in {shield vbn} || [regexp {^[pn][0-3]$} $slot]}]
    if {$last ne {}} {set y [expr {$y + ($wide || $last ? $ringpitch : 0.6)}]}
    lappend slot_y $y
    if {$slot eq "shield"} {lappend shields $y}
    set last $wide
}
set ypmos [expr {$y + 0.9}]
set yvdd [expr {$ypmos + [tallest sg13_lv_pmos bottom {diode ctl enp kp bias atail a1 a2 rdiode rctl}] + 0.6}]
set ycap [expr {$yvdd + 2.4}]

# one half of a stage, with lx running outward from the stage centre
proc half {xc side out in cbnets ckplate tailnet} {
    set X [list apply {{xc side lx} {expr {$xc + $side * $lx}}} $xc $side]
    set plan $::plan

    # input device and band switches
    foreach key {in sw2 sw1 sw0} pins [list [list $tailnet $in $out] \
            [list vss band2 [lindex $cbnets 2]] [list vss band1 [lindex $cbnets 1]] \
            [list vss band0 [lindex $cbnets 0]]] y [list $::ynmos $::ysw $::ysw $::ysw] {
        lassign [dict get $plan $key] c ls lg ld
        set d [mos $key sg13_lv_nmos [{*}$X $c] $y top]
        if {[lindex $pins 0] eq "vss"} {
            railpin $d S [{*}$X $ls] vss [expr {$::ytap + 0.5}]
        } else {
            chpin $d S [{*}$X $ls] [lindex $pins 0]
        }
        chpin $d G [{*}$X $lg] [lindex $pins 1]
        chpin $d D [{*}$X $ld] [lindex $pins 2]
    }

    # symmetric load
    foreach key {ctl diode} gate [list vctrl $out] {
        lassign [dict get $plan $key] c ls lg ld
        set d [mos $key sg13_lv_pmos [{*}$X $c] $::ypmos bottom]
        railpin $d S [{*}$X $ls] vdd [expr {$::yvdd + 0.5}]
        chpin $d G [{*}$X $lg] $gate
        chpin $d D [{*}$X $ld] $out
    }

    # capacitor column
    set cx [{*}$X [dict get $plan column]]
    set y [expr {$::ycap + 1.5}]
    set top {}
    foreach key {ck cb0 cb1 cb2 cf} lx {1.2 2.4 3.6 4.8 6.0} \
            net [list $ckplate {*}$cbnets vss] {
        if {[llength $::cap($key)] == 0} continue
        lassign [capacitor $key $cx $y] x0 y0 x1 y1
        set ty [expr {($y0 + $y1) / 2.0}]
        set lx [{*}$X $lx]
        set edge [expr {$side < 0 ? $x1 : $x0}]
        rect metal5 $edge [expr {$ty - 0.3}] $lx [expr {$ty + 0.3}] $net
        rect metal5 [expr {$lx - 0.3}] [expr {$ty - 0.3}] [expr {$lx + 0.3}] [expr {$ty + 0.3}] $net
        via via4 $lx $ty $net
        tap_to $lx $ty $net
        set top $y1
        set y [expr {$y1 + 1.0}]
    }

    # top plates
    set py [expr {$::ycap + 0.5}]
    rect metal6 [expr {$cx - 1.0}] [expr {$py - 1.0}] [expr {$cx + 1.0}] [expr {$top - 1.0}] $out
    rect metal5 [expr {$cx - 0.5}] [expr {$py - 0.5}] [expr {$cx + 0.5}] [expr {$py + 0.5}] $out
    via via5 $cx $py $out
    via via4 $cx $py $out
    tap_to $cx $py $out

    # load resistor, node end down
    set lx [dict get $plan res]
    lassign [resistor_at load $cx [expr {$top + 1.0}]] rlo rhi
    set x [{*}$X $lx]
    rpin $cx $rlo $x $out [track_y $out]
    reach $x $rlo $out
    set x [{*}$X [expr {$lx + $::pitch}]]
    rpin $cx $rhi $x vdd [expr {$::yvdd + 0.5}]
    via via3 $x [expr {$::yvdd + 0.5}] vdd
}

# resistor contact to its lane
proc rpin {cx y lx net toward} {
    rect metal2 [expr {$cx - 0.25}] [expr {$y - 0.2}] [expr {$cx + 0.25}] [expr {$y + 0.2}] $net
    rect metal3 [expr {min($cx, $lx) - 0.25}] [expr {$y - 0.15}] [expr {max($cx, $lx) + 0.25}] [expr {$y + 0.15}] $net
    via via2 $cx $y $net
    via via3 $lx $y $net
    lane $lx $y $toward $net
}

# bias devices side by side, each over its source, gate and drain lanes
proc row {x model ybot gateside rail devices} {
    foreach {key pins} $devices {
        if {$key eq "link"} {
            via via3 $x $rail $pins
            tap_to $x $rail $pins
            set x [expr {$x + $::pitch}]
            continue
        }
        set lanes [lassign [lanes_for $x [span $key $model $gateside]] cx]
        set d [mos $key $model $cx $ybot $gateside]
        foreach term {S G D} net $pins lx [lrange $lanes 0 2] {
            if {$term eq "S" && ($net eq "vdd" || $net eq "vss")} {
                railpin $d S $lx $net $rail
            } else {
                chpin $d $term $lx $net
            }
        }
        set x [lindex $lanes 3]
    }
    return $x
}

# Half-stage plan from the generated cells. The NMOS lanes start clear of
# the tail and the PMOS lanes clear of the capacitor lanes (lx 1.2 to 6.0).
# The input's lanes stay at its inner end, beside static lanes, far from
# the next stage's and with its source lane between gate and drain. A gate
# lane beside the diode's lanes loaded p0 and p3 with 2 fF more, and drain
# lanes at the outer ends of two neighbouring halves coupled n0 to p1 by up
# to 1.2 fF more than p0 to n1.
set tailhalf [expr {[span tail sg13_lv_nmos top] / 2.0}]
set lx [expr {0.6 + $pitch * ceil(($tailhalf + 0.2) / $pitch)}]
set p [lanes_for $lx [span in sg13_lv_nmos top]]
set p [lreplace $p 1 3 [expr {$lx + $pitch}] $lx [expr {$lx + 2 * $pitch}]]
dict set plan in $p
set right [expr {[lindex $p 4] - 0.9}]

# band switches in their own row under the vss rail, lanes over the input
set sw [expr {$lx + 3 * $pitch}]
foreach key {sw2 sw1 sw0} {
    set q [lanes_for $sw [span $key sg13_lv_nmos top]]
    dict set plan $key $q
    set sw [lindex $q 4]
}
set right [expr {max($right, $sw - 0.9)}]

# loads, capacitor column and the load resistor over it
set p [lanes_for 7.2 [span ctl sg13_lv_pmos bottom]]
dict set plan ctl $p
set widest 0
foreach key {ck cb0 cb1 cb2 cf} {
    if {[llength $cap($key)] > 0} {set widest [expr {max($widest, [lindex $cap($key) 0] + 1.2)}]}
}
set column [expr {$pitch * ceil(max([lindex $p 4], 6.4 + $widest / 2.0) / $pitch)}]
dict set plan column $column
set p [lanes_for [expr {$column + $pitch}] [span diode sg13_lv_pmos bottom]]
dict set plan diode $p
lassign [extent [lindex [resistor load] 1]] rx0 ry0 rx1 ry1
set rout [expr {$pitch * ceil(max($column + $widest / 2.0 + 0.6, [lindex $p 4]) / $pitch)}]
dict set plan res $rout
set right [expr {max($right, $rout + $pitch + 0.4, $column + $rx1 + 0.4)}]
set stagew [expr {2 * $pitch * ceil($right / $pitch)}]

# bias NMOS row
set xb0 0.0
set zone [expr {$xb0 + 1.2}]
set xn [row [expr {$xb0 + 0.6}] sg13_lv_nmos $ynmos top [expr {$ytap + 0.5}] {
    enn {vss en enb} off {vss enb vbn} ampen {vss en amps} kn {vss kdel kick}
    m1 {amps amir amir} m2 {amps amir vbn} rin {rs vdd vrep} rtail {vss vbn rs}
}]

# amplifier pair in its own well, tied to atail
set xi0 [expr {$zone + 7.2}]
set x [expr {$xi0 + 1.2}]
rail n [expr {$xi0 - 0.2}] [expr {$x + 0.6}] $yvdd atail metal1
rect metal2 [expr {$x - 0.25}] [expr {$yvdd + 0.2}] [expr {$x + 0.25}] [expr {$yvdd + 0.8}] atail
via via1 $x [expr {$yvdd + 0.5}] atail
up24 $x [expr {$yvdd + 0.5}] atail
tap_to $x [expr {$yvdd + 0.5}] atail
set xi1 [row [expr {$x + 1.2}] sg13_lv_pmos $ypmos bottom {} {
    a1 {atail vrep amir} a2 {atail vctrl vbn}
}]
rect nwell [expr {$xi0 - 0.6}] [expr {$ypmos - 0.5}] [expr {$xi1 - 0.4}] [expr {$yvdd + 1.4}]
rect nsubdiff [expr {$xi0 - 0.2}] $yvdd [expr {$xi1 - 0.8}] [expr {$yvdd + 1.0}]
rect metal1 [expr {$xi0 - 0.2}] [expr {$yvdd + 0.1}] [expr {$xi1 - 0.8}] [expr {$yvdd + 0.9}] atail
rect nsc [expr {$xi0}] [expr {$yvdd + 0.3}] [expr {$xi1 - 1.0}] [expr {$yvdd + 0.7}]

# bias PMOS on vdd
set xv0 [expr {$xi1 + 2.4}]
set xp [row $xv0 sg13_lv_pmos $ypmos bottom [expr {$yvdd + 0.5}] {
    link vdd atail {vdd ibias atail} bias {vdd ibias ibias} rctl {vdd vctrl vrep}
    rdiode {vdd vrep vrep} kp {vdd kdel kick} enp {vdd en enb}
}]
set x0 [expr {$pitch * ceil((max($xn, $xp) + 0.6) / $pitch)}]

# bias capacitors and resistors, over their lanes at the left
lassign [resistor_at kick [expr {$zone + 0.6}] [expr {$ycap - 0.5}]] rlo rhi
rpin [expr {$zone + 0.6}] $rlo $zone en [track_y en]
via via3 $zone [track_y en] en
dict lappend taps en $zone
set x [expr {$zone + 1.2}]
rpin [expr {$zone + 0.6}] $rhi $x kdel [track_y kdel]
via via3 $x [track_y kdel] kdel
dict lappend taps kdel $x
lassign [resistor_at rep [expr {$zone + 5.4}] [expr {$ycap - 0.5}]] rlo rhi
foreach y [list $rhi $rlo] lx {6.0 7.2} net {vrep vdd} {
    set x [expr {$xb0 + $lx}]
    rpin [expr {$zone + 5.4}] $y $x $net [track_y $net]
    via via3 $x [track_y $net] $net
    dict lappend taps $net $x
}

proc bias_cap {key cx ybot top bottom xtop xbottom} {
    lassign [capacitor $key $cx $ybot] x0 y0 x1 y1
    set ty [expr {($y0 + $y1) / 2.0}]
    rect metal6 [expr {$xtop - 1.0}] [expr {$ty - 1.0}] $cx [expr {$ty + 1.0}] $top
    rect metal5 [expr {$xtop - 0.5}] [expr {$ty - 0.5}] [expr {$xtop + 0.5}] [expr {$ty + 0.5}] $top
    via via5 $xtop $ty $top
    via via4 $xtop $ty $top
    tap_to $xtop $ty $top
    set by [expr {$y0 + 1.0}]
    rect metal5 $xbottom [expr {$by - 0.3}] $x0 [expr {$by + 0.3}] $bottom
    rect metal5 [expr {$xbottom - 0.3}] [expr {$by - 0.3}] [expr {$xbottom + 0.3}] [expr {$by + 0.3}] $bottom
    via via4 $xbottom $by $bottom
    tap_to $xbottom $by $bottom
    return $y1
}
set top [bias_cap kick [expr {$xi0 + 9.0}] [expr {$ycap + 0.5}] kdel vss [expr {$zone + 1.2}] [expr {$zone + 2.4}]]
bias_cap comp [expr {$xi0 + 4.0}] [expr {$top + 2.0}] vbn vss [expr {$zone + 3.6}] [expr {$zone + 2.4}]

# stages, with stage 0 taking its inputs crossed
for {set i 0} {$i < 4} {incr i} {
    set xc [expr {$x0 + $i * $stagew + $stagew / 2.0}]
    set j [expr {($i + 3) % 4}]
    if {$i == 0} {
        set inp n3
        set inn p3
    } else {
        set inp p$j
        set inn n$j
    }
    set ck [expr {$i == 0 ? "kick" : "vss"}]
    half $xc -1 p$i $inn [list cb${i}p0 cb${i}p1 cb${i}p2] $ck s$i
    half $xc 1 n$i $inp [list cb${i}n0 cb${i}n1 cb${i}n2] vss s$i

    set d [mos tail sg13_lv_nmos $xc $ynmos top]
    chpin $d G [expr {$xc + 0.6}] vbn
    chpin $d D [expr {$xc - 0.6}] s$i
    foreach x [list [expr {$xc - 3.0}] [expr {$xc + 3.0}]] {
        railpin $d S $x vss [expr {$ytap + 0.5}]
        tap_to $x [expr {$ytap + 0.5}] vss
        lane $x [track_y vss] [lindex $shields end] vss
        foreach y $shields {via via3 $x $y vss}
    }
}
set x1 [expr {$x0 + 4 * $stagew}]

# rails and wells
rail p $xb0 $x1 $ytap vss
rail n [expr {$xv0 - 0.6}] [expr {$x1 - 0.6}] $yvdd vdd
rect nwell [expr {$xv0 - 1.0}] [expr {$ypmos - 0.5}] [expr {$x1 - 0.2}] [expr {$yvdd + 1.4}]

# tracks
foreach {net xs} $taps {
    set lo [tcl::mathfunc::min {*}$xs]
    set hi [tcl::mathfunc::max {*}$xs]
    if {[regexp {^[pn][0-3]$} $net]} {
        set lo [expr {min($lo, $x0 + 0.4)}]
        set hi [expr {max($hi, $x1 - 0.4)}]
    }
    set y [track_y $net]
    set h [expr {[regexp {^([pn][0-3]|vbn)$} $net] ? 0.1 : 0.15}]
    rect metal3 [expr {$lo - 0.15}] [expr {$y - $h}] [expr {$hi + 0.15}] [expr {$y + $h}] $net
}

foreach y $shields {
    rect metal3 [expr {$x0 + 0.25}] [expr {$y - 0.1}] [expr {$x1 - 0.25}] [expr {$y + 0.1}] vss
}

# ports, and vbn for the benches' probes, on metal3 beside the first via
set k 1
foreach net [concat $ports vbn] {
    if {![dict exists $taps $net]} {error "port $net has no track"}
    set x [expr {[tcl::mathfunc::min {*}[dict get $taps $net]] - 0.12}]
    if {[regexp {^[pn][0-3]$} $net]} {set x [expr {$x0 + 0.3}]}
    set y [track_y $net]
    box values $x $y $x $y
    label $net c metal3
    if {$net ne "vbn"} {port make $k}
    incr k
}

save ring
puts [format "ring: %.1f um wide, stages at a %.1f um pitch" [expr {$x1 - $xb0}] $stagew]
