#!/usr/bin/env tclsh
# tile_pins.tcl ?PEX? ?OUT? -- the wiring capacitance the array16 tile adds on each of its ports, from the
# Magic C extraction of the tile (build/array16/array16_pex.spice, hierarchical: the capacitors inside a
# leaf cell are in the leaf's own extraction, which the leaf-pin benches measure): the sum of every
# top-level capacitor of subckt array16 with one terminal on the port's net (to ground or to any other
# net, taken as quiet). flow/liberty.tcl gives an array16 pin the leaf-cell pin capacitances it connects
# (benches/pin_caps.cir) plus this. Writes "cw_<port> F" for every signal port to OUT (default
# build/array16/tile_pins.txt).
source [file join [file dirname [info script]] common.tcl]
lassign $argv pex out
if {$pex eq ""} { set pex [file join $obra::root build array16 array16_pex.spice] }
if {$out eq ""} { set out [file join $obra::root build array16 tile_pins.txt] }
if {![file readable $pex]} { obra::die "no extracted tile $pex (make pex)" }
set ports [obra::subckt_ports $pex array16]
proc val {v} {
    if {![regexp {^([-+0-9.eE]+)([fpa]?)$} $v -> x u]} { obra::die "capacitor value '$v' not understood" }
    return [expr {$x * [dict get {f 1e-15 p 1e-12 a 1e-18 "" 1.0} $u]}]
}
# summed exactly, in whole zeptofarads (Magic writes 5 decimals of a fF): Magic lists the capacitors in an
# order that changes from run to run, and a float sum in that order flipped the last printed digit of a sum
# that sat on a rounding tie (cw_BL2 2.7294 / 2.7295e-15 on two runs of the same layout)
set cw {}
foreach p $ports { if {[obra::port_direction $p] ni {power ground}} { dict set cw $p 0 } }
set h [open $pex]; set in 0; set n 0
while {[gets $h line] >= 0} {
    if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> s]} { set in [expr {$s eq "array16"}]; continue }
    if {[regexp -nocase {^\.ends} $line]} { set in 0; continue }
    if {!$in || ![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b v]} continue
    incr n
    foreach t [lsort -unique [list $a $b]] { if {[dict exists $cw $t]} { dict set cw $t [expr {[dict get $cw $t] + round([val $v]*1e21)}] } }
}
close $h
if {$n == 0} { obra::die "no top-level capacitor in subckt array16 of [obra::relpath $pex]" }
set txt "# tile_pins: top-level capacitors of array16 in [obra::relpath $pex] ($n), summed per port net\n"
append txt [obra::input_lines [list $pex [info script]]]
dict for {p c} $cw { append txt "cw_$p [format %.4e [expr {$c*1e-21}]]\n" }
obra::write_atomic $out $txt
puts "tile_pins: [dict size $cw] ports -> [obra::relpath $out]"
