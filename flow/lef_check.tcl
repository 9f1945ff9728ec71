#!/usr/bin/env tclsh
# lef_check.tcl ?-lef DIR? CELL... -- each abstract view DIR/CELL.lef (default views/lef) agrees with
# the cell: one MACRO CELL; SIZE equal to the abutment box of the layout (build/CELL/area.txt);
# the pins are exactly the ports of the subckt (cells/CELL/CELL.spice); each pin's DIRECTION and
# USE follow its name class (obra::port_direction: VDD USE POWER, VSS USE GROUND); each pin has a
# RECT on a metal layer overlapping the SIZE box (placed at -ORIGIN). Prints "ok" or one line per finding (exit 1).
source [file join [file dirname [info script]] lef_lib.tcl]
set dir [file join $obra::root views lef]
if {[lindex $argv 0] eq "-lef"} { set dir [lindex $argv 1]; set argv [lrange $argv 2 end] }
if {![llength $argv]} { obra::die "usage: lef_check.tcl ?-lef DIR? CELL..." }
set bad {}
foreach cell $argv {
    set f [file join $dir $cell.lef]
    if {![file exists $f]} { lappend bad "$cell: $f missing"; continue }
    set lef [obra::lef_read [obra::read_file $f]]
    set macros [dict get $lef macros]
    if {[llength $macros] != 1 || [lindex $macros 0] ne $cell} { lappend bad "$cell: MACRO lines $macros, want one MACRO $cell" }
    if {![llength [dict get $lef box]]} { lappend bad "$cell: no SIZE"; continue }
    # the box in the pin coordinates (at -ORIGIN)
    lassign [dict get $lef box] bx1 by1 bx2 by2
    set w [expr {$bx2 - $bx1}]; set hgt [expr {$by2 - $by1}]
    set area [file join $obra::root build $cell area.txt]
    if {![file exists $area]} { obra::die "$area missing (run: make pex)" }
    set a [obra::read_results $area]
    if {abs($w - [dict get $a width_um]) > 0.0005 || abs($hgt - [dict get $a height_um]) > 0.0005} {
        lappend bad "$cell: SIZE $w x $hgt, layout abutment box [dict get $a width_um] x [dict get $a height_um]"
    }
    set pins [dict get $lef pins]
    set ports [obra::subckt_ports [file join $obra::root cells $cell $cell.spice] $cell]
    set missing [lmap p $ports { expr {[dict exists $pins $p] ? [continue] : $p} }]
    set extra [lmap p [dict keys $pins] { expr {$p in $ports ? [continue] : $p} }]
    if {[llength $missing]} { lappend bad "$cell: ports without a LEF pin: $missing" }
    if {[llength $extra]} { lappend bad "$cell: LEF pins that are not ports: $extra" }
    dict for {p v} $pins {
        if {$p ni $ports} continue
        lassign $v d u rects
        set wantd [obra::lef_direction $p]
        set wantu [obra::lef_use $p]
        if {$d ne $wantd} { lappend bad "$cell: pin $p DIRECTION '$d', want $wantd" }
        if {$u ne $wantu} { lappend bad "$cell: pin $p USE '$u', want $wantu" }
        set ok 0
        foreach r $rects {
            lassign $r layer x1 y1 x2 y2
            # on a metal layer and overlapping the box (rails may straddle the edge for abutment)
            if {[string match -nocase Metal* $layer] && min($x2, $bx2) > max($x1, $bx1) && min($y2, $by2) > max($y1, $by1)} { set ok 1 }
        }
        if {!$ok} { lappend bad "$cell: pin $p has no metal RECT on the cell (SIZE box at -ORIGIN)" }
    }
}
if {[llength $bad]} { puts [join $bad \n]; exit 1 }
puts ok
