#!/usr/bin/env tclsh
# lef.tcl CELL... -- abstract views: Magic `lef write` of each cell's layout
# (build/CELL/CELL.mag, from `tclsh flow/layout.tcl gds CELL`) into views/lef/CELL.lef, pin
# directions set from the port-name classes (obra::port_direction).
source [file join [file dirname [info script]] common.tcl]
if {![llength $argv]} { obra::die "usage: lef.tcl CELL..." }
set rc [file join [obra::pdk_root] ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
file mkdir [file join $obra::root views lef]
foreach cell $argv {
    set bld [file join $obra::root build $cell]
    if {![file exists [file join $bld $cell.mag]]} { obra::die "build/$cell/$cell.mag missing (run: tclsh flow/layout.tcl gds $cell)" }
    set out [file join $obra::root views lef $cell.lef]
    set scr [file join $bld magic_lef.tcl]
    set h [open $scr w]
    puts $h "cd [list $bld]\nload $cell\nselect top cell\nlef write [list $out.tmp] -hide\nquit -noprompt"
    close $h
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $scr < /dev/null >& [file join $bld lef.log]} e]} {
        obra::die "magic lef write of $cell failed (see build/$cell/lef.log)"
    }
    if {![file exists $out.tmp.lef] && ![file exists $out.tmp]} { obra::die "no LEF written for $cell (see build/$cell/lef.log)" }
    set tmp [expr {[file exists $out.tmp.lef] ? "$out.tmp.lef" : "$out.tmp"}]
    # Magic writes every pin INOUT: set each signal pin's DIRECTION from its name class
    set h [open $tmp]; set lef [read $h]; close $h; file delete $tmp
    set o {}; set pin ""
    foreach line [split $lef \n] {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {}
        if {$pin ne "" && [regexp {^(\s*)DIRECTION\s+\S+\s*;} $line -> ind]} {
            set line "${ind}DIRECTION [obra::lef_direction $pin] ;"
        }
        if {[regexp {^\s*END\s+(\S+)} $line -> e] && $e eq $pin} { set pin "" }
        lappend o $line
    }
    obra::write_atomic $out [join $o \n]
    puts "lef $cell: views/lef/$cell.lef"
}
