# rp_codedrv: the kit's generators draw the devices, the wiring is by hand (um, 5 nm grid).

namespace eval rp_codedrv {
    variable cells {}
    # rows: channel centres of the n and p devices, the rails, the code-line buses (met3);
    # the MIMs take y = 0.5 to 20.9 below the vss rail
    variable yN 25.0
    variable yP 29.5
    variable yTop 33.5
    variable vssR {22.5 23.3}
    variable vddR {32.2 33.0}
    variable xbY {26.53 26.83}
    variable yNb 24.485
    variable ySlowb 23.695
    variable yPb 30.03
    variable ySlow 31.82
    variable xBias 9.0
    # one MIM's bottom plate (21.86 um) and 1.14 um to the next
    variable pitch 23.0
    variable width [expr {9.0 + 8 * 23.0}]
}

proc rp_codedrv::um {v} { return [format %.3fum $v] }

proc rp_codedrv::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 with the directional met1 and met2 overlap (0.03 um) in y
proc rp_codedrv::v1 {x y} {
    rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# via2 on a met3 bus (the bus gives met3)
proc rp_codedrv::v2 {x y} {
    rect metal2 [expr {$x-0.16}] [expr {$y-0.19}] [expr {$x+0.16}] [expr {$y+0.19}]
    rect metal3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# a gate or drain straight up onto a bus: via1 under via2
proc rp_codedrv::v12 {x y} {
    v2 $x $y
    v1 $x $y
}

proc rp_codedrv::v3 {x y} {
    rect metal3 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect metal4 [expr {$x-0.25}] [expr {$y-0.25}] [expr {$x+0.25}] [expr {$y+0.25}]
    rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}

# one kit cell for each size, placed by its centre
proc rp_codedrv::kitcell {dev args} {
    variable cells
    set key "$dev $args"
    if {![dict exists $cells $key]} {
        box 0 0 0 0
        magic::gencell sky130::$dev rp_codedrv_tmp {*}$args
        dict set cells $key [instance list celldef rp_codedrv_tmp]
        select cell rp_codedrv_tmp
        delete
    }
    return [dict get $cells $key]
}

proc rp_codedrv::place {name cell x y {orient 0}} {
    getcell $cell $orient child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# nf=1 MOS, guard ring off (the rows have their own taps), gate contacts top and bottom
proc rp_codedrv::mos {name type w l x y} {
    set cell [kitcell sky130_fd_pr__${type}fet_01v8 w $w l $l nf 1 guard 0 topc 1 botc 1]
    place $name $cell $x $y
}

# geometry of the generator's nf=1 device
proc rp_codedrv::sdx {l} { return [expr {$l / 2.0 + 0.145}] }
proc rp_codedrv::padw {l} { return [expr {max(0.145, $l / 2.0 - 0.02)}] }
proc rp_codedrv::pady {type w} {
    return [expr {$w / 2.0 + ($type eq "p" ? 0.32 : 0.275)}]
}
proc rp_codedrv::gvy {type w} {
    return [expr {$w / 2.0 + ($type eq "p" ? 0.32 : 0.305)}]
}

# met1 from a drain or source strip, stepped out past the gate pads, to a height y2
proc rp_codedrv::escape {x l side yc w y2} {
    set a [expr {[padw $l] + 0.14}]
    set b [expr {[padw $l] + 0.37}]
    if {$side eq "l"} {
        set x1 [expr {$x - $b}]
        set x2 [expr {$x - $a}]
    } else {
        set x1 [expr {$x + $a}]
        set x2 [expr {$x + $b}]
    }
    set y1 [expr {$yc - $w / 2.0}]
    set yy [expr {$yc + $w / 2.0}]
    rect metal1 $x1 [expr {min($y1, $y2)}] $x2 [expr {max($yy, $y2)}]
}

# met1 between the right strip of one device and the left strip of the next
proc rp_codedrv::bridge {xa la xb lb yc w} {
    rect metal1 [expr {$xa + [sdx $la] - 0.115}] [expr {$yc - $w / 2.0}] \
        [expr {$xb - [sdx $lb] + 0.115}] [expr {$yc + $w / 2.0}]
}

# met1 from a gate pad (top or bottom) to a height y2
proc rp_codedrv::stub {type x w l yc side y2} {
    set h [padw $l]
    if {$side eq "t"} {
        set yp [expr {$yc + [pady $type $w]}]
    } else {
        set yp [expr {$yc - [pady $type $w]}]
    }
    rect metal1 [expr {$x - $h}] [expr {min($yp - 0.115, $y2)}] [expr {$x + $h}] \
        [expr {max($yp + 0.115, $y2)}]
}

# an unused gate pad grown outward to the met1 minimum area
proc rp_codedrv::spare {type x w l yc side} {
    set h [padw $l]
    set d [pady $type $w]
    if {$side eq "t"} {
        rect metal1 [expr {$x - $h}] [expr {$yc + $d}] [expr {$x + $h}] [expr {$yc + $d + 0.185}]
    } else {
        rect metal1 [expr {$x - $h}] [expr {$yc - $d - 0.185}] [expr {$x + $h}] [expr {$yc - $d}]
    }
}

proc rp_codedrv::pin {name idx layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $idx
}

# one code line: pre-inverter, fast driver with its enables, slow starved driver, MIM
proc rp_codedrv::slice {i} {
    variable yN
    variable yP
    variable yTop
    variable vssR
    variable vddR
    variable xbY
    variable yNb
    variable ySlowb
    variable yPb
    variable ySlow
    variable xBias
    variable pitch
    set x0 [expr {$xBias + $i * $pitch}]
    # device centres: a stack of shared nodes from left to right (1.2 um pitch, 0.47 um
    # between diffusions; the 16 um starve devices sit 9.125 um from their neighbours)
    set xI [expr {$x0 + 1.0}]
    set xS [expr {$xI + 9.125}]
    set xR [expr {$xS + 9.125}]
    set xD [expr {$xR + 1.2}]
    set xF [expr {$xD + 1.2}]
    set xc [expr {$xR + 0.6}]
    set yV1 [lindex $vssR 1]
    set yD0 [lindex $vddR 0]
    set xb0 [lindex $xbY 0]
    set xb1 [lindex $xbY 1]

    # n row: MNI [xb|vss] MNS [vss|sn] MNR [sn|c] MND [c|fn] MNF [fn|vss]
    mos MNI$i n 0.5 0.15 $xI $yN
    mos MNS$i n 0.42 16 $xS $yN
    mos MNR$i n 0.5 0.15 $xR $yN
    mos MND$i n 2 0.15 $xD $yN
    mos MNF$i n 2 0.15 $xF $yN
    # p row: MPI [xb|vdd] MPS [vdd|sp] MPR [sp|c] MPD [c|fp] MPF [fp|vdd]
    mos MPI$i p 1 0.15 $xI $yP
    mos MPS$i p 0.42 16 $xS $yP
    mos MPR$i p 1 0.15 $xR $yP
    mos MPD$i p 4 0.15 $xD $yP
    mos MPF$i p 4 0.15 $xF $yP

    foreach {t x w side} [list n $xI 0.5 t n $xF 2 t n $xR 0.5 b n $xD 2 b] {
        spare $t $x $w 0.15 $yN $side
    }
    foreach {t x w side} [list p $xI 1 t p $xR 1 t p $xD 4 t p $xF 4 b] {
        spare $t $x $w 0.15 $yP $side
    }

    # vss: MNI|MNS shared strip and MNF's source down to the rail
    bridge $xI 0.15 $xS 16 $yN 0.42
    rect metal1 [expr {$xI + 0.285}] $yV1 [expr {$xI + 1.005}] [expr {$yN + 0.21}]
    escape $xF 0.15 r $yN 2 $yV1
    # vdd: MPI|MPS shared strip and MPF's source up to the rail
    bridge $xI 0.15 $xS 16 $yP 0.42
    rect metal1 [expr {$xI + 0.285}] [expr {$yP - 0.21}] [expr {$xI + 1.005}] $yD0
    escape $xF 0.15 r $yP 4 $yD0
    # series nodes sn, fn, sp, fp
    bridge $xS 16 $xR 0.15 $yN 0.42
    bridge $xD 0.15 $xF 0.15 $yN 2
    bridge $xS 16 $xR 0.15 $yP 0.42
    bridge $xD 0.15 $xF 0.15 $yP 4
    # c: the drains of MNR|MND and MPR|MPD
    bridge $xR 0.15 $xD 0.15 $yN 0.5
    bridge $xR 0.15 $xD 0.15 $yP 1
    v1 $xc $yN
    v1 $xc $yP

    # xb on met1 between the rows: the pre-inverter's drains, the four driver gates
    rect metal1 [expr {$xI - 0.515}] $xb0 [expr {$xD + 0.145}] $xb1
    escape $xI 0.15 l $yN 0.5 $xb1
    escape $xI 0.15 l $yP 1 $xb0
    stub n $xR 0.5 0.15 $yN t $xb1
    stub n $xD 2 0.15 $yN t $xb1
    stub p $xR 1 0.15 $yP b $xb0
    stub p $xD 4 0.15 $yP b $xb0

    # th: met2 from the bottom edge to both pre-inverter gates
    rect metal2 [expr {$xI - 0.13}] 0 [expr {$xI + 0.13}] [expr {$yP - [gvy p 1]}]
    v1 $xI [expr {$yN - [gvy n 0.5]}]
    v1 $xI [expr {$yP - [gvy p 1]}]
    pin th$i [expr {$i + 1}] metal2 [expr {$xI - 0.13}] 0 [expr {$xI + 0.13}] 0.5

    # gates onto the buses: nb (MNS), slowb (MNF), pb (MPS), slow (MPF)
    v12 $xS $yNb
    v12 $xF $ySlowb
    v12 $xS $yPb
    v12 $xF $ySlow

    # line decoupling, 20 x 20 um MIM below the rows; bottom plate vss
    set xC [expr {$x0 + 11.5}]
    set yC 10.7
    place CD$i [kitcell sky130_fd_pr__cap_mim_m3_1 w 20 l 20] $xC $yC
    # top plate: a met4 tab up to a met3 island 1.25 um clear of the bottom plate (capm.2b)
    # and 1.45 um of the MIM (capm.11), down to c (met2)
    rect metal4 [expr {$xc + 0.3}] 20.2 [expr {$xc + 0.8}] 22.65
    rect metal3 [expr {$xc - 0.25}] 22.15 [expr {$xc + 0.85}] 22.65
    v3 [expr {$xc + 0.55}] 22.4
    v2 $xc 22.4
    # bottom plate: a met3 tab to the vss rail
    set xv [expr {$x0 + 6.0}]
    rect metal3 [expr {$xv - 0.25}] 20.5 [expr {$xv + 0.25}] 22.3
    v2 $xv 22.05
    rect metal2 [expr {$xv - 0.13}] 22.05 [expr {$xv + 0.13}] 22.9
    v1 $xv 22.9
    # c: met2 from the island through both rows to the top edge
    rect metal2 [expr {$xc - 0.13}] 22.21 [expr {$xc + 0.13}] $yTop
    pin c$i [expr {$i + 10}] metal2 [expr {$xc - 0.13}] [expr {$yTop - 0.5}] \
        [expr {$xc + 0.13}] $yTop
}

# slow-ramp bias: RB into the nb diode, the mirror into the pb diode, the slow inverter
proc rp_codedrv::bias {} {
    variable yN
    variable yP
    variable vssR
    variable vddR
    variable xbY
    variable yNb
    variable ySlowb
    variable yPb
    variable ySlow
    set yV1 [lindex $vssR 1]
    set yD0 [lindex $vddR 0]
    set xb0 [lindex $xbY 0]
    set xb1 [lindex $xbY 1]
    set xL 2.0
    set xB1 4.5
    set xB2 6.7

    # n row: MNSL [slowb|vss]  MNB [nb|vss] MNB2 [vss|pb]; p row: MPSL [slowb|vdd] MPB [vdd|pb]
    mos MNSL n 0.5 0.15 $xL $yN
    mos MNB n 2 1 $xB1 $yN
    mos MNB2 n 2 1 $xB2 $yN
    mos MPSL p 1 0.15 $xL $yP
    mos MPB p 2 1 $xB1 $yP

    spare n $xL 0.5 0.15 $yN t
    spare p $xL 1 0.15 $yP t

    # slow: met2 from the bottom edge to both inverter gates and up onto its bus
    rect metal2 [expr {$xL - 0.13}] 0 [expr {$xL + 0.13}] $ySlow
    v1 $xL [expr {$yN - [gvy n 0.5]}]
    v1 $xL [expr {$yP - [gvy p 1]}]
    v2 $xL $ySlow
    pin slow 9 metal2 [expr {$xL - 0.13}] 0 [expr {$xL + 0.13}] 0.5
    # slowb: both drains on met1 between the rows, down to its bus
    rect metal1 0.65 $xb0 [expr {$xL - 0.285}] $xb1
    escape $xL 0.15 l $yN 0.5 $xb1
    escape $xL 0.15 l $yP 1 $xb0
    v1 0.8 26.68
    rect metal2 0.67 $ySlowb 0.93 26.68
    v2 0.8 $ySlowb
    # rails
    escape $xL 0.15 r $yN 0.5 $yV1
    bridge $xL 0.15 $xB1 1 $yP 1
    rect metal1 [expr {$xL + 0.285}] [expr {$yP - 0.5}] [expr {$xB1 - 0.62}] $yD0
    bridge $xB1 1 $xB2 1 $yN 2
    rect metal1 [expr {$xB1 + 0.62}] $yV1 [expr {$xB2 - 0.62}] [expr {$yN + 1}]
    # nb: MNB's drain and both gates on met1, onto the bus and down to RB
    rect metal1 3.1 $xb0 [expr {$xB2 + 0.48}] $xb1
    escape $xB1 1 l $yN 2 $xb1
    stub n $xB1 2 1 $yN t $xb1
    stub n $xB2 2 1 $yN t $xb1
    v1 3.3 26.68
    v2 3.3 $yNb
    rect metal2 3.17 3.0 3.43 26.68
    # pb: MNB2's drain onto the bus; MPB's drain and gate joined above it
    v1 [expr {$xB2 + [sdx 1]}] $yN
    rect metal2 [expr {$xB2 + [sdx 1] - 0.13}] $yN [expr {$xB2 + [sdx 1] + 0.13}] $yPb
    v2 [expr {$xB2 + [sdx 1]}] $yPb
    escape $xB1 1 r $yP 2 31.5
    stub p $xB1 2 1 $yP t 31.5
    rect metal1 [expr {$xB1 - 0.48}] 31.2 [expr {$xB1 + 0.85}] 31.5
    v1 [expr {$xB1 + [sdx 1]}] $yP
    rect metal2 [expr {$xB1 + [sdx 1] - 0.13}] $yP [expr {$xB1 + [sdx 1] + 0.13}] $yPb
    v2 [expr {$xB1 + [sdx 1]}] $yPb

    # RB, 60 um of xhigh_po laid along the cell under the first MIMs: nb at x = 3.3,
    # vdd at x = 66.3, up to the vdd rail on met2 (clear of the slices' met2)
    place RB [kitcell sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l 60 guard 0] 34.8 3.0 90
    v1 3.3 3.0
    v1 66.3 3.0
    rect metal2 66.17 3.0 66.43 32.6
    v1 66.3 32.6
}

proc rp_codedrv::draw {} {
    variable yN
    variable yP
    variable yTop
    variable vssR
    variable vddR
    variable yNb
    variable ySlowb
    variable yPb
    variable ySlow
    variable width
    variable cells {}
    set W $width

    set prev [cellname list window]
    set oldsnap [snap]
    snap internal
    if {[cellname list exists rp_codedrv]} {
        cellname delete rp_codedrv
    }
    cellname create rp_codedrv
    load rp_codedrv

    bias
    for {set i 0} {$i < 8} {incr i} {
        slice $i
    }

    # met3 buses along the cell, 0.4 um wide
    foreach y [list $yNb $ySlowb $yPb $ySlow] {
        rect metal3 0.5 [expr {$y - 0.2}] [expr {$W - 0.5}] [expr {$y + 0.2}]
    }
    # one n-well over the p row with its tap under the vdd rail, a p-tap under the vss rail
    rect nwell 0 27.0 $W 33.3
    rect nsubdiff 0.38 32.38 [expr {$W - 0.38}] 32.82
    rect nsubdiffcont 0.5 32.515 [expr {$W - 0.5}] 32.685
    rect psubdiff 0.38 22.68 [expr {$W - 0.38}] 23.12
    rect psubdiffcont 0.5 22.815 [expr {$W - 0.5}] 22.985
    rect locali 0.42 32.515 [expr {$W - 0.42}] 32.685
    rect locali 0.42 22.815 [expr {$W - 0.42}] 22.985
    rect viali 0.6 32.515 [expr {$W - 0.6}] 32.685
    rect viali 0.6 22.815 [expr {$W - 0.6}] 22.985
    rect metal1 0 [lindex $vssR 0] $W [lindex $vssR 1]
    rect metal1 0 [lindex $vddR 0] $W [lindex $vddR 1]
    pin vdd 18 metal1 0 [lindex $vddR 0] 1.0 [lindex $vddR 1]
    pin vss 19 metal1 0 [lindex $vssR 0] 1.0 [lindex $vssR 1]
    foreach p {slow th0 th1 th2 th3 th4 th5 th6 th7} {
        port $p class input
    }
    foreach p {c0 c1 c2 c3 c4 c5 c6 c7} {
        port $p class output
    }
    foreach p {vdd vss} {
        port $p class inout
        port $p use [expr {$p eq "vdd" ? "power" : "ground"}]
    }
    property FIXED_BBOX "0 0 [expr {int(round($W * 200))}] [expr {int(round($yTop * 200))}]"
    select clear
    box 0 0 0 0
    snap $oldsnap
    return $prev
}

# saves rp_codedrv and its kit cells into dir
proc rp_codedrv::save_to {dir} {
    file mkdir $dir
    set all [concat [cellname list children rp_codedrv] rp_codedrv]
    foreach c $all {
        cellname filepath $c $dir
    }
    writeall force {*}$all
}

set rp_codedrv::prev [rp_codedrv::draw]
rp_codedrv::save_to [expr {[info exists layout_dir] ? $layout_dir : "build/layout"}]
if {$rp_codedrv::prev ne "" && $rp_codedrv::prev ne "rp_codedrv"} {
    load $rp_codedrv::prev
}
