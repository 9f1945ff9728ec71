#!/usr/bin/env tclsh
# tile_blcap.tcl ?PEX? ?OUT? -- bitline capacitance per cell that the tile adds between cells, from
# the extracted array tile (build/array16/array16_pex.spice, Magic C extraction of the 16x16 tile,
# hierarchical: capacitors inside a bitcell are in the bitcell's own extraction): every top-level
# capacitor on an inner bitline (BL7: neighbours on both sides), summed and divided by the 16 cells it
# passes (the periphery's share of the wire stays in, a slight over-estimate), and the part of it that
# couples to the neighbouring column's BLB (BLB6: the columns are not mirrored, so BLB of column c-1
# runs beside BL of column c). Writes "key value" lines (farad) to OUT (default build/array16/tile_bl.txt):
#   cwire (F per cell, all wiring on BL), cnb (F per cell to the neighbour BLB), ccell_n (cells).
source [file join [file dirname [info script]] common.tcl]
lassign $argv pex out
if {$pex eq ""} { set pex [file join $obra::root build array16 array16_pex.spice] }
if {$out eq ""} { set out [file join $obra::root build array16 tile_bl.txt] }
if {![file readable $pex]} { obra::die "no extracted tile $pex (make pex)" }
set bl BL7; set nb BLB6; set ncell 16
set h [open $pex]; set tot 0.0; set cnb 0.0; set n 0
proc val {v} {
    if {![regexp {^([-+0-9.eE]+)([fpa]?)$} $v -> x u]} { obra::die "capacitor value '$v' not understood" }
    return [expr {$x * [dict get {f 1e-15 p 1e-12 a 1e-18 "" 1.0} $u]}]
}
while {[gets $h line] >= 0} {
    if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
    if {$a ne $bl && $b ne $bl} continue
    set c [val $v]; set tot [expr {$tot + $c}]; incr n
    if {$a eq $nb || $b eq $nb} { set cnb [expr {$cnb + $c}] }
}
close $h
if {$n == 0} { obra::die "no capacitor on $bl in $pex" }
set txt "# tile_blcap: $bl in [obra::relpath $pex], $n capacitors\n[obra::input_lines [list $pex [info script]]]"
append txt "cwire [format %.4e [expr {$tot/$ncell}]]\ncnb [format %.4e [expr {$cnb/$ncell}]]\nccell_n $ncell\n"
obra::write_atomic $out $txt
puts -nonewline $txt
