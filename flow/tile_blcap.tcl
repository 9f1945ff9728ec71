#!/usr/bin/env tclsh
# tile_blcap.tcl ?PEX? ?OUT? -- the bitline capacitance the tile's wiring adds, split into what repeats
# with every cell of a longer column and what a column has once (its periphery), from two Magic C
# extractions (hierarchical: capacitors inside a cell are in the cell's own extraction):
#  - the array16 tile (build/array16/array16_pex.spice): every top-level capacitor on an inner bitline
#    (BL7: neighbours on both sides), total ctile;
#  - a block of bitcells alone, 3 columns x 16 rows placed as the tile places them (same pitch, odd rows
#    flipped), extracted here (build/array16/blk/): the top-level capacitors on the middle column's BL,
#    total cblk, of which cblk_nb to the left column's BLB (the columns are not mirrored, so BLB of
#    column c-1 runs beside BL of column c).
# Per cell the array adds cwire = cblk/16 (abutment corrections and couplings between neighbouring cells:
# about zero net); the rest of the tile's wiring, cper = ctile - 16 cwire, is the column's periphery
# routing (bitline stubs through the precharge, write-driver, latch and amplifier rows), counted ONCE per
# column. (Dividing ctile by 16 and multiplying by the 126 cells of a bench counted the periphery
# routing 126/16 times over: +18 fF at tt.)
# Writes "key value" lines (farad) to OUT (default build/array16/tile_bl.txt):
#   cwire (F per cell, array), cnb (F per cell to the neighbour BLB), cper (F once per column),
#   cnbper (F once per column: the tile's BL7-BLB6 coupling beyond 16 cnb, part of cper),
#   ctile (F, the tile's top-level total on BL7), ccell_n (cells per tile column).
source [file join [file dirname [info script]] common.tcl]
lassign $argv pex out
if {$pex eq ""} { set pex [file join $obra::root build array16 array16_pex.spice] }
if {$out eq ""} { set out [file join $obra::root build array16 tile_bl.txt] }
if {![file readable $pex]} { obra::die "no extracted tile $pex (make pex)" }
set mag [file join $obra::root build bitcell bitcell.mag]
if {![file readable $mag]} { obra::die "no bitcell layout [obra::relpath $mag] (make pex)" }
if {[auto_execok magic] eq ""} { obra::die "magic is not on PATH" }
set ncell 16
proc val {v} {
    if {![regexp {^([-+0-9.eE]+)([fpa]?)$} $v -> x u]} { obra::die "capacitor value '$v' not understood" }
    return [expr {$x * [dict get {f 1e-15 p 1e-12 a 1e-18 "" 1.0} $u]}]
}
# top-level capacitors on net BL of the subckt TOP in FILE: total, the part to net NB (a regexp), count
proc topcaps {file top bl nb} {
    set h [open $file]; set in 0; set tot 0.0; set cnb 0.0; set n 0
    while {[gets $h line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> s]} { set in [expr {$s eq $top}]; continue }
        if {[regexp -nocase {^\.ends} $line]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
        if {$a ne $bl && $b ne $bl} continue
        set c [val $v]; set tot [expr {$tot + $c}]; incr n
        if {[regexp $nb [expr {$a eq $bl ? $b : $a}]]} { set cnb [expr {$cnb + $c}] }
    }
    close $h
    if {$n == 0} { obra::die "no top-level capacitor on $bl in [obra::relpath $file]" }
    list $tot $cnb $n
}
lassign [topcaps $pex array16 BL7 {^BLB6$}] ctile ctile_nb ntile

# ---- the bitcell block: 3 columns x 16 rows, extracted by Magic in build/array16/blk --------------------
set blk [file join $obra::root build array16 blk]
file delete -force $blk; file mkdir $blk
file copy $mag $blk
set s {
set f [open bitcell.mag]; set t [read $f]; close $f
if {![regexp -line {^magscale (\d+) (\d+)} $t -> a b]} { set a 1; set b 1 }
set s [expr {0.01*$a/$b}]
regexp -line {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $t -> x1 y1 x2 y2
set P [expr {($x2-$x1)*$s}]; set H [expr {($y2-$y1)*$s}]
load blk -silent
select top cell
erase *
snap user
for {set c 0} {$c < 3} {incr c} {
    for {set r 0} {$r < NCELL} {incr r} {
        box [expr {$c*$P}]um [expr {$r*$H}]um [expr {$c*$P}]um [expr {$r*$H}]um
        if {$r % 2} { getcell bitcell v } else { getcell bitcell }
        identify R${r}C$c
    }
}
save blk
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o blk.spice
quit -noprompt
}
set h [open [file join $blk blk.tcl] w]; puts $h [string map [list NCELL $ncell] $s]; close $h
set rc [file join [obra::pdk_root] ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set here [pwd]; cd $blk
set err [catch {exec magic -dnull -noconsole -rcfile $rc blk.tcl < /dev/null >& blk.log}]
cd $here
set bsp [file join $blk blk.spice]
if {![file readable $bsp]} { obra::die "magic did not extract the bitcell block (see [obra::relpath [file join $blk blk.log]])" }
# the middle column's BL and the left column's BLB: the net names of the instance lines of R0C1 / R0C0
set btext [obra::read_file $bsp]
if {![regexp -line {^XR0C1\s+(\S+)\s} $btext -> bl1] || ![regexp -line {^XR0C0\s+\S+\s+(\S+)\s} $btext -> blb0]} {
    obra::die "[obra::relpath $bsp]: no instances R0C1 / R0C0 (the block did not place)"
}
# every cell of the middle column is on that one net
set on [regexp -all -line "^XR\\d+C1\\s+[string map {/ \\/} $bl1]\\s" $btext]
if {$on != $ncell} { obra::die "[obra::relpath $bsp]: $on of $ncell cells of the middle column on its bitline $bl1 (the cells do not abut)" }
lassign [topcaps $bsp blk $bl1 "^[string map {/ \\/} $blb0]\$"] cblk cblk_nb nblk

set cwire [expr {$cblk/$ncell}]
set cper  [expr {$ctile - $ncell*$cwire}]
set txt "# tile_blcap: BL7 in [obra::relpath $pex] ($ntile capacitors, [format %.3f [expr {$ctile*1e15}]] fF), the middle bitline of a 3 x $ncell bitcell block ($nblk capacitors, [format %.3f [expr {$cblk*1e15}]] fF)\n"
append txt [obra::input_lines [list $pex $mag [info script]]]
set cnb [expr {$cblk_nb/$ncell}]
append txt "cwire [format %.4e $cwire]\ncnb [format %.4e $cnb]\ncper [format %.4e $cper]\ncnbper [format %.4e [expr {$ctile_nb - $ncell*$cnb}]]\nctile [format %.4e $ctile]\nccell_n $ncell\n"
obra::write_atomic $out $txt
puts -nonewline $txt
