units microns
snap internal

proc ongrid {v} {expr {round($v * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
    box values [ongrid $x1]um [ongrid $y1]um [ongrid $x2]um [ongrid $y2]um
    paint $layer
}

proc pad {layer x y hw {hh {}}} {
    if {$hh eq {}} {set hh $hw}
    rect $layer [expr {$x - $hw}] [expr {$y - $hh}] [expr {$x + $hw}] [expr {$y + $hh}]
}

# vias with their landing pads
proc via1 {x y} {
    pad m1 $x $y 0.16
    pad m2 $x $y 0.16
    pad via1 $x $y 0.13
}

proc via2 {x y} {
    pad m2 $x $y 0.185
    pad m3 $x $y 0.165
    pad via2 $x $y 0.14
}

proc via3 {x y} {
    pad m3 $x $y 0.25
    pad m4 $x $y 0.165
    pad via3 $x $y 0.16
}

proc hwire {layer y x1 x2 {hw 0.15}} {
    rect $layer [expr {min($x1, $x2) - $hw}] [expr {$y - $hw}] [expr {max($x1, $x2) + $hw}] [expr {$y + $hw}]
}

proc vwire {layer x y1 y2 {hw 0.15}} {
    rect $layer [expr {$x - $hw}] [expr {min($y1, $y2) - $hw}] [expr {$x + $hw}] [expr {max($y1, $y2) + $hw}]
}

# substrate (p) or well (n) tie strip under an m1 rail at y
proc tap {kind x1 x2 y} {
    rect ${kind}sd $x1 [expr {$y - 0.21}] $x2 [expr {$y + 0.21}]
    rect ${kind}sc [expr {$x1 + 0.13}] [expr {$y - 0.085}] [expr {$x2 - 0.13}] [expr {$y + 0.085}]
    rect li [expr {$x1 + 0.05}] [expr {$y - 0.085}] [expr {$x2 - 0.05}] [expr {$y + 0.085}]
    rect mcon [expr {$x1 + 0.13}] [expr {$y - 0.085}] [expr {$x2 - 0.13}] [expr {$y + 0.085}]
    hwire m1 $y $x1 $x2 0.2
}

# m3 riser between two m2 points
proc riser {x y1 y2} {
    via2 $x $y1
    via2 $x $y2
    vwire m3 $x $y1 $y2
}

# kit device generated once for each size in a scratch cell, then placed by its origin
proc generate {type args} {
    set key [list $type {*}$args]
    if {[info exists ::generated($key)]} {return $::generated($key)}
    load scratch
    set before [cellname list children scratch]
    box values 0 0 0 0
    # a fresh instance name each time, because gencell rebuilds an existing instance of the same name
    magic::gencell sky130::$type dev[array size ::generated] {*}$args
    foreach child [cellname list children scratch] {
        if {[lsearch $before $child] < 0} {set cell $child}
    }
    load $::top
    set ::generated($key) $cell
    return $cell
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [ongrid $x]um [ongrid $y]um
}

proc extent {cell types} {
    load $cell
    box values -100um -100um 100um 100um
    select clear
    select area $types
    set b [select bbox]
    select clear
    load $::top
    return $b
}

# transistor with its gate contacts on one side (top or bottom), aligned by the other edge of its diffusion
# contacts, and described by its column positions, contact span and gate bar
proc mos {type x yedge w l nf side} {
    set topc [expr {$side eq "top"}]
    set cell [generate $type w $w l $l nf $nf guard 0 topc $topc botc [expr {!$topc}] min_allc 0]
    set diffc [expr {[string match *pfet* $type] ? "pdiffc" : "ndiffc"}]
    lassign [extent $cell $diffc] cx1 cy1 cx2 cy2
    lassign [extent $cell polycont] px1 py1 px2 py2
    set y [expr {$topc ? $yedge - $cy1 : $yedge - $cy2}]
    place $cell $x $y
    set pitch [expr {($cx2 - $cx1 - 0.17) / $nf}]
    set columns {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend columns [ongrid [expr {$x + $cx1 + 0.085 + $k * $pitch}]]
    }
    set gy1 [expr {$y + $py1}]
    set gy2 [expr {$y + $py2}]
    # min_allc 0 keeps short gates' contacts on one side instead of alternating, and one bar over them joins
    # their pads, so every finger shares it
    rect poly [expr {$x + $px1 - 0.08}] [expr {$gy1 - 0.08}] [expr {$x + $px2 + 0.08}] [expr {$gy2 + 0.08}]
    rect li [expr {$x + $px1 - 0.08}] $gy1 [expr {$x + $px2 + 0.08}] $gy2
    rect m1 [expr {$x + $px1 - 0.06}] [expr {$gy1 - 0.03}] [expr {$x + $px2 + 0.06}] [expr {$gy2 + 0.03}]
    set gate [expr {$topc ? $gy1 + 0.13 : $gy2 - 0.13}]
    return [dict create columns $columns y1 [expr {$y + $cy1}] y2 [expr {$y + $cy2}] gate $gate \
        gx1 [expr {$x + $px1 - 0.06}] gx2 [expr {$x + $px2 + 0.06}] by1 [expr {$gy1 - 0.03}] by2 [expr {$gy2 + 0.03}]]
}

# the columns picked by parity (0 or 1) joined by an m2 strap at y
proc strap {device parity y} {
    set xs {}
    set k 0
    foreach x [dict get $device columns] {
        if {$k % 2 == $parity} {
            via1 $x $y
            lappend xs $x
        }
        incr k
    }
    hwire m2 $y [lindex $xs 0] [lindex $xs end] 0.16
}

# the columns picked by parity run in m1 to a rail at y
proc torail {device parity y} {
    set k 0
    foreach x [dict get $device columns] {
        if {$k % 2 == $parity} {
            set edge [expr {$y < [dict get $device y1] ? [dict get $device y1] : [dict get $device y2]}]
            vwire m1 $x $edge $y 0.115
        }
        incr k
    }
}

# gate tied to the column k in m1
proc tiegate {device k} {
    set x [lindex [dict get $device columns] $k]
    set edge [expr {[dict get $device by1] > [dict get $device y2] ? [dict get $device y2] : [dict get $device y1]}]
    vwire m1 $x $edge [expr {([dict get $device by1] + [dict get $device by2]) / 2}] 0.115
    rect m1 [expr {$x - 0.115}] [dict get $device by1] [dict get $device gx2] [dict get $device by2]
    rect m1 [expr {$x - 0.115}] [dict get $device by1] [dict get $device gx1] [dict get $device by2]
}

# gate bar to m2 at x, extending the bar where x lies beyond it
proc gatevia {device x} {
    set y [dict get $device gate]
    rect m1 [expr {min($x - 0.16, [dict get $device gx1])}] [expr {$y - 0.1}] \
        [expr {max($x + 0.16, [dict get $device gx2])}] [expr {$y + 0.1}]
    via1 $x $y
}

# one differential stage in a 22 um slot, the nmos row on y 0 over vss and the pmos row under vdd
proc stage {x0 inp inn outp outn} {
    global track ytop
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8_lvt

    # nmos row
    set pairp [mos $nfet [expr {$x0 + 4}] 0 5.25 0.15 2 top]
    set tail [mos $nfet [expr {$x0 + 11}] 0 7.5 0.5 12 top]
    set pairn [mos $nfet [expr {$x0 + 18}] 0 5.25 0.15 2 top]
    strap $pairp 0 0.5
    strap $tail 1 0.5
    strap $pairn 0 0.5
    hwire m2 0.5 [expr {$x0 + 3.5}] [expr {$x0 + 18.5}] 0.16
    torail $tail 0 -0.7
    tap p [expr {$x0 + 2.5}] [expr {$x0 + 19.5}] -0.7

    foreach device [list $pairp $pairn] gx {3.3 18.7} in [list $inp $inn] out [list $outp $outn] {
        set xd [lindex [dict get $device columns] 1]
        via1 $xd 3.2
        riser $xd 3.2 $track($out)
        gatevia $device [expr {$x0 + $gx}]
        riser [expr {$x0 + $gx}] [dict get $device gate] $track($in)
    }
    gatevia $tail [expr {$x0 + 11}]
    riser [expr {$x0 + 11}] [dict get $tail gate] $track(nbias_ring)

    # pmos row
    set tunep [mos $pfet [expr {$x0 + 2.2}] $ytop 4 0.35 3 bottom]
    set crossp [mos $pfet [expr {$x0 + 5.5}] $ytop 3.7 0.35 3 bottom]
    set diodep [mos $pfet [expr {$x0 + 8.5}] $ytop 4.5 0.35 3 bottom]
    set dioden [mos $pfet [expr {$x0 + 13.5}] $ytop 4.5 0.35 3 bottom]
    set crossn [mos $pfet [expr {$x0 + 16.5}] $ytop 3.7 0.35 3 bottom]
    set tunen [mos $pfet [expr {$x0 + 19.8}] $ytop 4 0.35 3 bottom]
    rect nwell [expr {$x0 + 0.6}] [expr {$ytop - 5.7}] [expr {$x0 + 21.4}] [expr {$ytop + 1.2}]
    tap n [expr {$x0 + 1.2}] [expr {$x0 + 20.8}] [expr {$ytop + 0.7}]
    foreach device [list $crossp $diodep $dioden $crossn] {torail $device 0 [expr {$ytop + 0.7}]}
    torail $tunep 1 [expr {$ytop + 0.7}]
    torail $tunen 1 [expr {$ytop + 0.7}]
    set yd [expr {$ytop - 3.3}]
    foreach device [list $crossp $diodep $dioden $crossn] out [list $outp $outp $outn $outn] {
        set xd [lindex [dict get $device columns] 1]
        strap $device 1 $yd
        riser $xd $yd $track($out)
    }
    strap $tunep 0 $yd
    strap $tunen 0 $yd
    foreach device [list $diodep $dioden] {
        set xd [lindex [dict get $device columns] 1]
        gatevia $device $xd
        via2 $xd [dict get $device gate]
    }
    foreach device [list $crossp $crossn] gx {6.7 17.3} gate [list $outn $outp] {
        gatevia $device [expr {$x0 + $gx}]
        riser [expr {$x0 + $gx}] [dict get $device gate] $track($gate)
    }
    foreach device [list $tunep $tunen] {
        gatevia $device [expr {[lindex [dict get $device columns] 0] + 0.32}]
        riser [expr {[lindex [dict get $device columns] 0] + 0.32}] [dict get $device gate] $track(vctrl)
    }

    # degeneration resistors from the tune drains to the outputs
    set resistor [generate sky130_fd_pr__res_high_po_0p69 w 0.69 l 1.76 guard 0]
    foreach xr {1.0 21.0} side {-1 1} out [list $outp $outn] tune [list $tunep $tunen] column {0 2} {
        set xr [expr {$x0 + $xr}]
        place $resistor $xr 2.96
        set xpass [expr {$xr + 0.35 * $side}]
        set xout [expr {$xr - 0.35 * $side}]
        via1 $xout 5.0
        riser $xout 5.0 $track($out)
        via1 $xpass 0.7
        set xt [lindex [dict get $tune columns] $column]
        hwire m2 $yd $xt $xpass 0.16
        riser $xpass 0.7 $yd
    }
}

proc pin {name layer x y} {
    box values [ongrid $x]um [ongrid $y]um [ongrid $x]um [ongrid $y]um
    label $name c $layer
    port make
}

# band bank, drawn once as its own cell. The node reaches the top plates of 63 mim units in four columns on m4,
# and each bit's m3 plate climbs a lane on the left to its switch and keeper above the array, close to the
# lanes, because the lanes make up most of a plate's load.
proc bank {} {
    global bankvss bankvdd bankband
    set unit 1.85
    set x0 8.1
    set y0 3.0
    set nfet sky130_fd_pr__nfet_01v8
    set pfet sky130_fd_pr__pfet_01v8_lvt

    # array pitches from the kit's own unit and a two by two array of it
    lassign [extent [generate sky130_fd_pr__cap_mim_m3_1 w $unit l $unit nx 1 ny 1 wmin 1.0 lmin 1.0 bconnect 0 tconnect 1] m3] ux1 uy1 ux2 uy2
    lassign [extent [generate sky130_fd_pr__cap_mim_m3_1 w $unit l $unit nx 2 ny 2 wmin 1.0 lmin 1.0 bconnect 0 tconnect 1] m3] ax1 ay1 ax2 ay2
    set pitch [expr {($ax2 - $ax1) - ($ux2 - $ux1)}]
    set row [expr {($ay2 - $ay1) - ($uy2 - $uy1)}]

    # bit, units across, rows, first row, switch finger width, fingers, switch centre
    set bits {
        5 4 8 0 2.72 4 7.0
        4 4 4 8 2.72 2 9.5
        3 4 2 12 2.72 1 11.78
        2 4 1 14 1.37 1 14.28
        1 2 1 15 1.37 1 16.78
        0 1 1 16 0.68 1 19.28
    }
    foreach {bit nx ny first w nf xs} $bits {
        set cell [generate sky130_fd_pr__cap_mim_m3_1 w $unit l $unit nx $nx ny $ny wmin 1.0 lmin 1.0 bconnect 0 tconnect 1]
        set xc [expr {$x0 + $pitch * ($nx - 1) / 2.0}]
        set yc [expr {$y0 + $row * ($first + ($ny - 1) / 2.0)}]
        place $cell $xc $yc

        # plate of narrow links along the rows and a spine on the left, out to the lane from the top row. The
        # gaps between rows stay open, because the node's m4 strips cross there.
        lassign [extent $cell m3] mx1 my1 mx2 my2
        set yfirst [expr {$y0 + $row * $first}]
        for {set r 0} {$r < $ny} {incr r} {
            set yrow [expr {$yfirst + $row * $r}]
            rect m3 [expr {$xc + $mx1}] [expr {$yrow - 0.2}] [expr {$xc + $mx2}] [expr {$yrow + 0.2}]
        }
        rect m3 [expr {$xc + $mx1}] [expr {$yfirst - 0.925}] [expr {$xc + $mx1 + 0.5}] [expr {$yrow + 0.925}]
        set lane [expr {4.9 - 0.6 * $bit}]
        rect m3 [expr {$lane - 0.15}] [expr {$yrow - 0.3}] [expr {$xc + $mx1}] [expr {$yrow + 0.3}]
        set jog [expr {$y0 + $row * 16 + 2.5 + 0.6 * $bit}]
        vwire m3 $lane $yrow $jog

        # switch over the vss rail, gate up to its band track
        set switch [mos $nfet $xs [expr {$bankvss + 0.7}] $w 0.15 $nf top]
        torail $switch 0 $bankvss
        set columns [dict get $switch columns]
        set land [lindex $columns [expr {$nf == 4 ? 2 : 1}]]
        set ymiddle [expr {$bankvss + 0.7 + ($w - 0.12) / 2}]
        strap $switch 1 $ymiddle
        hwire m3 $jog $lane $land
        set xgate [expr {[lindex $columns 0] - 0.5 - 0.5 * ($nf == 4)}]
        gatevia $switch $xgate
        riser $xgate [dict get $switch gate] [expr {$bankband + 0.6 * $bit}]

        # keeper with its drain on the plate
        set keeper [mos $pfet [expr {$land - 0.32}] [expr {$bankvdd - 1.8}] 0.42 0.35 1 top]
        torail $keeper 0 $bankvdd
        tiegate $keeper 0
        via1 $land [expr {$bankvdd - 1.65}]
        riser $land $ymiddle [expr {$bankvdd - 1.65}]
        vwire m3 $land $jog $ymiddle
    }

    # node bar under the column stubs
    set cell [generate sky130_fd_pr__cap_mim_m3_1 w $unit l $unit nx 4 ny 8 wmin 1.0 lmin 1.0 bconnect 0 tconnect 1]
    lassign [extent $cell m4] nx1 ny1 nx2 ny2
    set ybar [expr {$y0 + $row * 3.5 + $ny1 - 0.2}]
    set ::bankbar $ybar
    hwire m4 $ybar [expr {$x0 - 1}] [expr {$x0 + 3 * $pitch + 1}] 0.25
    foreach column {0 1 2 3} last {16 15 14 14} {
        set xn [expr {$x0 + $pitch * $column - 0.73}]
        rect m4 [expr {$xn - 0.26}] $ybar [expr {$xn + 0.26}] [expr {$y0 + $row * $last}]
    }

    # rails, ties and band tracks across the whole cell
    tap p 0.3 23.7 $bankvss
    rect nwell 0 [expr {$bankvdd - 2.4}] 24 [expr {$bankvdd + 0.5}]
    tap n 0.3 23.7 $bankvdd
    for {set bit 0} {$bit < 6} {incr bit} {
        hwire m2 [expr {$bankband + 0.6 * $bit}] 0 24 0.15
    }
}

# row of injector devices from x0, with the contact edge on the rail side at edge and dir pointing away from
# the rail. Each entry gives the finger width, fingers, length and the nets of the even columns, odd columns
# and gate. The far nets are strapped at reach from the edge, which keeps them under the shorter units' gate
# vias, the others near the edge, and "rail" columns run to the rail.
proc chain {x0 edge dir yrail devices far reach tracks} {
    set side [expr {$dir > 0 ? "top" : "bottom"}]
    set near [expr {$edge + 0.2 * $dir}]
    set x $x0
    set vias {}
    foreach {width nf l even odd gate} $devices {
        set cell [generate sky130_fd_pr__nfet_01v8 w $width l $l nf $nf guard 0 topc [expr {$dir > 0}] botc [expr {$dir < 0}] min_allc 0]
        lassign [extent $cell ndiff] dx1 dy1 dx2 dy2
        set xc [expr {$x - $dx1}]
        set device [mos sky130_fd_pr__nfet_01v8 $xc $edge $width $l $nf $side]
        set x [expr {$xc + $dx2 + 0.6}]
        set k 0
        foreach column [dict get $device columns] {
            set net [expr {$k % 2 ? $odd : $even}]
            if {$net eq "rail"} {
                vwire m1 $column $edge $yrail 0.115
            } else {
                set y [expr {[lsearch $far $net] >= 0 ? $edge + min($reach, $width - 0.32) * $dir : $near}]
                via1 $column $y
                dict lappend vias $net [list $column $y]
            }
            incr k
        }
        gatevia $device $xc
        riser $xc [dict get $device gate] [dict get $tracks $gate]
    }
    dict for {net points} $vias {
        set xs [lsort -real [lmap point $points {lindex $point 0}]]
        hwire m2 [lindex $points 0 1] [lindex $xs 0] [lindex $xs end] 0.16
    }
    return [list $x $vias]
}

set top ring
set bankvss 64.6
set bankvdd 71.5
set bankband 72.7
load scratch
load ring_bank
set top ring_bank
bank
load ring
set top ring

# ring channel between the nmos and pmos rows. Neighbouring node tracks are 60 degrees apart, which halves
# their coupling, and the bias and control lines keep their distance from the bundle.
set ytop 23.0
set yvdd [expr {$ytop + 0.7}]
set track(nbias_ring) 9.0
set k 0
foreach net {a_p b_n outp a_n b_p outn} {
    set track($net) [expr {10.4 + 1.0 * $k}]
    incr k
}
set track(vctrl) 16.8

# stages with the p nodes' banks above and the n nodes' banks flipped below. Every node riser starts at the
# outermost track of its side, so that all six have the same length.
set ybankp 27.8
set ybankn -2.0
foreach x0 {0 24 48} in {{outp outn} {a_p a_n} {b_p b_n}} out {{a_p a_n} {b_p b_n} {outp outn}} {
    stage $x0 {*}$in {*}$out
    box values 0 0 0 0
    getcell ring_bank child 0 0 parent ${x0}um ${ybankp}um
    getcell ring_bank v child 0 0 parent ${x0}um ${ybankn}um
    lassign $out p n
    set xp [expr {$x0 + 10.5}]
    via2 $xp $track($p)
    via3 $xp $track($p)
    vwire m4 $xp $track(a_p) [expr {$ybankp + $bankbar}] 0.2
    set xn [expr {$x0 + 11.5}]
    via2 $xn $track($n)
    via3 $xn $track($n)
    vwire m4 $xn $track(outn) [expr {$ybankn - $bankbar}] 0.2
}

# the same drain on every node at the channel's end, tied-off dummies and the two steering devices
set nfet sky130_fd_pr__nfet_01v8
foreach x {74.0 75.6 77.2 78.8 81.8} node {a_p a_n b_n outp outn} w {3 3 3 3 2} {
    set dummy [mos $nfet $x 0 $w 0.15 1 top]
    torail $dummy 0 -0.7
    tiegate $dummy 0
    set xd [lindex [dict get $dummy columns] 1]
    via1 $xd [expr {$w - 0.3}]
    riser $xd [expr {$w - 0.3}] $track($node)
}
set tracks [dict create pulse 4.4 pulse_b 5.0 inj_en 5.6 strength0 6.2 strength1 6.8 strength2 7.4 nbias_ring $track(nbias_ring)]
set minor [dict create pulse_b -4.8 inj_en -5.4 strength0 -6.0 strength1 -6.6 strength2 -7.2 nbias_ring -7.8 vdd -8.4]
foreach x {80.4 83.4} node {outn b_p} w {1 3} {
    set steer [mos $nfet $x 0 $w 0.15 1 top]
    lassign [dict get $steer columns] xs xd
    via1 $xd [expr {max(0.75, $w - 0.3)}]
    riser $xd [expr {max(0.75, $w - 0.3)}] $track($node)
    gatevia $steer [expr {$x - 0.6}]
    riser [expr {$x - 0.6}] [dict get $steer gate] [dict get $tracks pulse]
    via1 $xs 0.2
    set steers($node) $xs
}

# major injector above the vss rail, minor one (a third of it) mirrored below
lassign [chain 85.0 0 1 -0.7 {
    3 1 0.15 vdd common pulse_b
    3 8 0.15 common sum inj_en
    3 3 0.15 source0 sum strength0
    3.12 3 0.5 rail source0 nbias_ring
    3 6 0.15 source1 sum strength1
    3.12 6 0.5 rail source1 nbias_ring
    3 12 0.15 source2 sum strength2
    3.12 12 0.5 rail source2 nbias_ring
    3 9 0.15 boost_a sum strength2
    3 9 0.15 boost_a boost_b strength1
    3 9 0.15 boost_c boost_b strength0
    3.12 9 0.5 rail boost_c nbias_ring
} {vdd sum boost_b} 1.3 $tracks] xmajor vias
lassign [lindex [dict get $vias vdd] 0] xsupply ysupply
hwire m2 $ysupply $xsupply [expr {$xsupply - 0.7}] 0.16
riser [expr {$xsupply - 0.7}] $ysupply $yvdd
via1 [expr {$xsupply - 0.7}] $yvdd
hwire m2 0.2 $steers(b_p) [lindex [dict get $vias common] 0 0] 0.16
lassign [chain 85.0 -1.4 -1 -0.7 {
    1 1 0.15 vdd common pulse_b
    2 4 0.15 common sum inj_en
    1.5 2 0.15 source0 sum strength0
    1.62 2 0.5 rail source0 nbias_ring
    1.5 4 0.15 source1 sum strength1
    1.62 4 0.5 rail source1 nbias_ring
    1.5 8 0.15 source2 sum strength2
    1.62 8 0.5 rail source2 nbias_ring
    1.5 6 0.15 boost_a sum strength2
    1.5 6 0.15 boost_a boost_b strength1
    1.5 6 0.15 boost_c boost_b strength0
    1.62 6 0.5 rail boost_c nbias_ring
} {vdd sum boost_b} 0.9 $minor] xminor vias
lassign [lindex [dict get $vias vdd] 0] xsupply ysupply
# the drop starts lower so that its pad clears the common line
hwire m2 $ysupply $xsupply [expr {$xsupply - 0.7}] 0.16
vwire m2 [expr {$xsupply - 0.7}] $ysupply [expr {$ysupply - 0.25}] 0.16
riser [expr {$xsupply - 0.7}] [expr {$ysupply - 0.25}] [dict get $minor vdd]
hwire m2 [dict get $minor vdd] [expr {$xsupply - 0.7}] 85.0
set xcommon [expr {$steers(outn) - 0.5}]
hwire m2 0.2 $xcommon $steers(outn) 0.16
riser $xcommon 0.2 -1.6
hwire m2 -1.6 $xcommon [lindex [dict get $vias common] 0 0] 0.16

# each minor control track rises at the right to its major track
set xend [expr {max($xmajor, $xminor) + 0.5}]
set k 0
foreach net {pulse_b inj_en strength0 strength1 strength2 nbias_ring vdd} {
    set x [expr {$xend + 0.8 * $k}]
    set yup [expr {$net eq "vdd" ? $yvdd : [dict get $tracks $net]}]
    hwire m2 [dict get $minor $net] 85.0 $x
    riser $x [dict get $minor $net] $yup
    if {$net eq "vdd"} {via1 $x $yup}
    set xright($net) $x
    incr k
}
hwire m2 [dict get $tracks pulse] [expr {$steers(outn) - 0.6}] [expr {$xend + 0.8 * $k}]
set xright(pulse) [expr {$xend + 0.8 * $k}]
foreach net {pulse_b inj_en strength0 strength1 strength2} {
    hwire m2 [dict get $tracks $net] 85.0 $xright($net)
}

# rails and ties to the right of the stages
hwire m1 -0.7 70 [expr {$xend + 6}] 0.2
tap p 72.5 [expr {$xend + 5.5}] -0.7
hwire m1 $yvdd 70 [expr {$xend + 6}] 0.2

# ring channel tracks, every node track the same length
foreach net {outn b_n a_n a_p b_p outp} {hwire m2 $track($net) 0.3 84.0}
hwire m2 $track(vctrl) 0.3 69.7
hwire m2 $track(nbias_ring) 0.3 $xright(nbias_ring)

# supplies and bands of both bank rows meet in spines on the left
set vss [list [expr {$ybankp + $bankvss}] -0.7 [expr {$ybankn - $bankvss}]]
set vdd [list [expr {$ybankp + $bankvdd}] $yvdd [expr {$ybankn - $bankvdd}]]
foreach rails [list $vss $vdd] x {-5.8 -7.0} {
    foreach y $rails {
        hwire m1 $y $x 72.0 0.2
        via1 $x $y
        via2 $x $y
    }
    vwire m3 $x [lindex $rails 2] [lindex $rails 0] 0.3
}
for {set bit 0} {$bit < 6} {incr bit} {
    set x [expr {-1.0 - 0.7 * $bit}]
    set yhigh [expr {$ybankp + $bankband + 0.6 * $bit}]
    set ylow [expr {$ybankn - $bankband - 0.6 * $bit}]
    hwire m2 $yhigh $x 0 0.15
    hwire m2 $ylow $x 0 0.15
    riser $x $ylow $yhigh
}

# ports in the subcircuit's order, with a stub for nbias_inj, which has no load here
hwire m3 40.0 [expr {$xright(vdd) + 2}] [expr {$xright(vdd) + 2}] 0.3
pin vdd m3 -7.0 40.0
pin vss m3 -5.8 40.0
pin vctrl m2 0.5 $track(vctrl)
for {set bit 5} {$bit >= 0} {incr bit -1} {pin band$bit m3 [expr {-1.0 - 0.7 * $bit}] 40.0}
foreach net {strength2 strength1 strength0 inj_en} {pin $net m3 $xright($net) 0}
pin pulse m2 $xright(pulse) [dict get $tracks pulse]
pin pulse_b m3 $xright(pulse_b) 0
pin nbias_ring m3 $xright(nbias_ring) 0
pin nbias_inj m3 [expr {$xright(vdd) + 2}] 40.0
pin outp m2 0.5 $track(outp)
pin outn m2 0.5 $track(outn)

gds write build/layout/ring.gds
quit -noprompt
