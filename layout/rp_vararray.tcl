# rp_vararray drawn on the kit's pfet_01v8 generator (needs rp_dstage.tcl's helpers): the eight
# units in a row under the vdd rail (their wells), gates risen to the node track, source and
# drain to their code line. The code lines run the cell's whole width on m2, so that arrays
# placed side by side continue them.

proc rp_vararray_draw {} {
    global rp_risers
    set rp_risers {}
    # name w l code line: widths as in the schematic (the constant-step rule)
    set units {
        MV0 1.69 c0
        MV1 1.84 c1
        MV2 2.01 c2
        MV3 2.2  c3
        MV4 2.42 c4
        MV5 2.67 c5
        MV6 2.96 c6
        MV7 3.3  c7
    }
    set x 0.0
    set pbot 1e9
    set pts {}
    foreach {nm w c} $units {
        set geo [rp_dev $nm p $w 0.5 1 $x 0.0 top]
        set pbot [expr {min($pbot, [lindex $geo 1] - [lindex $geo 3])}]
        set x [expr {[lindex $geo 0] + [lindex $geo 2] + 0.5}]
        lappend pts [rp_wire_dev $geo $w 0.5 1 [expr {$nm eq "MV4"}]] $c
    }
    set right [expr {$x - 0.5}]
    # the node on an m2 line along the gate pads at the top, away from the code lines; only
    # unit MV4's gate riser goes down, as the level above's landing (a riser between every
    # unit's code risers coupled the node to all eight lines)
    set tracks {node c0 c1 c2 c3 c4 c5 c6 c7}
    set i 0
    foreach net $tracks {
        set ty($net) [expr {$pbot - 1.0 - 0.15 - 0.6 * $i}]
        incr i
    }
    set k 0
    foreach {tp c} $pts {
        lassign $tp sx sy gx gy dx dy
        # the source riser goes on to the bottom edge: the code line's pin there on m3
        rp_riser $sx $sy $ty($c) $c
        rp_r metal3 [expr {$sx - 0.17}] [expr {$pbot - 1.0 - 0.6 * 9 - 1.0}] [expr {$sx + 0.17}] $ty($c)
        lappend sxs $sx
        rp_riser $dx $dy $ty($c) $c
        if {$k == 4} {
            rp_r metal3 [expr {$gx - 0.17}] [expr {$ty(node) - 0.17}] [expr {$gx + 0.17}] $gy
        }
        incr k
        lappend gxs $gx
        set ygate $gy
    }
    # edges 0.25 beyond the outer units: side by side, two arrays' wells merge
    set left -0.25
    set xr [expr {$right + 0.25}]
    set ty(node) $ygate
    foreach net $tracks {
        if {$net eq "node"} {
            set a [expr {[lindex $gxs 0] - 0.2}]
            set b [expr {[lindex $gxs end] + 0.2}]
        } else {
            set a $left
            set b $xr
        }
        rp_r metal2 $a [expr {$ty($net) - 0.15}] $b [expr {$ty($net) + 0.15}]
        rp_label $net metal2 $a [expr {$ty($net) - 0.15}] [expr {$a + 0.3}] [expr {$ty($net) + 0.15}]
    }
    set ybot [expr {$ty(c7) - 1.0}]
    rp_r metal1 $left -0.115 $xr 0.115
    rp_r metal1 $left [expr {$ybot - 0.115}] $xr [expr {$ybot + 0.115}]
    rp_label vdd metal1 $left -0.115 [expr {$left + 0.3}] 0.115
    rp_label vss metal1 $left [expr {$ybot - 0.115}] [expr {$left + 0.3}] [expr {$ybot + 0.115}]
    puts "rp_vararray: [format %.2f [expr {$xr - $left}]] x [format %.2f [expr {-$ybot + 0.115}]] um"
    global rp_va
    set rp_va(left) $left
    set rp_va(right) $xr
    set rp_va(ybot) [expr {$ybot - 0.115}]
    set rp_va(node) $ty(node)
    set rp_va(gx) $gxs
    set rp_va(sx) $sxs
    set rp_va(gtop) [expr {[lindex $pts 0 3]}]
}

proc rp_vararray {} {
    load rp_vararray -silent
    snap internal
    rp_vararray_draw
}
