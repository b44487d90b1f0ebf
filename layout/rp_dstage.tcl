# rp_dstage drawn on the kit's device generators, sizes as in its schematic.
# A p row (tops on the vdd rail) over a routing channel over an n row (bottoms on the vss rail).
# Inside a device: m1 stripes and gate pads (the generator's), m2 straps over the stripes;
# every terminal rises on m3 to its own m2 track in the channel. Units: um, on the 5 nm grid.

# every coordinate on the 5 nm grid (a finer one would make Magic rescale its own)
proc rp_um {v} {
    return [format %.3fum [expr {round($v / 0.005) * 0.005}]]
}

proc rp_r {layer x1 y1 x2 y2} {
    box [rp_um $x1] [rp_um $y1] [rp_um $x2] [rp_um $y2]
    paint $layer
}

# vias centred on (x, y), each with its metals' enclosures: via1 m1-m2 (m1 long in d1, m2 in
# d2: h or v), via2 m2-m3 (m2 long in d2), via3 m3-m4
proc rp_pad {layer x y hx hy dir} {
    if {$dir eq "v"} {rp_r $layer [expr {$x - $hx}] [expr {$y - $hy}] [expr {$x + $hx}] [expr {$y + $hy}]} \
    else {rp_r $layer [expr {$x - $hy}] [expr {$y - $hx}] [expr {$x + $hy}] [expr {$y + $hx}]}
}
proc rp_via1 {x y d1 d2} {
    rp_pad metal1 $x $y 0.13 0.16 $d1
    rp_pad metal2 $x $y 0.13 0.16 $d2
    rp_pad via1 $x $y 0.13 0.13 v
}
proc rp_via2 {x y d2} {
    rp_pad metal2 $x $y 0.14 0.185 $d2
    rp_pad metal3 $x $y 0.17 0.17 v
    rp_pad via2 $x $y 0.14 0.14 v
}
proc rp_via3 {x y} {
    rp_pad metal3 $x $y 0.17 0.2 v
    rp_pad metal4 $x $y 0.2 0.2 v
    rp_pad via3 $x $y 0.16 0.16 v
}

# a port's label, on paint of its own in this cell (a label over a child's paint alone reads
# back from GDS as the substrate's)
proc rp_label {name layer x1 y1 x2 y2} {
    box [rp_um $x1] [rp_um $y1] [rp_um $x2] [rp_um $y2]
    paint $layer
    label $name c $layer
    port make
}

# Place one kit device with its FIXED_BBOX's left edge at x0; a p device's top at ytop, an n
# device's bottom at ybot (align p: top, n: bottom). Returns {xc yc halfwidth halfheight}.
proc rp_dev {name typ w l nf x0 yref align} {
    box 0 0 0 0
    if {$typ eq "p"} {
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l $l nf $nf m 1 viagt 100 viagb 0
    } else {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l $l nf $nf m 1 viagt 0 viagb 100
    }
    set bb [cellname property [instance list celldef $name] FIXED_BBOX]
    set hw [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.0025}]
    set hh [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.0025}]
    if {$align eq "top"} {set yc [expr {$yref - $hh}]} else {set yc [expr {$yref + $hh}]}
    set xc [expr {$x0 + $hw}]
    # the generator puts the FIXED_BBOX's corner at the box; move it by the offset
    select cell $name
    move e [rp_um [expr {$xc - $hw}]]
    move n [rp_um [expr {$yc - $hh}]]
    select clear
    return [list $xc $yc $hw $hh]
}

# Terminal points of a placed device: m2 straps over the stripes (source: even stripes, drain:
# odd ones), the gate pads joined on m1, and a landing for each riser at xc-0.7 (s), xc (g),
# xc+0.7 (d), or at xc -+ off; with gm3 0 the gate stays on m2 (no via2 to a riser). Returns
# {sx sy gx gy dx dy}.
proc rp_wire_dev {geo w l nf {gm3 1} {off 0.7}} {
    lassign $geo xc yc hw hh
    if {$l < 0.26} {set p [expr {$nf == 1 ? 0.44 : 0.48}]} elseif {$l < 0.4} {set p 0.59} else {set p 0.79}
    set xs [expr {$xc - $off}]
    set xd [expr {$xc + $off}]
    set ht [expr {$w / 2.0}]
    # gate: m1 strap over the top pads, from x = xc to the outer fingers
    set gy [expr {$yc + $ht + 0.335}]
    set xf0 [expr {$xc - ($nf - 1) * $p / 2.0 - 0.145}]
    set xf1 [expr {$xc + ($nf - 1) * $p / 2.0 + 0.145}]
    rp_r metal1 [expr {min($xf0, $xc - 0.17)}] [expr {$yc + $ht + 0.205}] [expr {max($xf1, $xc + 0.17)}] [expr {$yc + $ht + 0.465}]
    # the bottom pads joined too (an open pad is under m1's least area)
    rp_r metal1 [expr {min($xf0, $xc - 0.17)}] [expr {$yc - $ht - 0.465}] [expr {max($xf1, $xc + 0.17)}] [expr {$yc - $ht - 0.205}]
    if {$nf > 1 && $l < 0.26} {
        # interleaved pads: an m1 link beside the outer stripe joins the two straps
        set xo [expr {$xc - $nf * $p / 2.0 - 0.115 - 0.17}]
        rp_r metal1 [expr {$xo - 0.2}] [expr {$yc - $ht - 0.465}] $xf1 [expr {$yc - $ht - 0.205}]
        rp_r metal1 [expr {$xo - 0.2}] [expr {$yc - $ht - 0.465}] $xo [expr {$yc + $ht + 0.465}]
        rp_r metal1 [expr {$xo - 0.2}] [expr {$yc + $ht + 0.205}] $xf0 [expr {$yc + $ht + 0.465}]
    }
    rp_via1 $xc [expr {$yc + $ht + 0.335}] h v
    if {$gm3} {rp_via2 $xc [expr {$yc + $ht + 0.335}] v}
    if {$nf == 1} {
        # one source stripe left, one drain stripe right: short m2 jogs out to the risers
        set sy $yc
        set dy $yc
        foreach xv [list [expr {$xc - $p / 2.0}] [expr {$xc + $p / 2.0}]] {
            rp_via1 $xv $yc v v
        }
        rp_r metal2 [expr {$xs - 0.2}] [expr {$yc - 0.13}] [expr {$xc - $p / 2.0 + 0.13}] [expr {$yc + 0.13}]
        rp_r metal2 [expr {$xc + $p / 2.0 - 0.13}] [expr {$yc - 0.13}] [expr {$xd + 0.2}] [expr {$yc + 0.13}]
    } else {
        set a [expr {min($ht - 0.3, 1.0)}]
        set sy [expr {$yc + $a}]
        set dy [expr {$yc - $a}]
        set x0 [expr {$xc - $nf * $p / 2.0}]
        for {set j 0} {$j <= $nf} {incr j} {
            set x [expr {$x0 + $j * $p}]
            if {$j % 2 == 0} {rp_via1 $x $sy v h} else {rp_via1 $x $dy v h}
        }
        set xl [expr {min($x0, $xs) - 0.2}]
        set xr [expr {max($x0 + $nf * $p, $xd) + 0.2}]
        rp_r metal2 $xl [expr {$sy - 0.13}] [expr {$x0 + $nf * $p + 0.2}] [expr {$sy + 0.13}]
        rp_r metal2 [expr {min($x0 + $p, $xd) - 0.2}] [expr {$dy - 0.13}] $xr [expr {$dy + 0.13}]
    }
    rp_via2 $xs $sy h
    rp_via2 $xd $dy h
    return [list $xs $sy $xc $gy $xd $dy]
}

# a riser on m3 from (x, y0) to (x, y1) with a via2 at y1 onto an m2 track or pad
proc rp_riser {x y0 y1 {net ""}} {
    global rp_risers
    foreach r $rp_risers {
        lassign $r x2 a2 b2 n2
        if {$net ne "" && $net eq $n2} continue
        if {abs($x - $x2) < 0.65 && min($y0, $y1) < $b2 + 0.45 && max($y0, $y1) > $a2 - 0.45} {
            error "riser at $x ($y0 .. $y1) meets the riser at $x2 ($a2 .. $b2)"
        }
    }
    lappend rp_risers [list $x [expr {min($y0, $y1)}] [expr {max($y0, $y1)}] $net]
    rp_r metal3 [expr {$x - 0.17}] [expr {min($y0, $y1) - 0.17}] [expr {$x + 0.17}] [expr {max($y0, $y1) + 0.17}]
    rp_via2 $x $y1 h
}

proc rp_dstage_draw {} {
    global rp_risers
    set rp_risers {}
    # p row, left to right: the injection pass gates and holds, half a, the starves and the
    # cross-coupled pair in the middle, half b mirrored; the n row below in columns under it,
    # ordered so that a column's two devices share what nets they can (an n device's gate or
    # drain on its p partner's net rises straight through the channel to it).
    # name type w(finger) l nf gate source drain
    set prow {
        MHPa  p 1     0.15 1 sel    vdd  gpa
        MTPpa p 8     0.15 1 seln   injp gpa
        MTNpa p 4     0.15 1 seln   injp gna
        MHPb  p 1     0.15 1 sel    vdd  gpb
        MTPpb p 8     0.15 1 seln   injn gpb
        MTNpb p 4     0.15 1 seln   injn gnb
        MP3a  p 5     0.15 2 gpa    x2a  outp
        MP4a  p 20    0.15 4 seln   vp   x2a
        MP1a  p 5     0.15 2 inp    x1a  outp
        MP2a  p 20    0.15 4 sel    vp   x1a
        MPS   p 15.75 0.3  4 pbias  vdd  vp
        MPXa  p 5     0.15 1 outn   vpx  outp
        MPSX  p 15.75 0.3  2 pbiasx vdd  vpx
        MPXb  p 5     0.15 1 outp   vpx  outn
        MP2b  p 20    0.15 4 sel    vp   x1b
        MP1b  p 5     0.15 2 inn    x1b  outn
        MP4b  p 20    0.15 4 seln   vp   x2b
        MP3b  p 5     0.15 2 gpb    x2b  outn
    }
    set nrow {
        MTPna n 4     0.15 1 sel    injp gpa
        MTNna n 2     0.15 1 sel    injp gna
        MHNa  n 0.5   0.15 1 seln   vss  gna
        MTPnb n 4     0.15 1 sel    injn gpb
        MTNnb n 2     0.15 1 sel    injn gnb
        MHNb  n 0.5   0.15 1 seln   vss  gnb
        MN3a  n 2.5   0.15 2 gna    y2a  outp
        MN2a  n 10    0.15 4 seln   vn   y1a
        MN1a  n 2.5   0.15 2 inp    y1a  outp
        MN4a  n 10    0.15 4 sel    vn   y2a
        MNS   n 10.5  0.3  2 nbias  vss  vn
        MNXa  n 2.5   0.15 1 outn   vnx  outp
        MNSX  n 5.25  0.3  2 nbiasx vss  vnx
        MNXb  n 2.5   0.15 1 outp   vnx  outn
        MN4b  n 10    0.15 4 sel    vn   y2b
        MN1b  n 2.5   0.15 2 inn    y1b  outn
        MN2b  n 10    0.15 4 seln   vn   y1b
        MN3b  n 2.5   0.15 2 gnb    y2b  outn
    }
    # channel tracks, top (p side) to bottom (n side), 0.6 um pitch: the p row's own nets, the
    # nets both rows reach, the n row's own. A p riser stops at its track and an n riser at its,
    # so in a column the shared tracks are ordered with the p device's net above the n
    # device's (seln over sel, gpa over gna, gpb over gnb). The held nets (sel, seln and the
    # injection gates, held in stages 2..4) at the group's ends; every ring net's track has an
    # empty track each side; two ring nets that never overlap in x share one (inp left, outn
    # right; injn left, outp right).
    set shared {seln gpb gpa - inn - inp/outn - injn/outp - injp - gna gnb sel}
    set ptracks {pbias pbiasx vp vpx x1a x2a x1b x2b}
    set ntracks {y1a y2a y1b y2b vnx vn nbiasx nbias}
    set tracks [concat $ptracks $shared $ntracks]
    set ytop 0.0
    set ygap 0.5
    # columns whose gate and drain are both ring nodes (the ring inputs, the cross-coupled
    # pair): source and drain risers 1.2 from the gate's, not 0.7, and 0.5 more room each side,
    # so that a node's riser runs far from the next node's (and from its complement's)
    set spread {MP1a MPXa MPXb MP1b}
    # the injection columns 0.6 further apart: a column's source riser (a ring node in stages
    # 2..4) ran 0.34 from the next column's drain riser (gpa, gpb, gna, gnb) through the channel
    set apart {MTPpa MTNpa MHPb MTPpb MTNpb}
    set pbot 1e9
    set x 0.0
    set pts {}
    set pdevs {}
    foreach {nm t w l nf g s d} $prow {
        set sp [expr {$nm in $spread}]
        set x [expr {$x + 0.5 * $sp + 0.6 * ($nm in $apart)}]
        set geo [rp_dev $nm $t $w $l $nf $x 0.0 top]
        set pbot [expr {min($pbot, [lindex $geo 1] - [lindex $geo 3])}]
        set x [expr {[lindex $geo 0] + [lindex $geo 2] + $ygap + 0.5 * $sp}]
        lappend pdevs $nm $geo $w $l $nf $g $s $d
        lappend pxc [lindex $geo 0]
        lappend poff [expr {$sp ? 1.2 : 0.7}]
    }
    # every p device down onto the channel's edge (short risers); its guard ring's top side
    # goes up to the vdd rail on an m1 strap (under 3 um wide: the wide-metal spacing)
    foreach {nm geo w l nf g s d} $pdevs {
        lassign $geo xc yc hw hh
        set dy [expr {$yc - $hh - $pbot}]
        if {$dy > 0.001} {
            select cell $nm
            move s [rp_um $dy]
            select clear
            set yc [expr {$yc - $dy}]
            set hp [expr {min($hw - 0.03, 1.0)}]
            rp_r metal1 [expr {$xc - $hp}] [expr {$yc + $hh - 0.115}] [expr {$xc + $hp}] [expr {$ytop + 0.115}]
        }
        lappend pts [list [rp_wire_dev [list $xc $yc $hw $hh] $w $l $nf 1 [expr {$nm in $spread ? 1.2 : 0.7}]] $g $s $d]
    }
    set right [expr {$x - $ygap}]
    # one n-well over the p row (all bodies on vdd): the spread columns' gaps are under the
    # wells' least spacing
    rp_r nwell 0.0 [expr {$pbot - 0.265}] $right 0.0
    # channel below the lowest p device, with 1.0 um clear on either side
    set ch_top [expr {$pbot - 1.0}]
    set i 0
    set nets {}
    foreach slot $tracks {
        foreach net [split $slot /] {
            if {$net eq "-"} continue
            set ty($net) [expr {$ch_top - 0.15 - 0.6 * $i}]
            set trk($net) $i
            lappend nets $net
        }
        incr i
    }
    set ch_bot [expr {$ch_top - 0.6 * [llength $tracks]}]
    set nbot [expr {$ch_bot - 1.0 - 2 * 6.035}]
    set i 0
    foreach {nm t w l nf g s d} $nrow {
        # centred under its p partner
        set xc0 [lindex $pxc $i]
        set off [lindex $poff $i]
        incr i
        box 0 0 0 0
        set geo [rp_dev $nm $t $w $l $nf 0.0 $nbot bottom]
        lassign $geo xc yc hw hh
        select cell $nm
        move e [rp_um [expr {$xc0 - $xc}]]
        select clear
        set xc $xc0
        # every n device up onto the channel's edge; its guard ring's bottom side down to the
        # vss rail on an m1 strap
        set dy [expr {$ch_bot - 1.0 - $yc - $hh}]
        if {$dy > 0.001} {
            select cell $nm
            move n [rp_um $dy]
            select clear
            set yc [expr {$yc + $dy}]
            set hp [expr {min($hw - 0.03, 1.0)}]
            rp_r metal1 [expr {$xc - $hp}] [expr {$nbot - 0.115}] [expr {$xc + $hp}] [expr {$yc - $hh + 0.115}]
        }
        lappend nts [list [rp_wire_dev [list $xc $yc $hw $hh] $w $l $nf 1 $off] $g $s $d]
    }
    # risers, column by column: a terminal on its partner's net rises straight through the
    # channel to it; others go to the rail (a device's own supply) or to their net's track
    foreach pc $pts nc $nts {
        lassign $pc ptp pg ps pd
        lassign $nc ntp ng ns nd
        lassign $ptp psx psy pgx pgy pdx pdy
        lassign $ntp nsx nsy ngx ngy ndx ndy
        foreach {xx py pn ny nn} [list $psx $psy $ps $nsy $ns $pgx $pgy $pg $ngy $ng $pdx $pdy $pd $ndy $nd] {
            if {$pn eq $nn && $pn ni {vdd vss}} {
                rp_riser $xx $py $ny $pn
                rp_via2 $xx $ty($pn) h
                lappend span($pn) $xx
                continue
            }
            foreach {yy net rail} [list $py $pn $ytop $ny $nn $nbot] {
                if {$net in {vdd vss}} {
                    rp_riser $xx $yy $rail $net
                    rp_via1 $xx $rail h h
                } else {
                    rp_riser $xx $yy $ty($net) $net
                    lappend span($net) $xx
                }
            }
        }
    }
    # ports: each input's track runs on to an m3 bar beyond the left edge, each output's
    # beyond the right; a bar spans all the shared tracks (the level above lands anywhere on
    # it) and carries the port's label
    # (the inputs' bars left to right: a node's two bars side by side, seln between the two
    # nodes)
    set ports {injp injn inp inn sel seln outp outn}
    set k 0
    set b0 $trk([lindex $shared 0])
    set b1 $trk([lindex $shared end])
    foreach net {injp inp seln inn injn sel outp outn} {
        if {$net in {outp outn}} {
            set xj [expr {$right + 0.8 + 1.4 * [lsearch {outp outn} $net]}]
        } else {
            set xj [expr {-0.8 - 0.7 * $k}]
            incr k
        }
        lappend span($net) $xj
        rp_r metal3 [expr {$xj - 0.17}] [expr {$ty([lindex $shared end]) - 0.17}] [expr {$xj + 0.17}] [expr {$ty([lindex $shared 0]) + 0.17}]
        rp_via2 $xj $ty($net) h
        set jx($net) $xj
        set y [expr {($ty([lindex $shared 0]) + $ty([lindex $shared end])) / 2.0}]
        rp_label $net metal3 [expr {$xj - 0.15}] [expr {$y - 0.15}] [expr {$xj + 0.15}] [expr {$y + 0.15}]
    }
    # the bias tracks reach past the bars for the level above's vias: pbias and nbias 0.7
    # beyond the last bar, pbiasx and nbiasx 1.4 (clear of each other's vias, and of the ties
    # that the level above runs from the bars to the rails)
    set xb1 [expr {-0.8 - 0.7 * $k}]
    set xb2 [expr {$xb1 - 0.7}]
    foreach {net xb} [list pbias $xb1 nbias $xb1 pbiasx $xb2 nbiasx $xb2] {lappend span($net) $xb; set bx($net) $xb}
    foreach net $nets {
        set xl [expr {[tcl::mathfunc::min {*}$span($net)] - 0.2}]
        set xr [expr {[tcl::mathfunc::max {*}$span($net)] + 0.2}]
        # at m2's least width: more room to the neighbours, less area
        rp_r metal2 $xl [expr {$ty($net) - 0.07}] $xr [expr {$ty($net) + 0.07}]
    }
    foreach net {pbias pbiasx nbias nbiasx} {
        rp_label $net metal2 [expr {$bx($net) - 0.15}] [expr {$ty($net) - 0.15}] [expr {$bx($net) + 0.15}] [expr {$ty($net) + 0.15}]
    }
    set left [expr {$xb2 - 0.3}]
    # supply rails on m1 over the guard rings' m1 sides
    rp_r metal1 $left [expr {$ytop - 0.115}] [expr {$right + 2.7}] [expr {$ytop + 0.115}]
    rp_r metal1 $left [expr {$nbot - 0.115}] [expr {$right + 2.7}] [expr {$nbot + 0.115}]
    rp_label vdd metal1 $left [expr {$ytop - 0.115}] [expr {$left + 0.5}] [expr {$ytop + 0.115}]
    rp_label vss metal1 $left [expr {$nbot - 0.115}] [expr {$left + 0.5}] [expr {$nbot + 0.115}]
    puts "rp_dstage: [format %.2f [expr {$right + 2.7 - $left}]] x [format %.2f [expr {$ytop - $nbot}]] um, channel $ch_bot .. $ch_top"
    # what the level above needs: edges, the channel's first track, the ports' bars (their
    # places and their span in tracks), the bias tracks
    global rp_st
    set rp_st(left) $left
    set rp_st(rightb) [expr {$right + 2.7}]
    set rp_st(nbot) $nbot
    set rp_st(ch_top) $ch_top
    foreach net $ports {set rp_st(jx,$net) $jx($net)}
    set rp_st(ports) $ports
    set rp_st(bar) [list $b0 $b1]
    foreach net {pbias pbiasx nbiasx nbias} {set rp_st(trk,$net) $trk($net); set rp_st(bx,$net) $bx($net)}
}

proc rp_dstage {} {
    load rp_dstage -silent
    snap internal
    rp_dstage_draw
}
