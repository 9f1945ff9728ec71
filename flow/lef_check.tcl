#!/usr/bin/env tclsh
# lef_check.tcl ?-lef DIR? CELL... -- each abstract view DIR/CELL.lef (default views/lef) agrees with
# the cell: one MACRO CELL; SIZE equal to the abutment box of the layout (build/CELL/area.txt);
# the pins are exactly the ports of the subckt (cells/CELL/CELL.spice); each pin's DIRECTION and
# USE follow its name class (obra::port_direction: VDD USE POWER, VSS USE GROUND); each pin has a
# RECT on a metal layer overlapping the SIZE box (placed at -ORIGIN). Prints "ok" or one line per finding (exit 1).
source [file join [file dirname [info script]] common.tcl]
set dir [file join $obra::root views lef]
if {[lindex $argv 0] eq "-lef"} { set dir [lindex $argv 1]; set argv [lrange $argv 2 end] }
if {![llength $argv]} { obra::die "usage: lef_check.tcl ?-lef DIR? CELL..." }
set bad {}
foreach cell $argv {
    set f [file join $dir $cell.lef]
    if {![file exists $f]} { lappend bad "$cell: $f missing"; continue }
    set h [open $f]; set t [read $h]; close $h
    set macros [regexp -all -inline -line {^\s*MACRO\s+(\S+)} $t]
    if {[llength $macros] != 2 || [lindex $macros 1] ne $cell} { lappend bad "$cell: MACRO lines [lmap {a b} $macros {set b}], want one MACRO $cell" }
    if {![regexp -line {^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $t -> w hgt]} { lappend bad "$cell: no SIZE"; continue }
    # the box in the pin coordinates: ORIGIN shifts the geometry, so the box starts at -ORIGIN
    set ox 0; set oy 0
    regexp -line {^\s*ORIGIN\s+([-0-9.]+)\s+([-0-9.]+)\s*;} $t -> ox oy
    set bx1 [expr {-$ox}]; set by1 [expr {-$oy}]; set bx2 [expr {$bx1 + $w}]; set by2 [expr {$by1 + $hgt}]
    set area [file join $obra::root build $cell area.txt]
    if {![file exists $area]} { obra::die "$area missing (run: make pex)" }
    set a [obra::read_results $area]
    if {abs($w - [dict get $a width_um]) > 0.0005 || abs($hgt - [dict get $a height_um]) > 0.0005} {
        lappend bad "$cell: SIZE $w x $hgt, layout abutment box [dict get $a width_um] x [dict get $a height_um]"
    }
    # pins: name -> {direction use rects}, read line by line (a PIN block ends at END <name>)
    set pins [dict create]
    set pin ""; set layer ""
    foreach line [split $t \n] {
        if {$pin eq ""} {
            if {[regexp {^\s*PIN\s+(\S+)\s*$} $line -> pin]} { set d ""; set u ""; set rects {}; set layer "" }
            continue
        }
        if {[regexp {^\s*END\s+(\S+)\s*$} $line -> e] && $e eq $pin} {
            dict set pins $pin [list $d $u $rects]; set pin ""; continue
        }
        regexp {^\s*DIRECTION\s+(\S+)\s*;} $line -> d
        regexp {^\s*USE\s+(\S+)\s*;} $line -> u
        regexp {^\s*LAYER\s+(\S+)\s*;} $line -> layer
        if {[regexp {^\s*RECT\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)\s*;} $line -> x1 y1 x2 y2]} {
            lappend rects [list $layer $x1 $y1 $x2 $y2]
        }
    }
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
