# rp_dline: the drawn delay line (its children's drawings, then the top), folded ring.

set here [file dirname [file normalize [info script]]]
source $here/rp_dstage.tcl
source $here/rp_vararray.tcl
if {![file exists $here/rp_codedrv.tcl]} {error "rp_dline: no rp_codedrv.tcl beside this script"}

rp_dstage
rp_vararray
set layout_dir [pwd]
source $here/rp_codedrv.tcl

proc rp_m4 {x1 y1 x2 y2} {
    rp_r metal4 [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
}
proc rp_m3 {x1 y1 x2 y2} {
    rp_r metal3 [expr {min($x1, $x2) - 0.17}] [expr {min($y1, $y2) - 0.17}] [expr {max($x1, $x2) + 0.17}] [expr {max($y1, $y2) + 0.17}]
}
# place a child with its own point (0, 0) at (x, y)
proc rp_place {cell inst orient x y} {
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [rp_um $x] [rp_um $y]
    identify $inst
    select clear
}

# a via stack from m1 up to m3 at (x, y)
proc rp_via13 {x y} {
    rp_via1 $x $y v v
    rp_via2 $x $y v
}

# a U's upright on m4 (less capacitance than m3), on m3 under the lines that cross it: {pieces vias}
proc rp_upright {x ytop ybot m3s} {
    set pieces {}
    set vias {}
    set y $ytop
    foreach sp [lsort -real -decreasing -index 0 $m3s] {
        lassign $sp hi lo
        lappend pieces m4 $x $y $x $hi m3 $x $hi $x $lo
        lappend vias $x $hi $x $lo
        set y $lo
    }
    lappend pieces m4 $x $y $x $ybot
    return [list $pieces $vias]
}

# Floor plan, a folded ring: stages 1 and 2 in the top row, 4 and 3 under them turned by 180
# degrees, their n rows facing across a band. Each node is an m4 line at the level of a slot
# (top row: A = inp/outp, B = inn/outn; bottom row, turned: A' under B'). The ring crosses its
# pairs from stage 1 to 2, 2 to 3 and 3 to 4 (the schematic's ring; 4 to 1 goes straight): in the
# gaps the crossing lies over the free select half of stage 2 and 3 (one line jogs on m4, its
# complement passes under on m3), on the right the two U's cross once. Each array lands on its
# node's line; the side arrays sit outside the U's on a tail. A short stub brings every node to
# the longest node's wire length.
proc rp_dline_draw {} {
    global rp_st rp_va
    load rp_dline -silent
    snap internal
    set L $rp_st(left)
    set R $rp_st(right)
    set bot $rp_st(bot)
    set yA $rp_st(ty,yA)
    set yB $rp_st(ty,yB)
    set Wa [expr {$rp_va(right) - $rp_va(left)}]
    set gx4 [lindex $rp_va(gx) 4]
    set V 6.0
    set G [expr {2 * $Wa + 3.8}]
    set X2 [expr {$R - $L + $G}]
    set T4x [expr {$L + $R}]
    set T3x [expr {$T4x + $X2}]
    set T4y [expr {2 * $bot - $V}]
    set yA2 [expr {$T4y - $yA}]
    set yB2 [expr {$T4y - $yB}]
    rp_place rp_dstage xst1 0 0.0 0.0
    rp_place rp_dstage xst2 0 $X2 0.0
    rp_place rp_dstage xst4 180 $T4x $T4y
    rp_place rp_dstage xst3 180 $T3x $T4y
    set ia $rp_st(xin,a); set ib $rp_st(xin,b); set oa $rp_st(xout,a); set ob $rp_st(xout,b)
    # slots: stage s's inputs i<s><a|b> and outputs o<s><a|b> (x)
    foreach {s x0 sg} [list 1 0.0 1 2 $X2 1 3 $T3x -1 4 $T4x -1] {
        foreach h {a b} {
            set i$s$h [expr {$x0 + $sg * $rp_st(xin,$h)}]
            set o$s$h [expr {$x0 + $sg * $rp_st(xout,$h)}]
        }
    }
    # the crossings over the select halves of stages 2 and 3
    set xk1 [expr {$X2 - 0.37}]
    set xj [expr {$X2 + 0.53}]
    set xk2 [expr {$X2 + 1.43}]
    # U uprights: right ph1 inner, ph5 outer; left ph3 inner, ph7 outer; each pair as far apart
    # as the longest node's length allows (complements)
    set xu1 [expr {$X2 + $R + 0.6}]
    set xu5 [expr {$xu1 + 5.2}]
    set xl3 [expr {$L - 0.6}]
    set xl7 [expr {$xl3 - 7.5}]
    # in the gap's first column ph4 and ph6 run 2 um further from their complements (2 um clear of
    # the code bus on top, the same on the bottom)
    set xa [expr {$R + 0.6}]
    set xb [expr {$R + 1.25 + $Wa + 1.3 - 0.65}]
    set dy 2.0
    # (ph6, with the bottom free, dips 4.5 um: its share of the length away from its complement)
    set dy6 4.5
    # each node: {layer x1 y1 x2 y2} pieces, and its via3 points
    set w(ph0) [list m4 $o1a $yA $xj $yA m4 $xj $yA $xj $yB m4 $xj $yB $i2b $yB]
    set v(ph0) [list $o1a $yA $i2b $yB]
    set w(ph4) [list m4 $o1b $yB $xa $yB m4 $xa $yB $xa [expr {$yB - $dy}] m4 $xa [expr {$yB - $dy}] $xb [expr {$yB - $dy}] \
                     m4 $xb [expr {$yB - $dy}] $xb $yB m4 $xb $yB $xk1 $yB m3 $xk1 $yB $xk2 $yB m3 $xk2 $yB $xk2 $yA m4 $xk2 $yA $i2a $yA]
    set v(ph4) [list $o1b $yB $xk1 $yB $xk2 $yA $i2a $yA]
    # the code bus's band (its eight m4 lines from ybus down) and the crossings the uprights pass under
    set ybus -22.4
    set band [list [expr {$ybus + 0.7}] [expr {$ybus - 4.9 - 0.7}]]
    set cB [list [expr {$yB + 0.7}] [expr {$yB - 0.7}]]
    set cB2 [list [expr {$yB2 + 0.7}] [expr {$yB2 - 0.7}]]
    lassign [rp_upright $xu1 $yA $yB2 [list $cB $band]] up1 uv1
    lassign [rp_upright $xu5 $yB $yA2 [list $band]] up5 uv5
    lassign [rp_upright $xl3 $yA $yA2 [list $cB $band $cB2]] up3 uv3
    lassign [rp_upright $xl7 $yB $yB2 [list $band]] up7 uv7
    set w(ph1) [concat [list m4 $o2a $yA $xu1 $yA] $up1 [list m4 $xu1 $yB2 $i3b $yB2]]
    set v(ph1) [concat [list $o2a $yA] $uv1 [list $i3b $yB2]]
    set w(ph5) [concat [list m4 $o2b $yB $xu5 $yB] $up5 [list m4 $xu5 $yA2 $i3a $yA2]]
    set v(ph5) [concat [list $o2b $yB] $uv5 [list $i3a $yA2]]
    set w(ph2) [list m4 $o3a $yA2 $xj $yA2 m4 $xj $yA2 $xj $yB2 m4 $xj $yB2 $i4b $yB2]
    set v(ph2) [list $o3a $yA2 $i4b $yB2]
    set w(ph6) [list m4 $o3b $yB2 $xk2 $yB2 m3 $xk2 $yB2 $xk1 $yB2 m3 $xk1 $yB2 $xk1 $yA2 m4 $xk1 $yA2 $xb $yA2 \
                     m4 $xb $yA2 $xb [expr {$yA2 - $dy6}] m4 $xb [expr {$yA2 - $dy6}] $xa [expr {$yA2 - $dy6}] m4 $xa [expr {$yA2 - $dy6}] $xa $yA2 m4 $xa $yA2 $i4a $yA2]
    set v(ph6) [list $o3b $yB2 $xk2 $yB2 $xk1 $yA2 $i4a $yA2]
    set w(ph3) [concat [list m4 $o4a $yA2 $xl3 $yA2] $up3 [list m4 $xl3 $yA $i1a $yA]]
    set v(ph3) [concat [list $o4a $yA2] $uv3 [list $i1a $yA]]
    set w(ph7) [concat [list m4 $o4b $yB2 $xl7 $yB2] $up7 [list m4 $xl7 $yB $i1b $yB]]
    set v(ph7) [concat [list $o4b $yB2] $uv7 [list $i1b $yB]]
    # arrays: in the gap ph0 over its line and ph2 over its line (xs1), ph4 and ph6 under theirs
    # (xs2), so that no gap line crosses its complement's array; right of ph5's upright ph1 (up)
    # and ph5 (turned), left of ph7's ph3 and ph7; each lands at gx4 on its line, the side ones on
    # a tail along the line from the upright. The gap arrays 1.3 apart (each runs its code lines
    # to its edges, at its own height; their wells' corners), 1.25 from the stages (vr against vdd)
    set xs1 [expr {$R + 1.25 - $rp_va(left)}]
    set xs2 [expr {$xs1 + $Wa + 1.3}]
    set xsr [expr {$xu5 + 1.0 - $rp_va(left)}]
    set xsl [expr {$xl7 - 1.0 - $rp_va(right)}]
    set arr [list ph0 $xs1 $yA 0 {} ph4 $xs2 $yB 1 {} ph2 $xs1 $yB2 0 {} ph6 $xs2 $yA2 1 {} \
                  ph1 $xsr $yA 1 $xu1 ph5 $xsr $yA2 0 $xu5 ph3 $xsl $yA 1 $xl3 ph7 $xsl $yB2 0 $xl7]
    foreach {n x0 yw top xe} $arr {
        set xl [expr {$x0 + $gx4}]
        if {$xe ne ""} {lappend w($n) m4 $xe $yw $xl $yw}
        lappend v($n) $xl $yw
        set va($n) [list $x0 $yw $top $xl]
    }
    set len {}
    foreach n {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} {
        set l 0.0
        foreach {ly x1 y1 x2 y2} $w($n) {set l [expr {$l + abs($x2 - $x1) + abs($y2 - $y1)}]}
        dict set len $n $l
    }
    set lmax [tcl::mathfunc::max {*}[dict values $len]]
    # stubs to the longest node's length: the side nodes' tails run on past their landing (ph5's
    # down from it, where its array leaves the field free), ph4 and ph6 rise (fall) on m4 from
    # their crossing over their stage's select half
    foreach n {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} {
        set d [expr {$lmax - [dict get $len $n]}]
        if {$d < -0.05} {error "rp_dline: $n is longer than the longest gap node"}
        if {$d < 0.05} continue
        lassign $va($n) x0 yw top xl
        switch $n {
            ph1 {lappend w($n) m4 $xl $yw [expr {$xl + $d}] $yw}
            ph5 {lappend w($n) m4 $xl $yw $xl [expr {$yw - $d}]}
            ph3 - ph7 {lappend w($n) m4 $xl $yw [expr {$xl - $d}] $yw}
            ph4 {lappend w($n) m4 $xk2 $yA $xk2 [expr {$yA + $d}]}
            ph6 {lappend w($n) m4 $xk1 $yA2 $xk1 [expr {$yA2 - $d}]}
            default {error "rp_dline: no stub for $n ($d um)"}
        }
        dict set len $n [expr {[dict get $len $n] + $d}]
    }
    foreach n {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} {
        foreach {ly x1 y1 x2 y2} $w($n) {
            if {$ly eq "m4"} {rp_m4 $x1 $y1 $x2 $y2} else {rp_m3 $x1 $y1 $x2 $y2}
        }
        foreach {x y} $v($n) {rp_via3 $x $y}
    }
    puts "rp_dline: gap $G um; node wires (um): [dict map {k l} $len {format %.1f $l}]"
    foreach {n x0 yw top xe} $arr {
        set i [string index $n 2]
        if {$top} {
            rp_place rp_vararray xva$i 0 $x0 [expr {$yw + 0.7}]
        } else {
            rp_place rp_vararray xva$i v $x0 [expr {$yw - 0.7}]
        }
    }
    # node labels on their first m4 piece
    foreach n {ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7} {
        lassign [lrange $w($n) 1 4] x1 y1 x2 y2
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {($y1 + $y2) / 2.0}]
        rp_label $n metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }

    # code bus: eight m4 lines across the lower part of the top row's arrays (their source risers
    # carry c0..c7 down to the bottom edge), each column's two arrays joined riser to riser on m3;
    # ph0, over its line, on eight more m4 lines above the top row and ph6, under its line, on
    # eight under the bottom row (their risers then pass under no ring line), ph2 up to the bus
    # on its own; a trunk on m3 left of the arrays down to a bus on m2 over the drivers
    set yb4 {}
    for {set k 0} {$k < 8} {incr k} {lappend yb4 [expr {$ybus - 0.7 * $k}]}
    set yt4 {}
    for {set k 0} {$k < 8} {incr k} {lappend yt4 [expr {-3.8 - 0.7 * $k}]}
    set ybt4 {}
    for {set k 0} {$k < 8} {incr k} {lappend ybt4 [expr {$T4y + 3.8 + 0.7 * $k}]}
    set xT {}
    for {set k 0} {$k < 8} {incr k} {lappend xT [expr {$xsl + $rp_va(left) - 0.9 - 0.7 * $k}]}
    set xend [expr {$xsr + [lindex $rp_va(sx) 7] + 0.3}]
    set ybb {}
    for {set k 0} {$k < 8} {incr k} {lappend ybb [expr {$T4y - 0.9 - 0.45 * $k}]}
    # (a source riser runs from 2.7 um inside its array, past its units, to its far edge)
    foreach {top botm} {ph3 ph7 ph0 ph2 ph4 ph6 ph1 ph5} {
        set ys {}
        foreach n [list $top $botm] {
            lassign $va($n) x0 yw up
            if {$up} {lappend ys [expr {$yw + 0.7 - 2.7}] [expr {$yw + 0.7 - 12.36}]} else {lappend ys [expr {$yw - 0.7 + 2.7}] [expr {$yw - 0.7 + 12.36}]}
        }
        set yt [tcl::mathfunc::max {*}$ys]
        set yb [tcl::mathfunc::min {*}$ys]
        if {$top eq "ph4"} {
            lassign $va(ph4) x4 yw4
            set yb [expr {$yw4 + 0.7 - 12.36}]
            for {set k 0} {$k < 8} {incr k} {
                set xt [expr {[lindex $va(ph6) 0] + [lindex $rp_va(sx) $k]}]
                rp_via3 $xt [lindex $ybt4 $k]
            }
        }
        if {$top eq "ph0"} {
            set yt [expr {[lindex $yb4 0] + 0.25}]
            for {set k 0} {$k < 8} {incr k} {
                set xt [expr {[lindex $va(ph0) 0] + [lindex $rp_va(sx) $k]}]
                rp_via3 $xt [lindex $yt4 $k]
            }
        }
        for {set k 0} {$k < 8} {incr k} {
            set x [expr {$x0 + [lindex $rp_va(sx) $k]}]
            rp_m3 $x $yt $x $yb
            rp_via3 $x [lindex $yb4 $k]
        }
    }
    # the drivers under the ring, their code outputs up to the m2 bus
    set cdh [expr {[lindex [cellname property rp_codedrv FIXED_BBOX] 3] * 0.005}]
    set xcd [expr {[lindex $xT 7] - 2.7}]
    set ycdt [expr {[lindex $ybb 7] - 0.85}]
    set ycd [expr {$ycdt - $cdh}]
    rp_place rp_codedrv xcd 0 $xcd $ycd
    for {set k 0} {$k < 8} {incr k} {
        set y [lindex $yb4 $k]
        set x [lindex $xT $k]
        set yb [lindex $ybb $k]
        set xc [expr {$xcd + 28.85 + 23.0 * $k}]
        rp_m4 $x $y $xend $y
        rp_via3 $x $y
        set yt [lindex $yt4 $k]
        rp_m4 $x $yt [expr {[lindex $va(ph0) 0] + [lindex $rp_va(sx) 7] + 0.3}] $yt
        rp_via3 $x $yt
        set ybt [lindex $ybt4 $k]
        rp_m4 $x $ybt [expr {[lindex $va(ph6) 0] + [lindex $rp_va(sx) 7] + 0.3}] $ybt
        rp_via3 $x $ybt
        rp_m3 $x $yt $x $yb
        rp_via2 $x $yb h
        rp_r metal2 [expr {$x - 0.2}] [expr {$yb - 0.14}] [expr {$xc + 0.2}] [expr {$yb + 0.14}]
        rp_via2 $xc [expr {$ycdt - 0.2}] v
        rp_m3 $xc [expr {$ycdt - 0.2}] $xc $yb
        rp_via2 $xc $yb h
    }

    # vdd: m2 straps over the top row (above the arrays) and under the bottom row, each array's
    # rail up (down) to them on m1, a strap on m1 left of the trunk down to the drivers' rail
    set yvt -2.0
    set yvb [expr {$T4y - $yvt}]
    set xvd [expr {$xcd + 1.0}]
    set xvr [expr {$xsr + $rp_va(right) + 0.8}]
    set xmf [expr {$xvr + 1.3}]
    foreach {n x0 yw top xe} $arr {
        set row [expr {$yw > $T4y / 2.0}]
        set yr [expr {$top ? $yw + 0.7 : $yw - 0.7}]
        set ys [expr {$row ? $yvt : $yvb}]
        if {$row == $top} {
            set x [expr {$x0 + 1.0}]
        } else {
            # the rail on the far side of the array from the strap: round its end
            set xe [expr {$row ? $x0 + $rp_va(left) : $x0 + $rp_va(right)}]
            set x [expr {$row ? $xe - 0.35 : $xe + 0.35}]
            rp_r metal1 [expr {min($x, $xe) - 0.13}] [expr {$yr - 0.115}] [expr {max($x, $xe) + 0.13}] [expr {$yr + 0.115}]
        }
        rp_r metal1 [expr {$x - 0.13}] [expr {min($yr, $ys) - 0.115}] [expr {$x + 0.13}] [expr {max($yr, $ys) + 0.115}]
        rp_via1 $x $ys v h
    }
    rp_r metal2 [expr {$xvd - 0.2}] [expr {$yvt - 0.14}] [expr {$xmf + 48.8}] [expr {$yvt + 0.14}]
    rp_r metal2 [expr {$xvd - 0.2}] [expr {$yvb - 0.14}] [expr {$xsr + $rp_va(right)}] [expr {$yvb + 0.14}]
    set ycdv [expr {$ycd + 32.6}]
    rp_r metal1 [expr {$xvd - 0.2}] $ycdv [expr {$xvd + 0.2}] $yvt
    rp_via1 $xvd $yvt v h
    rp_via1 $xvd $yvb v h
    rp_label vdd metal2 [expr {$xvd + 0.5}] [expr {$yvt - 0.14}] [expr {$xvd + 1.0}] [expr {$yvt + 0.14}]

    # vr: the stages' rails joined along the top and the bottom, an m3 riser right of the arrays
    # to the feed and the decoupling
    set yrt -0.25
    set yrb [expr {$T4y + 0.25}]
    foreach y [list $yrt $yrb] {
        rp_r metal1 $L [expr {$y - 0.2}] [expr {$xvr + 0.2}] [expr {$y + 0.2}]
        rp_via13 $xvr $y
    }
    rp_m3 $xvr $yrt $xvr $yrb

    # vss: an m1 plane across the band between the rows, over every stage's and array's rail
    # there; a link on m2 to a strap left of the drivers, which meets their rail at its end
    set ysa [expr {$bot + 0.05}]
    set ysb [expr {$T4y - $bot - 0.05}]
    foreach {n x0 yw top xe} $arr {
        if {$top} {set yrl($n) [expr {$yw + 0.7 - 12.025}]} else {set yrl($n) [expr {$yw - 0.7 + 12.025}]}
    }
    set xl0 [expr {$xsl + $rp_va(left)}]
    set xl1 [expr {$xsl + $rp_va(right)}]
    set xg0 [expr {$xs1 + $rp_va(left)}]
    set xg1 [expr {$xs2 + $rp_va(left)}]
    set xg0r [expr {$xs1 + $rp_va(right)}]
    set xg2 [expr {$xs2 + $rp_va(right)}]
    set xr0 [expr {$xsr + $rp_va(left)}]
    set xr1 [expr {$xsr + $rp_va(right)}]
    rp_r metal1 $xl0 [expr {$yrl(ph7) - 0.23}] $xl1 [expr {$yrl(ph3) + 0.23}]
    rp_r metal1 $L [expr {$ysb - 0.45}] $R [expr {$ysa + 0.45}]
    rp_r metal1 $xg0 [expr {$yrl(ph2) - 0.23}] $xg0r [expr {$ysa + 0.45}]
    rp_r metal1 $xg1 [expr {$ysb - 0.45}] $xg2 [expr {$yrl(ph4) + 0.23}]
    rp_r metal1 $xg0r [expr {$yrl(ph2) - 0.23}] $xg1 [expr {$yrl(ph4) + 0.23}]
    rp_r metal1 [expr {$X2 + $L}] [expr {$ysb - 0.45}] [expr {$X2 + $R}] [expr {$ysa + 0.45}]
    rp_r metal1 $xr0 [expr {$yrl(ph5) - 0.23}] $xr1 [expr {$yrl(ph1) + 0.23}]
    set ym [expr {($ysa + $ysb) / 2.0}]
    # (the bridges under the U uprights 1 um high)
    rp_r metal1 $xl1 [expr {$ym - 0.5}] $L [expr {$ym + 0.5}]
    rp_r metal1 $R [expr {$yrl(ph2) - 0.23}] $xg0 [expr {$ysa + 0.45}]
    rp_r metal1 $xg2 [expr {$ysb - 0.45}] [expr {$X2 + $L}] [expr {$yrl(ph4) + 0.23}]
    rp_r metal1 [expr {$X2 + $R}] [expr {$ym - 0.5}] $xr0 [expr {$ym + 0.5}]
    set xsv [expr {$xcd - 0.5}]
    set ycds [expr {$ycd + 22.9}]
    rp_r metal1 [expr {$xsv - 0.2}] [expr {$ycds - 0.4}] [expr {$xcd + 0.3}] [expr {$ycds + 0.4}]
    rp_r metal1 [expr {$xsv - 0.2}] [expr {$ycds - 0.4}] [expr {$xsv + 0.2}] [expr {$yvt - 1.0}]
    # ph0's and ph6's rails face away from the band: m2 straps inside the vdd straps
    foreach n {ph0 ph6} y [list [expr {$yvt - 1.0}] [expr {$yvb + 1.0}]] {
        lassign $va($n) x0
        set x [expr {$x0 + 1.0}]
        rp_r metal1 [expr {$x - 0.13}] [expr {min($y, $yrl($n)) - 0.115}] [expr {$x + 0.13}] [expr {max($y, $yrl($n)) + 0.115}]
        rp_via1 $x $y v h
        rp_via1 $xsv $y v h
        rp_r metal2 [expr {$xsv - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
    }
    rp_via1 $xsv $ym v h
    rp_via1 [expr {$xl0 + 0.3}] $ym v h
    rp_r metal2 [expr {$xsv - 0.2}] [expr {$ym - 0.14}] [expr {$xl0 + 0.5}] [expr {$ym + 0.14}]

    # held inputs of stages 2..4 at their outer margin: injap, injbp to vr, injan, injbn, sel
    # to vss on m1; seln to vdd; stage 1's injection pairs joined (injp, injn)
    foreach {x0 sg} [list $X2 1 $T3x -1 $T4x -1] {
        set xt [expr {$x0 + $sg * ($L + 0.3)}]
        set xs [expr {$x0 + $sg * ($L - 0.37)}]
        set yy {}
        foreach tr {t0a t0b t1 t4 t5a t5b} {set ty($tr) [expr {$sg > 0 ? $rp_st(ty,$tr) : $T4y - $rp_st(ty,$tr)}]}
        set yrail [expr {$sg > 0 ? -0.25 : $T4y + 0.25}]
        set yvs [expr {$sg > 0 ? $rp_st(yvss) : $T4y - $rp_st(yvss)}]
        set yvdd [expr {$sg > 0 ? $yvt : $yvb}]
        rp_r metal1 [expr {$xt - 0.115}] [expr {min($yrail, $ty(t0b))}] [expr {$xt + 0.115}] [expr {max($yrail, $ty(t0b))}]
        rp_r metal1 [expr {$xt - 0.115}] [expr {min($yvs, $ty(t4))}] [expr {$xt + 0.115}] [expr {max($yvs, $ty(t4))}]
        foreach tr {t0a t0b t4 t5a t5b} {rp_via1 $xt $ty($tr) v h}
        rp_r metal2 [expr {min($xs, $x0 + $sg * $L) - 0.16}] [expr {$ty(t1) - 0.1}] [expr {max($xs, $x0 + $sg * $L) + 0.16}] [expr {$ty(t1) + 0.1}]
        rp_via1 $xs $ty(t1) v h
        rp_r metal1 [expr {$xs - 0.13}] [expr {min($ty(t1), $yvdd)}] [expr {$xs + 0.13}] [expr {max($ty(t1), $yvdd)}]
        rp_via1 $xs $yvdd v h
    }
    foreach {xt a b} [list [expr {$L + 0.3}] t0a t5a [expr {$L + 0.8}] t0b t5b] {
        rp_r metal1 [expr {$xt - 0.115}] $rp_st(ty,$b) [expr {$xt + 0.115}] $rp_st(ty,$a)
        rp_via1 $xt $rp_st(ty,$a) v h
        rp_via1 $xt $rp_st(ty,$b) v h
    }
    foreach {net tr} {sel t4 seln t1 injp t0a injn t0b} {
        set y $rp_st(ty,$tr)
        rp_label $net metal2 $L [expr {$y - 0.1}] [expr {$L + 0.2}] [expr {$y + 0.1}]
    }
    rp_label vr metal1 $L -0.45 [expr {$L + 0.2}] -0.05
    rp_label vss metal1 $L [expr {$rp_st(yvss) - 0.2}] [expr {$L + 0.2}] [expr {$rp_st(yvss) + 0.2}]

    # the feed MF: 64 fingers of 10 um at L 0.3 on one diffusion (the schematic's 16 x 40 um,
    # nf 4), sources up to its vdd rail over the n tap, drains on an m2 strap to vr, gates joined
    # (pbias); its well at vdd
    set y0 -11.0
    lassign [rp_fet p 64 10.0 0.3 $xmf $y0 b] sx fx py xw
    set xw1 [expr {$xmf + $xw}]
    rp_tap n $xmf $xw1 0.4
    rp_r nwell [expr {$xmf - 0.18}] [expr {$y0 - 0.18}] [expr {$xw1 + 0.18}] 0.785
    rp_r metal1 [expr {$xmf - 0.2}] 0.2 [expr {$xw1 + 0.8}] 0.6
    rp_padjoin $fx 0 63 $py
    set k 0
    foreach x $sx {
        if {$k % 2 == 0} {
            rp_r metal1 [expr {$x - 0.115}] [expr {$y0 + 10.0 - 0.1}] [expr {$x + 0.115}] 0.3
        } else {
            rp_via1 $x -6.0 v h
        }
        incr k
    }
    rp_r metal2 [expr {$xvr - 0.2}] -6.13 [expr {[lindex $sx end-1] + 0.16}] -5.87
    rp_via2 $xvr -6.0 h
    rp_r metal1 [expr {$xw1 + 0.4}] [expr {$yvt - 0.16}] [expr {$xw1 + 0.8}] 0.6
    rp_via1 [expr {$xw1 + 0.6}] $yvt v h
    rp_label pbias metal1 [expr {[lindex $fx 0] - 0.1}] [expr {$py - 0.1}] [expr {[lindex $fx 0] + 0.1}] [expr {$py + 0.1}]
    # the decoupling MC: two nfets of 12 fingers, 5 um at L 2, gates (vr) on top, every stripe
    # down to a vss rail over a p tap
    foreach yd {-30.0 -40.0} {
        lassign [rp_fet n 12 5.0 2.0 $xmf $yd t] sx fx py xw
        rp_padjoin $fx 0 11 $py
        rp_tap p $xmf [expr {$xmf + $xw}] [expr {$yd - 1.0}]
        rp_r metal1 [expr {$xvr + 0.5}] [expr {$yd - 1.2}] [expr {$xmf + $xw}] [expr {$yd - 0.8}]
        foreach x $sx {rp_r metal1 [expr {$x - 0.115}] [expr {$yd - 1.0}] [expr {$x + 0.115}] [expr {$yd + 0.1}]}
        set xp [lindex $fx 0]
        rp_via1 $xp $py v h
        rp_r metal2 [expr {$xvr - 0.2}] [expr {$py - 0.14}] [expr {$xp + 0.16}] [expr {$py + 0.14}]
        rp_via2 $xvr $py h
    }
    rp_r metal1 [expr {$xvr + 0.5}] -41.2 [expr {$xvr + 0.9}] [expr {$ym + 1.0}]
    rp_r metal1 $xr1 [expr {$ym - 1.0}] [expr {$xvr + 0.9}] [expr {$ym + 1.0}]

    # the drivers' inputs and the rails as ports on paint of their own
    for {set k 0} {$k < 8} {incr k} {
        set x [expr {$xcd + 10.0 + 23.0 * $k}]
        rp_label th$k metal2 [expr {$x - 0.13}] $ycd [expr {$x + 0.13}] [expr {$ycd + 0.5}]
    }
    rp_label slow metal2 [expr {$xcd + 2.0 - 0.13}] $ycd [expr {$xcd + 2.0 + 0.13}] [expr {$ycd + 0.5}]
}

rp_dline_draw
set cells {rp_dstage rp_vararray rp_codedrv rp_dline}
foreach cell $cells {
    load $cell
    select top cell
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {incr n [llength $boxes]; puts "drc $cell: $why ([llength $boxes])"}
    puts "drc $cell: $n errors"
}
# every cell's .mag, and the top's GDS; a cell written once into a GDS file goes out without
# its urpm layer the next time in the same session (the xhigh_po resistor then reads back as
# generic poly), so each child's own GDS is written by a fresh Magic (mk/layout.mk)
foreach cell $cells {
    load $cell
    writeall force
}
load rp_dline
gds write rp_dline.gds
puts "rp_dline: done"
quit -noprompt
