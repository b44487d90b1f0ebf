# rp_dline: the drawn delay line. Sources the child cells' drawings, draws each child, then
# the top; writes every cell's .mag and .gds into the folder Magic runs in.
set here [file dirname [file normalize [info script]]]
source $here/rp_dstage.tcl
source $here/rp_vararray.tcl

rp_dstage
rp_vararray
foreach cell {rp_dstage rp_vararray} {
    load $cell
    select top cell
    drc check
    drc catchup
    set n 0
    foreach {why boxes} [drc listall why] {incr n [llength $boxes]; puts "drc $cell: $why ([llength $boxes])"}
    puts "drc $cell: $n errors"
    writeall force
    gds write $cell.gds
}
puts "rp_dline: done"
quit -noprompt
