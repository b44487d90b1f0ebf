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

# Floor plan, a folded ring: stages 1 and 2 in the top row, 4 and 3 under them turned by 180
# degrees, their n rows facing across a band. Each node is one m4 line at the level of its
# driver's slot (outp nodes at yA, outn nodes at yB): the gap hops (ph0, ph4 on top, ph2, ph6
# below) straight across the gap between two stages, the others a U round an end (ph1, ph5
# right, ph3, ph7 left; the outp node's U outside its complement's). Each array hangs under its
# top-row node (over its bottom-row node), its landing under the line; the arrays' code pins
# face the band.
# Not yet drawn: the feed and the decoupling, the supplies between the cells, the code bus and
# its drivers' wiring, the held inputs of stages 2..4.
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
    set G [expr {2 * $Wa + 1.6}]
    set X2 [expr {$R - $L + $G}]
    set T4x [expr {$L + $R}]
    set T3x [expr {$T4x + $X2}]
    set T4y [expr {2 * $bot - $V}]
    rp_place rp_dstage xst1 0 0.0 0.0
    rp_place rp_dstage xst2 0 $X2 0.0
    rp_place rp_dstage xst4 180 $T4x $T4y
    rp_place rp_dstage xst3 180 $T3x $T4y
    set ia $rp_st(xin,a); set ib $rp_st(xin,b); set oa $rp_st(xout,a); set ob $rp_st(xout,b)
    # gap hops: {y x_from x_to}
    set g(ph0) [list $yA $oa [expr {$X2 + $ia}]]
    set g(ph4) [list $yB $ob [expr {$X2 + $ib}]]
    set g(ph2) [list [expr {$T4y - $yA}] [expr {$T3x - $oa}] [expr {$T4x - $ia}]]
    set g(ph6) [list [expr {$T4y - $yB}] [expr {$T3x - $ob}] [expr {$T4x - $ib}]]
    set len {}
    foreach n {ph0 ph4 ph2 ph6} {
        lassign $g($n) y x1 x2
        rp_m4 $x1 $y $x2 $y
        rp_via3 $x1 $y
        rp_via3 $x2 $y
        dict set len $n [expr {abs($x2 - $x1)}]
    }
    # U hops: {x of the upright, top y, top x, bottom y, bottom x}
    set xu5 [expr {$X2 + $R + 0.6}]
    set xu1 [expr {$xu5 + 3.0}]
    set xl7 [expr {$L - 0.6}]
    set xl3 [expr {$xl7 - 3.0}]
    set u(ph1) [list $xu1 $yA [expr {$X2 + $oa}] [expr {$T4y - $yA}] [expr {$T3x - $ia}]]
    set u(ph5) [list $xu5 $yB [expr {$X2 + $ob}] [expr {$T4y - $yB}] [expr {$T3x - $ib}]]
    set u(ph3) [list $xl3 $yA $ia [expr {$T4y - $yA}] [expr {$T4x - $oa}]]
    set u(ph7) [list $xl7 $yB $ib [expr {$T4y - $yB}] [expr {$T4x - $ob}]]
    foreach n {ph1 ph5 ph3 ph7} {
        lassign $u($n) xu yt xt yb xb
        rp_m4 $xt $yt $xu $yt
        rp_m4 $xb $yb $xu $yb
        rp_m3 $xu $yb $xu $yt
        foreach {x y} [list $xt $yt $xu $yt $xu $yb $xb $yb] {rp_via3 $x $y}
        dict set len $n [expr {abs($xu - $xt) + abs($xu - $xb) + $yt - $yb}]
    }
    # arrays: two slots in the gap (ph0 and ph6 left, ph4 and ph2 right), one slot right of the
    # right U (ph1, ph5), one left of the left U (ph3, ph7); top-row arrays upright under their
    # line, bottom-row arrays turned over their line
    set xs1 [expr {$R + 0.8 - $rp_va(left)}]
    set xs2 [expr {$xs1 + $Wa}]
    set xsr [expr {$xu1 + 1.0 - $rp_va(left)}]
    set xsl [expr {$xl3 - 1.0 - $rp_va(right)}]
    foreach {n x0 yw top} [list ph0 $xs1 $yA 1 ph4 $xs2 $yB 1 ph6 $xs1 [expr {$T4y - $yB}] 0 ph2 $xs2 [expr {$T4y - $yA}] 0 \
                               ph1 $xsr $yA 1 ph5 $xsr [expr {$T4y - $yB}] 0 ph3 $xsl $yA 1 ph7 $xsl [expr {$T4y - $yB}] 0] {
        set i [string index $n 2]
        if {$top} {
            rp_place rp_vararray xva$i 0 $x0 [expr {$yw + 0.7}]
        } else {
            rp_place rp_vararray xva$i v $x0 [expr {$yw - 0.7}]
        }
        set xl [expr {$x0 + $gx4}]
        rp_via3 $xl $yw
        if {$n in {ph1 ph5}} {rp_m4 $xu1 $yw $xl $yw; set xe $xu1} elseif {$n in {ph3 ph7}} {rp_m4 $xl $yw $xl3 $yw; set xe $xl3} else {set xe $xl}
        dict set len $n [expr {[dict get $len $n] + abs($xl - $xe)}]
        set va($n) [list $x0 $yw $top]
    }
    puts "rp_dline: gap $G um; node wires (um): [dict map {k v} $len {format %.1f $v}]"
    # ports labelled where they are drawn: the ring nodes on their lines, stage 1's selects,
    # references and rails at its left edge; the rest on pads of their own (not yet wired)
    foreach n {ph0 ph4 ph2 ph6} {
        lassign $g($n) y x1 x2
        set x [expr {($x1 + $x2) / 2.0}]
        rp_label $n metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    foreach n {ph1 ph5 ph3 ph7} {
        lassign $u($n) xu yt
        rp_label $n metal3 [expr {$xu - 0.17}] [expr {$yt - 2.15}] [expr {$xu + 0.17}] [expr {$yt - 1.85}]
    }
    foreach {net tr} {sel t4 seln t1 injp t0a injn t0b} {
        set y $rp_st(ty,$tr)
        rp_label $net metal2 $L [expr {$y - 0.1}] [expr {$L + 0.3}] [expr {$y + 0.1}]
    }
    rp_label vr metal1 $L -0.45 [expr {$L + 0.3}] -0.05
    rp_label vss metal1 $L [expr {$rp_st(yvss) - 0.2}] [expr {$L + 0.3}] [expr {$rp_st(yvss) + 0.2}]
    set k 0
    foreach net {vdd pbias th0 th1 th2 th3 th4 th5 th6 th7 slow} {
        set x [expr {$xsl + $rp_va(left) - 3.0 - 1.0 * $k}]
        rp_label $net metal2 $x 1.0 [expr {$x + 0.5}] 1.5
        incr k
    }
    set cdh [expr {[lindex [cellname property rp_codedrv FIXED_BBOX] 3] * 0.005}]
    rp_place rp_codedrv xcd 0 [expr {$xsl + $rp_va(left)}] [expr {$T4y - 3.0 - $cdh}]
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
