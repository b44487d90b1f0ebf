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

# floor plan, a folded ring: stages 1 and 2 in the top row, 4 and 3 under them turned by
# 180 degrees, so each hop runs either across a gap between two stages (ph0/ph4 on top,
# ph2/ph6 below) or round a U at an end (ph1/ph5 right, ph3/ph7 left). Each node's wire is an
# m4 line at one of two heights on the stages' port bars (outp nodes, outn nodes); the gap is
# as wide as a U is long, and an m4 tail brings every wire to the longest one's length (the
# left U, which also reaches the idle stage). The idle stage xdm stands left of the left U,
# turned as stage 4, its injection inputs on ph3/ph7. A varactor array sits on every node's
# wire; the code lines run on m4 between the rows and rise to the arrays on m3. rp_codedrv
# sits under the bottom row.
proc rp_dline_draw {} {
    global rp_st rp_va
    load rp_dline -silent
    snap internal
    set Lb $rp_st(left)
    set Rb $rp_st(rightb)
    set nb $rp_st(nbot)
    set ct $rp_st(ch_top)
    set Ws [expr {$Rb - $Lb}]
    foreach net $rp_st(ports) {set jx($net) $rp_st(jx,$net)}
    lassign $rp_st(bar) b0 b1
    proc ty {k} "return \[expr {$ct - 0.15 - 0.6 * \$k}\]"
    # the hop wires' heights: on the ports' bars (they span tracks b0 to b1), 4.2 um apart so
    # that a node's wire and its complement's couple little (the lower one still lands on the
    # gap array's node riser), at the bars' lower end (the U between the rows the shorter)
    set yP [ty $b1]
    set yN [ty [expr {$b1 - 7}]]
    # rows: the U arrays and the code bus between them
    set V 14.0
    set T4y [expr {2 * ($nb - 0.115) - $V}]
    # a U's length (right U, outn node): top leg + upright + bottom leg; the gap's hop
    # (G + 2.2) is made as long
    set xu5off 0.6
    set Ulen [expr {($Rb + $xu5off - $jx(outn)) + (2 * $yN - $T4y) + ($xu5off - $Lb + $jx(injp))}]
    set G [expr {round(($Ulen - ($Rb - $Lb - $jx(outp) + $jx(inn))) / 0.005) * 0.005}]
    set X2 [expr {$Ws + $G}]
    set T4x [expr {$Lb + $Rb}]
    set T3x [expr {$T4x + $X2}]
    set Gd 8.0
    set Tdx [expr {$T4x - $Ws - $Gd}]
    rp_place rp_dstage xst1 0 0.0 0.0
    rp_place rp_dstage xst2 0 $X2 0.0
    rp_place rp_dstage xst4 180 $T4x $T4y
    rp_place rp_dstage xst3 180 $T3x $T4y
    rp_place rp_dstage xdm 180 $Tdx $T4y

    # node wires: {x list with vias} and a y; U wires add their m3 uprights
    # top gap (st1 -> st2)
    set w(ph0) [list $yP [expr {$jx(outp)}] [expr {$X2 + $jx(injn)}] [expr {$X2 + $jx(inn)}]]
    set w(ph4) [list $yN [expr {$jx(outn)}] [expr {$X2 + $jx(injp)}] [expr {$X2 + $jx(inp)}]]
    # bottom gap (st3 -> st4), turned
    set w(ph2) [list [expr {$T4y - $yP}] [expr {$T3x - $jx(outp)}] [expr {$T4x - $jx(injn)}] [expr {$T4x - $jx(inn)}]]
    set w(ph6) [list [expr {$T4y - $yN}] [expr {$T3x - $jx(outn)}] [expr {$T4x - $jx(injp)}] [expr {$T4x - $jx(inp)}]]
    set len {}
    foreach n {ph0 ph4 ph2 ph6} {
        set y [lindex $w($n) 0]
        set xs [lrange $w($n) 1 end]
        rp_m4 [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
        foreach x $xs {rp_via3 $x $y}
        dict set len $n [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    }
    # right U (st2 -> st3): ph5 inside, ph1 outside it by the legs' spacing
    set xu5 [expr {$X2 + $Rb + $xu5off}]
    set xu1 [expr {$xu5 + ($yN - $yP)}]
    set u(ph1) [list $xu1 $yP [expr {$X2 + $jx(outp)}] [expr {$T4y - $yP}] [list [expr {$T3x - $jx(inn)}] [expr {$T3x - $jx(injn)}]]]
    set u(ph5) [list $xu5 $yN [expr {$X2 + $jx(outn)}] [expr {$T4y - $yN}] [list [expr {$T3x - $jx(inp)}] [expr {$T3x - $jx(injp)}]]]
    # left U (st4 -> st1 and the idle stage's injection inputs)
    set xl3 [expr {$Lb - 0.6 - ($yN - $yP) - 0.7}]
    set xl7 [expr {$xl3 + ($yN - $yP) + 0.3}]
    set u(ph3) [list $xl3 $yP $jx(inp) [expr {$T4y - $yP}] [list [expr {$T4x - $jx(outp)}] [expr {$Tdx - $jx(injp)}]]]
    set u(ph7) [list $xl7 $yN $jx(inn) [expr {$T4y - $yN}] [list [expr {$T4x - $jx(outn)}] [expr {$Tdx - $jx(injn)}]]]
    foreach n {ph1 ph5 ph3 ph7} {
        lassign $u($n) xu yt xt yb xbs
        rp_m4 $xt $yt $xu $yt
        rp_via3 $xt $yt
        rp_via3 $xu $yt
        rp_m3 $xu $yb $xu $yt
        rp_via3 $xu $yb
        set xall [concat $xbs $xu]
        rp_m4 [tcl::mathfunc::min {*}$xall] $yb [tcl::mathfunc::max {*}$xall] $yb
        foreach x $xbs {rp_via3 $x $yb}
        dict set len $n [expr {abs($xu - $xt) + ($yt - $yb) + [tcl::mathfunc::max {*}$xall] - [tcl::mathfunc::min {*}$xall]}]
    }
    # every node's wire to the longest one's length: a dangling m4 tail beyond its last via,
    # into the next stage (over nothing of m4)
    set lmax [tcl::mathfunc::max {*}[dict values $len]]
    foreach n {ph0 ph4} {
        set y [lindex $w($n) 0]
        set x [tcl::mathfunc::max {*}[lrange $w($n) 1 end]]
        rp_m4 $x $y [expr {$x + $lmax - [dict get $len $n]}] $y
    }
    foreach n {ph2 ph6} {
        set y [lindex $w($n) 0]
        set x [tcl::mathfunc::min {*}[lrange $w($n) 1 end]]
        rp_m4 $x $y [expr {$x - $lmax + [dict get $len $n]}] $y
    }
    foreach n {ph1 ph5} {
        lassign $u($n) xu yt xt
        rp_m4 $xt $yt [expr {$xt - $lmax + [dict get $len $n]}] $yt
    }
    puts "rp_dline: gap $G um; node wires before the tails (um): [dict map {k v} $len {format %.1f $v}], all [format %.1f $lmax] after"

    # stages 2..4 and the idle stage: sel to the vss rail, seln to the vdd rail (and the idle
    # stage's ring inputs: inp to vss, inn to vdd) on m3 from their joins
    foreach {inst tx ty0 rot} [list xst2 $X2 0.0 0 xst3 $T3x $T4y 180 xst4 $T4x $T4y 180 xdm $Tdx $T4y 180] {
        set ties {sel vss seln vdd}
        if {$inst eq "xdm"} {lappend ties inp vss inn vdd}
        foreach {net rail} $ties {
            if {$rail eq "vss"} {set y0 [ty $b1]; set y1 $nb} else {set y0 [ty $b0]; set y1 0.0}
            set sgn [expr {$rot == 0 ? 1 : -1}]
            set x [expr {$tx + $sgn * $jx($net)}]
            set ya [expr {$ty0 + $sgn * $y0}]
            set yb [expr {$ty0 + $sgn * $y1}]
            rp_m3 $x $ya $x $yb
            rp_via2 $x $yb h
            rp_via1 $x $yb h h
        }
    }

    # varactor arrays: a pair in each gap on the hop wires (the lower pair upside down), a
    # pair in the band between the rows either side of each U's uprights
    set Wa [expr {$rp_va(right) - $rp_va(left)}]
    set gx4 [lindex $rp_va(gx) 4]
    set xa0 [expr {$Rb + ($G - 2 * $Wa) / 2.0 - $rp_va(left)}]
    set xb0 [expr {$xa0 + $Wa}]
    set yo [expr {$yN + 1.5}]
    set yo2 [expr {$T4y - $yN - 1.5}]
    rp_place rp_vararray xva0 0 $xa0 $yo
    rp_place rp_vararray xva4 0 $xb0 $yo
    rp_place rp_vararray xva2 v $xa0 $yo2
    rp_place rp_vararray xva6 v $xb0 $yo2
    rp_via3 [expr {$xa0 + $gx4}] $yP
    rp_via3 [expr {$xb0 + $gx4}] $yN
    rp_via3 [expr {$xa0 + $gx4}] [expr {$T4y - $yP}]
    rp_via3 [expr {$xb0 + $gx4}] [expr {$T4y - $yN}]
    # the band: array tops 0.6 under the top row, the code bus through their lower halves
    set yv [expr {$nb - 0.115 - 0.6}]
    set yb [expr {$yv - 1.5}]
    set d [expr {$gx4 + 1.0}]
    set xe0 [expr {$xu1 + $d - $gx4}]
    set xf0 [expr {$xu5 - $d - $gx4}]
    set xh0 [expr {$xl7 + $d - $gx4}]
    set xg0 [expr {$xl3 - $d - $gx4}]
    rp_place rp_vararray xva1 0 $xe0 $yv
    rp_place rp_vararray xva5 0 $xf0 $yv
    rp_place rp_vararray xva7 0 $xh0 $yv
    rp_place rp_vararray xva3 0 $xg0 $yv
    foreach {xu x0} [list $xu1 $xe0 $xu5 $xf0 $xl7 $xh0 $xl3 $xg0] {
        rp_via3 $xu $yb
        rp_m4 $xu $yb [expr {$x0 + $gx4}] $yb
        rp_via3 [expr {$x0 + $gx4}] $yb
    }
    # code bus: line i at yv - 6.3 - 0.8 i, from the left end to the right array
    set xbl [expr {$xg0 + $rp_va(left) - 6.0}]
    set xbr [expr {$xe0 + $rp_va(right)}]
    for {set i 0} {$i < 8} {incr i} {
        set yc($i) [expr {$yv - 6.3 - 0.8 * $i}]
        rp_m4 $xbl $yc($i) $xbr $yc($i)
        set sx [lindex $rp_va(sx) $i]
        foreach x0 [list $xe0 $xf0 $xh0 $xg0] {rp_via3 [expr {$x0 + $sx}] $yc($i)}
        # the gap pairs' code pins run on m3 to the bus
        foreach x0 [list $xa0 $xb0] {
            set x [expr {$x0 + $sx}]
            rp_m3 $x [expr {$yo + $rp_va(ybot)}] $x $yc($i)
            rp_m3 $x [expr {$yo2 - $rp_va(ybot)}] $x $yc($i)
            rp_via3 $x $yc($i)
        }
    }
    # stage 1's select and reference inputs: m4 out to the block's left edge, labelled there,
    # above the bars (clear of the hop wires' heights); each bar goes up on m3 to its line
    set xpl [expr {min($xg0 + $rp_va(left), $Tdx - $Rb) - 1.0}]
    foreach {net k} {injp -0.5 injn -2 sel -3.5 seln -5} {
        set y [ty [expr {$b0 + $k}]]
        rp_m3 $jx($net) [ty $b0] $jx($net) $y
        rp_m4 $xpl $y $jx($net) $y
        rp_via3 $jx($net) $y
        rp_label $net metal4 [expr {$xpl - 0.15}] [expr {$y - 0.15}] [expr {$xpl + 0.15}] [expr {$y + 0.15}]
    }
    # ring nodes labelled on their wires, at each driver's output join
    foreach {n x y} [list ph0 [lindex $w(ph0) 1] $yP ph4 [lindex $w(ph4) 1] $yN \
                          ph2 [lindex $w(ph2) 1] [lindex $w(ph2) 0] ph6 [lindex $w(ph6) 1] [lindex $w(ph6) 0] \
                          ph1 [lindex $u(ph1) 2] $yP ph5 [lindex $u(ph5) 2] $yN \
                          ph3 [lindex $u(ph3) 4 0] [lindex $u(ph3) 3] ph7 [lindex $u(ph7) 4 0] [lindex $u(ph7) 3]] {
        rp_label $n metal4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    }
    # bias lines: each stage's tracks 0, 1, 38, 39 (labelled at its x = -0.8) up to m4 lines
    # along each row, the rows joined on m3 at the far left
    set xbias [expr {$xpl - 2.0}]
    set k 0
    foreach {net dy} {pbias 0.4 pbiasx -0.4 nbiasx 0.4 nbias -0.4} {
        set t $rp_st(trk,$net)
        set xs $rp_st(bx,$net)
        set xv [expr {$xbias - 0.8 * $k}]
        incr k
        set ytop [expr {[ty $t] + $dy}]
        set ybot [expr {$T4y - [ty $t] - $dy}]
        foreach {x y0 y1} [list $xs [ty $t] $ytop [expr {$X2 + $xs}] [ty $t] $ytop \
                                [expr {$T4x - $xs}] [expr {$T4y - [ty $t]}] $ybot [expr {$T3x - $xs}] [expr {$T4y - [ty $t]}] $ybot \
                                [expr {$Tdx - $xs}] [expr {$T4y - [ty $t]}] $ybot] {
            rp_via2 $x $y0 h
            rp_m3 $x $y0 $x $y1
            rp_via3 $x $y1
        }
        rp_m4 $xv $ytop [expr {$X2 + $xs}] $ytop
        rp_m4 $xv $ybot [expr {$T3x - $xs}] $ybot
        rp_via3 $xv $ytop
        rp_via3 $xv $ybot
        rp_m3 $xv $ytop $xv $ybot
        rp_label $net metal4 [expr {$xv - 0.15}] [expr {$ytop - 0.15}] [expr {$xv + 0.15}] [expr {$ytop + 0.15}]
    }
    set xleft [expr {$xbias - 0.8 * 4}]

    # supplies: the stages' rails bridged across the gaps, the arrays' rails on m3 to them, the
    # rows and the band joined on m3 uprights at the right end
    set ybv [expr {$T4y}]
    set ybs [expr {$T4y - $nb}]
    set xpv [expr {$xe0 + $rp_va(right) + 1.0}]
    set xps [expr {$xpv + 1.0}]
    set yav $yv
    set yas [expr {$yv + $rp_va(ybot) + 0.115}]
    foreach {y x1 x2} [list 0.0 $Rb [expr {$X2 + $Lb}] $nb $Rb [expr {$X2 + $Lb}] \
                            0.0 [expr {$X2 + $Rb}] $xpv $nb [expr {$X2 + $Rb}] $xps \
                            $ybv [expr {$Tdx - $Lb}] $Lb $ybs [expr {$Tdx - $Lb}] $Lb \
                            $ybv $Rb [expr {$X2 + $Lb}] $ybs $Rb [expr {$X2 + $Lb}] \
                            $ybv [expr {$X2 + $Rb}] $xpv $ybs [expr {$X2 + $Rb}] $xps \
                            $yav [expr {$xg0 + $rp_va(left)}] $xpv $yas [expr {$xg0 + $rp_va(left)}] $xps] {
        rp_r metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
    }
    foreach {x y0 y1} [list $xpv 0.0 $ybv $xps $nb $ybs] {
        rp_m3 $x $y0 $x $y1
    }
    foreach {x y} [list $xpv 0.0 $xpv $ybv $xpv $yav $xps $nb $xps $ybs $xps $yas] {
        rp_via2 $x $y h
        rp_via1 $x $y h h
    }
    # the gap pairs: vdd rail to the row's vdd rail, vss rail to the row's vss rail
    set xs1 [expr {$xa0 + $rp_va(left) - 1.0}]
    set xs2 [expr {$xs1 - 1.0}]
    set ya_v $yo
    set ya_s [expr {$yo + $rp_va(ybot) + 0.115}]
    set yc_v $yo2
    set yc_s [expr {$yo2 - $rp_va(ybot) - 0.115}]
    foreach {y x1} [list $ya_v $xs1 $ya_s $xs2 $yc_v $xs1 $yc_s $xs2] {
        rp_r metal1 [expr {$x1 - 0.2}] [expr {$y - 0.115}] [expr {$xa0 + $rp_va(left)}] [expr {$y + 0.115}]
    }
    foreach {x y0 y1} [list $xs1 $ya_v 0.0 $xs2 $ya_s $nb $xs1 $yc_v $ybv $xs2 $yc_s $ybs] {
        rp_m3 $x $y0 $x $y1
        foreach y [list $y0 $y1] {rp_via2 $x $y h; rp_via1 $x $y h h}
    }
    rp_label vdd metal1 $Lb -0.115 [expr {$Lb + 0.3}] 0.115
    rp_label vss metal1 $Lb [expr {$nb - 0.115}] [expr {$Lb + 0.3}] [expr {$nb + 0.115}]

    # code lines: the bus runs on to the far left, down on m3 past the bottom row, and along
    # m4 over rp_codedrv to its outputs c0..c7 on its top edge
    set ycdt [expr {$T4y - 0.115 - 9.0}]
    set cdw [expr {[lindex [cellname property rp_codedrv FIXED_BBOX] 2] * 0.005}]
    set cdh [expr {[lindex [cellname property rp_codedrv FIXED_BBOX] 3] * 0.005}]
    set xcd [expr {$Tdx - $Rb}]
    set ycd [expr {$ycdt - $cdh}]
    rp_place rp_codedrv xcd 0 $xcd $ycd
    # its pins, read from the labels of the cell that rp_codedrv.tcl saved here
    set f [open rp_codedrv.mag]
    foreach line [split [read $f] "\n"] {
        if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> lay a b c e p]} {
            set pb($p) [list [expr {$a * 0.005}] [expr {$b * 0.005}] [expr {$c * 0.005}] [expr {$e * 0.005}]]
        }
    }
    close $f
    foreach p {c0 c1 c2 c3 c4 c5 c6 c7 th0 th1 th2 th3 th4 th5 th6 th7 slow vdd vss} {
        if {![info exists pb($p)]} {error "rp_codedrv: no pin $p"}
    }
    for {set i 0} {$i < 8} {incr i} {
        lassign $pb(c$i) x1 y1 x2 y2
        set xc [expr {$xcd + ($x1 + $x2) / 2.0}]
        set yl [expr {$ycdt + 1.0 + 0.8 * $i}]
        set xf [expr {$xleft - 1.0 - 0.8 * $i}]
        rp_via2 $xc [expr {$ycd + $y2 - 0.2}] v
        rp_m3 $xc [expr {$ycd + $y2 - 0.2}] $xc $yl
        rp_via3 $xc $yl
        rp_m4 $xf $yl $xc $yl
        rp_via3 $xf $yl
        rp_m3 $xf $yl $xf $yc($i)
        rp_via3 $xf $yc($i)
        rp_m4 $xf $yc($i) $xbl $yc($i)
    }
    foreach p {th0 th1 th2 th3 th4 th5 th6 th7 slow} {
        lassign $pb($p) x1 y1 x2 y2
        rp_label $p metal2 [expr {$xcd + $x1}] [expr {$ycd + $y1}] [expr {$xcd + $x2}] [expr {$ycd + $y2}]
    }
    # its rails to the supplies' uprights
    foreach {p x} [list vdd $xpv vss $xps] {
        lassign $pb($p) x1 y1 x2 y2
        set y [expr {$ycd + ($y1 + $y2) / 2.0}]
        rp_r metal1 [expr {$xcd + $cdw - 0.5}] [expr {$y - 0.115}] [expr {$x + 0.2}] [expr {$y + 0.115}]
        rp_m3 $x $y $x [expr {$p eq "vdd" ? $ybv : $ybs}]
        rp_via2 $x $y h
        rp_via1 $x $y h h
    }
    global rp_geo
    array set rp_geo [list yP $yP yN $yN T4y $T4y X2 $X2 T3x $T3x T4x $T4x Tdx $Tdx G $G V $V \
        xbl $xbl yv $yv xa0 $xa0 xb0 $xb0 yo $yo yo2 $yo2 xe0 $xe0 xf0 $xf0 xg0 $xg0 xh0 $xh0]
    for {set i 0} {$i < 8} {incr i} {set rp_geo(yc$i) $yc($i)}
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
