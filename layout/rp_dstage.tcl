# rp_dstage, the current-fed stage, drawn by hand: a p row (its tap and the vr rail above) over a
# channel of gate links over an n row (its tap and the vss rail below); half b mirrors half a about
# the cross-coupled pair in the middle. The rp_dev, rp_wire_dev and rp_riser helpers place kit
# generator devices for rp_vararray. Units: um, on the 5 nm grid.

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

# The stage's sizes (um): finger widths and finger counts; the schematic holds the same.
array set rp_sz {
    psel_wf 12   psel_nf 4
    pin_wf  6    pin_nf  2
    px_wf   4.5
    nsel_wf 6    nsel_nf 4
    nin_wf  3    nin_nf  2
    nx_wf   2.5
    l       0.15
}

# One device drawn by hand: nf fingers of length l on a diffusion from (x0, y0) to y0 + wf, gate
# pads in one row below it (side b) or above it (side t), every stripe contacted up to m1. Pads at
# 0.54 pitch (0.33 poly pads 0.21 apart). Returns {stripe x} {finger x} pad_y width.
proc rp_fet {t nf wf l x0 y0 side} {
    set pitch [expr {max($l + 0.39, 0.54)}]
    set xw [expr {0.62 + $nf * $l + ($nf - 1) * ($pitch - $l)}]
    set y1 [expr {$y0 + $wf}]
    if {$t eq "p"} {set dl pdiffusion; set cl pdiffc} else {set dl ndiffusion; set cl ndiffc}
    rp_r $dl $x0 $y0 [expr {$x0 + $xw}] $y1
    if {$side eq "b"} {set e $y0; set s -1; set yfar [expr {$y1 + 0.13}]} else {set e $y1; set s 1; set yfar [expr {$y0 - 0.13}]}
    set py [expr {$e + $s * 0.32}]
    set fx {}
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {$x0 + 0.31 + $k * $pitch}]
        set xc [expr {$xg + $l / 2.0}]
        lappend fx $xc
        rp_r polysilicon $xg $yfar [expr {$xg + $l}] [expr {$e + $s * 0.2}]
        rp_r polysilicon [expr {$xc - 0.165}] [expr {$e + $s * 0.155}] [expr {$xc + 0.165}] [expr {$e + $s * 0.485}]
        rp_r locali [expr {$xc - 0.165}] [expr {$py - 0.085}] [expr {$xc + 0.165}] [expr {$py + 0.085}]
        rp_r polycont [expr {$xc - 0.085}] [expr {$py - 0.085}] [expr {$xc + 0.085}] [expr {$py + 0.085}]
        rp_r viali [expr {$xc - 0.085}] [expr {$py - 0.085}] [expr {$xc + 0.085}] [expr {$py + 0.085}]
        rp_r metal1 [expr {$xc - 0.145}] [expr {$py - 0.145}] [expr {$xc + 0.145}] [expr {$py + 0.145}]
    }
    set sx [list [expr {$x0 + 0.145}]]
    for {set k 1} {$k < $nf} {incr k} {lappend sx [expr {$x0 + 0.31 + $k * $pitch - ($pitch - $l) / 2.0}]}
    lappend sx [expr {$x0 + $xw - 0.145}]
    foreach x $sx {
        rp_r locali [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y1 + 0.02}]
        rp_r $cl [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
        rp_r viali [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
        rp_r metal1 [expr {$x - 0.115}] $y0 [expr {$x + 0.115}] $y1
    }
    return [list $sx $fx $py $xw]
}

# gate pads k0..k1 of a device joined on li and m1
proc rp_padjoin {fx k0 k1 py} {
    set xa [expr {[lindex $fx $k0] - 0.165}]
    set xb [expr {[lindex $fx $k1] + 0.165}]
    for {set k $k0} {$k < $k1} {incr k} {
        rp_r locali [expr {[lindex $fx $k] + 0.085}] [expr {$py - 0.085}] [expr {[lindex $fx [expr {$k + 1}]] - 0.085}] [expr {$py + 0.085}]
    }
    rp_r metal1 [expr {$xa + 0.02}] [expr {$py - 0.145}] [expr {$xb - 0.02}] [expr {$py + 0.145}]
}

# a horizontal tap strip from x1 to x2 centred on y (n: in the well, p: on the substrate)
proc rp_tap {t x1 x2 y} {
    if {$t eq "n"} {set dl nsubdiff; set cl nsubdiffcont} else {set dl psubdiff; set cl psubdiffcont}
    rp_r $dl $x1 [expr {$y - 0.205}] $x2 [expr {$y + 0.205}]
    rp_r locali [expr {$x1 + 0.04}] [expr {$y - 0.085}] [expr {$x2 - 0.04}] [expr {$y + 0.085}]
    rp_r $cl [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
    rp_r viali [expr {$x1 + 0.12}] [expr {$y - 0.085}] [expr {$x2 - 0.12}] [expr {$y + 0.085}]
}

proc rp_dstage_draw {} {
    global rp_sz rp_st
    set l $rp_sz(l)
    # x of the half-a devices (diffusion's left edge); half b mirrors about the pair's centre
    set gap 0.4
    set xw_psel [expr {0.62 + 2 * $rp_sz(psel_nf) * 0.54 - 0.39}]
    set xw_pin [expr {0.62 + 2 * $rp_sz(pin_nf) * 0.54 - 0.39}]
    set xw_x [expr {0.62 + 2 * 0.54 - 0.39}]
    set x_psel 0.0
    set x_pin [expr {$xw_psel + $gap}]
    set x_x [expr {$x_pin + $xw_pin + $gap}]
    set W [expr {2 * $x_x + $xw_x}]
    proc mx {h x} "expr {\$h eq {a} ? \$x : $W - \$x}"
    # rows: the vr rail and its n tap on top, p diffusion from 0.8 under it down to yp0; the n row's
    # diffusion tops at yn1, the vss rail and its p tap 0.27 under the n selects
    set yp0 [expr {-0.8 - $rp_sz(psel_wf)}]
    set pady_p [expr {$yp0 - 0.32}]
    # channel tracks (m2), top to bottom, and the two slots where the level above lands the ring
    # inputs (yA: inp, yB: inn)
    set y0 [expr {$yp0 - 0.95}]
    foreach {n dy} {t0a 0 t0b 0.55 yA 1.25 t3 1.95 t1 2.5 t4 3.05 t2 3.6 yB 4.3 t5a 5.0 t5b 5.55} {
        set ty($n) [expr {$y0 - $dy}]
    }
    set pady_n [expr {$ty(t5b) - 0.5}]
    set yn1 [expr {$pady_n - 0.32}]
    set yvss [expr {$yn1 - $rp_sz(nsel_wf) - 0.475}]

    # devices: half a and its mirror
    foreach h {a b} {
        set d(psel,$h) [rp_fet p [expr {2 * $rp_sz(psel_nf)}] $rp_sz(psel_wf) $l [expr {$h eq "a" ? $x_psel : $W - $x_psel - $xw_psel}] $yp0 b]
        set d(pin,$h) [rp_fet p [expr {2 * $rp_sz(pin_nf)}] $rp_sz(pin_wf) $l [expr {$h eq "a" ? $x_pin : $W - $x_pin - $xw_pin}] $yp0 b]
        set d(nsel,$h) [rp_fet n [expr {2 * $rp_sz(nsel_nf)}] $rp_sz(nsel_wf) $l [expr {$h eq "a" ? $x_psel : $W - $x_psel - $xw_psel}] [expr {$yn1 - $rp_sz(nsel_wf)}] t]
        set d(nin,$h) [rp_fet n [expr {2 * $rp_sz(nin_nf)}] $rp_sz(nin_wf) $l [expr {$h eq "a" ? $x_pin : $W - $x_pin - $xw_pin}] [expr {$yn1 - $rp_sz(nin_wf)}] t]
    }
    # the cross-coupled pairs: MPXa and MPXb on one diffusion sharing their vr source, MNXa and
    # MNXb sharing vss
    set d(px) [rp_fet p 2 $rp_sz(px_wf) $l $x_x $yp0 b]
    set d(nx) [rp_fet n 2 $rp_sz(nx_wf) $l $x_x [expr {$yn1 - $rp_sz(nx_wf)}] t]
    # half a's coordinates (stripes s, fingers f); half b's are their mirrors
    foreach k {psel pin nsel nin} {
        set s($k) [lindex $d($k,a) 0]
        set f($k) [lindex $d($k,a) 1]
    }
    lassign $d(px) sxp fxp
    lassign $d(nx) sxn fxn
    set nps [expr {2 * $rp_sz(psel_nf)}]
    set nh $rp_sz(psel_nf)

    # rails, taps and well
    set xL -2.0
    set xR [expr {$W + 0.3}]
    rp_tap n 0.0 $W -0.25
    rp_r metal1 $xL -0.45 $xR -0.05
    rp_tap p 0.0 $W [expr {$yvss - 0.2}]
    rp_r metal1 $xL [expr {$yvss - 0.4}] $xR $yvss
    rp_r nwell -0.18 [expr {$yp0 - 0.18}] [expr {$W + 0.18}] 0.135

    foreach h {a b} {
        # p selects: vr stripes (even) up to the rail; sel fingers 0..nh-1, seln the rest
        for {set k 0} {$k <= $nps} {incr k 2} {
            set x [mx $h [lindex $s(psel) $k]]
            rp_r metal1 [expr {$x - 0.115}] [expr {$yp0 + 0.1}] [expr {$x + 0.115}] -0.2
        }
        for {set k 0} {$k <= $nps} {incr k 2} {
            set x [mx $h [lindex $s(nsel) $k]]
            rp_r metal1 [expr {$x - 0.115}] [expr {$yvss - 0.1}] [expr {$x + 0.115}] [expr {$yn1 - 0.1}]
        }
        foreach k0 [list 0 $nh] k1 [list [expr {$nh - 1}] [expr {$nps - 1}]] {
            if {$h eq "a"} {
                rp_padjoin $f(psel) $k0 $k1 $pady_p
                rp_padjoin $f(nsel) $k0 $k1 $pady_n
            } else {
                rp_padjoin [lindex $d(psel,b) 1] [expr {$nps - 1 - $k1}] [expr {$nps - 1 - $k0}] $pady_p
                rp_padjoin [lindex $d(nsel,b) 1] [expr {$nps - 1 - $k1}] [expr {$nps - 1 - $k0}] $pady_n
            }
        }
        # the inputs' pads (fingers 1 and 2) joined; the injection fingers 0 and 3 each on their own
        if {$h eq "a"} {
            rp_padjoin $f(pin) 1 2 $pady_p
            rp_padjoin $f(nin) 1 2 $pady_n
        } else {
            rp_padjoin [lindex $d(pin,b) 1] 1 2 $pady_p
            rp_padjoin [lindex $d(nin,b) 1] 1 2 $pady_n
        }
        # links through the channel on m1: sel (select finger 1), seln (finger nh + 1), the input
        foreach {x tr} [list [lindex $f(psel) 1] t4 [lindex $f(psel) [expr {$nh + 1}]] t1] {
            set x [mx $h $x]
            rp_r metal1 [expr {$x - 0.13}] $pady_n [expr {$x + 0.13}] $pady_p
            rp_via1 $x $ty($tr) v h
        }
        # (half b lands on finger 2 and rises on stripe 1, so that in a row the line coming in
        # at yB reaches its landing before the outgoing line's riser)
        set x [mx $h [lindex $f(pin) [expr {$h eq "a" ? 1 : 2}]]]
        rp_r metal1 [expr {$x - 0.13}] $pady_n [expr {$x + 0.13}] $pady_p
        set yl [expr {$h eq "a" ? $ty(yA) : $ty(yB)}]
        rp_via1 $x $yl v v
        set xin($h) $x
        # injection fingers: p pads down to t0a / t0b, n pads up to t5a / t5b
        foreach k {0 3} {
            set x [mx $h [lindex $f(pin) $k]]
            set tp [expr {$h eq "a" ? "t0a" : "t0b"}]
            set tn [expr {$h eq "a" ? "t5a" : "t5b"}]
            rp_r metal1 [expr {$x - 0.13}] $ty($tp) [expr {$x + 0.13}] $pady_p
            rp_via1 $x $ty($tp) v h
            set x [mx $h [lindex $f(nin) $k]]
            rp_r metal1 [expr {$x - 0.13}] $pady_n [expr {$x + 0.13}] $ty($tn)
            rp_via1 $x $ty($tn) v h
            lappend injx($tp) $x
            lappend injx($tn) $x
        }
        # internal nodes on m2 straps across their stripes: p row out (input stripes 1, 3, the
        # pair's outer stripe), x1a (select stripes 1, 3 and input stripe 2), x2a (select
        # stripes 5, 7, input stripes 0, 4); n row likewise
        set xo [mx $h [lindex [expr {$h eq "a" ? $sxp : $sxp}] [expr {$h eq "a" ? 0 : 0}]]]
        set xpo [expr {$h eq "a" ? [lindex $sxp 0] : [lindex $sxp 2]}]
        set xno [expr {$h eq "a" ? [lindex $sxn 0] : [lindex $sxn 2]}]
        set straps [list \
            [expr {$yp0 + 0.6}] [list [mx $h [lindex $s(pin) 1]] [mx $h [lindex $s(pin) 3]] $xpo] \
            [expr {$yp0 + 2.1}] [list [mx $h [lindex $s(psel) 1]] [mx $h [lindex $s(psel) 3]] [mx $h [lindex $s(pin) 2]]] \
            [expr {$yp0 + 3.6}] [list [mx $h [lindex $s(psel) 5]] [mx $h [lindex $s(psel) 7]] [mx $h [lindex $s(pin) 0]] [mx $h [lindex $s(pin) 4]]] \
            [expr {$yn1 - 0.6}] [list [mx $h [lindex $s(nin) 1]] [mx $h [lindex $s(nin) 3]] $xno] \
            [expr {$yn1 - 1.5}] [list [mx $h [lindex $s(nsel) 5]] [mx $h [lindex $s(nsel) 7]] [mx $h [lindex $s(nin) 2]]] \
            [expr {$yn1 - 2.4}] [list [mx $h [lindex $s(nsel) 1]] [mx $h [lindex $s(nsel) 3]] [mx $h [lindex $s(nin) 0]] [mx $h [lindex $s(nin) 4]]]]
        foreach {y xs} $straps {
            foreach x $xs {rp_via1 $x $y v h}
            rp_r metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.16}] [expr {$y - 0.1}] [expr {[tcl::mathfunc::max {*}$xs] + 0.16}] [expr {$y + 0.1}]
        }
        # the output: an m3 riser on input stripe 3 from the p strap to the n strap, through the
        # channel; its cross track to the partner's pair gates
        set xo [mx $h [lindex $s(pin) [expr {$h eq "a" ? 3 : 1}]]]
        rp_r metal3 [expr {$xo - 0.17}] [expr {$yn1 - 0.6 - 0.17}] [expr {$xo + 0.17}] [expr {$yp0 + 0.6 + 0.17}]
        rp_via2 $xo [expr {$yp0 + 0.6}] h
        rp_via2 $xo [expr {$yn1 - 0.6}] h
        set xout($h) $xo
    }
    # pair gates: finger 0 (MPXa, MNXa) on outn, finger 1 on outp, each an m1 link through the
    # channel; outp's cross track t3 from its riser to finger 1, outn's t2 to finger 0
    set xg0 [lindex $fxp 0]
    set xg1 [lindex $fxp 1]
    foreach {x tr xo} [list $xg0 t2 $xout(b) $xg1 t3 $xout(a)] {
        rp_r metal1 [expr {$x - 0.13}] $pady_n [expr {$x + 0.13}] $pady_p
        rp_via1 $x $ty($tr) v h
        rp_via2 $xo $ty($tr) h
        rp_r metal2 [expr {min($x, $xo) - 0.16}] [expr {$ty($tr) - 0.1}] [expr {max($x, $xo) + 0.16}] [expr {$ty($tr) + 0.1}]
    }
    # pair sources: the shared stripe to its rail
    set x [lindex $sxp 1]
    rp_r metal1 [expr {$x - 0.115}] [expr {$yp0 + 0.1}] [expr {$x + 0.115}] -0.2
    set x [lindex $sxn 1]
    rp_r metal1 [expr {$x - 0.115}] [expr {$yvss - 0.1}] [expr {$x + 0.115}] [expr {$yn1 - 0.1}]
    # select and injection tracks out to the left edge, labelled there
    set xe [expr {$xL + 0.2}]
    foreach {tr net} {t1 seln t4 sel t0a injap t0b injbp t5a injan t5b injbn} {
        if {[info exists injx($tr)]} {set xm [tcl::mathfunc::max {*}$injx($tr)]} elseif {$tr eq "t1"} {
            set xm [mx b [lindex $f(psel) [expr {$nh + 1}]]]
        } else {
            set xm [mx b [lindex $f(psel) 1]]
        }
        rp_r metal2 $xL [expr {$ty($tr) - 0.1}] [expr {$xm + 0.16}] [expr {$ty($tr) + 0.1}]
        rp_label $net metal2 $xL [expr {$ty($tr) - 0.1}] [expr {$xL + 0.3}] [expr {$ty($tr) + 0.1}]
    }
    # the ring inputs' landings: an m2, m3 pad over each input link's via at its slot
    foreach h {a b} yl [list $ty(yA) $ty(yB)] net {inp inn} {
        rp_via2 $xin($h) $yl v
        rp_r metal3 [expr {$xin($h) - 0.17}] [expr {$yl - 0.36}] [expr {$xin($h) + 0.17}] [expr {$yl + 0.36}]
        rp_label $net metal1 [expr {$xin($h) - 0.1}] [expr {$pady_n + 0.2}] [expr {$xin($h) + 0.1}] [expr {$pady_n + 0.6}]
    }
    foreach h {a b} net {outp outn} {
        rp_label $net metal3 [expr {$xout($h) - 0.15}] [expr {$ty(t1) - 0.15}] [expr {$xout($h) + 0.15}] [expr {$ty(t1) + 0.15}]
    }
    rp_label vr metal1 $xL -0.45 [expr {$xL + 0.3}] -0.05
    rp_label vss metal1 $xL [expr {$yvss - 0.4}] [expr {$xL + 0.3}] $yvss
    puts "rp_dstage: [format %.2f [expr {$xR - $xL}]] x [format %.2f [expr {0.135 - $yvss + 0.45}]] um"
    # for the level above
    set rp_st(left) $xL
    set rp_st(right) $xR
    set rp_st(top) 0.135
    set rp_st(bot) [expr {$yvss - 0.45}]
    set rp_st(yvss) [expr {$yvss - 0.2}]
    set rp_st(W) $W
    foreach n [array names ty] {set rp_st(ty,$n) $ty($n)}
    foreach h {a b} {set rp_st(xin,$h) $xin($h); set rp_st(xout,$h) $xout($h)}
}

proc rp_dstage {} {
    load rp_dstage -silent
    snap internal
    rp_dstage_draw
}
