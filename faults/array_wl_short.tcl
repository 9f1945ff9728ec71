#!/usr/bin/env tclsh
# Planted layout fault: word lines WL3 and WL4 shorted in the 16x16 array. Copy of
# build/array16/array16.mag with a metal1 strip joining the two word-line extensions just inside
# the left pin edge (positions read from the WL3/WL4 pin labels of the saved layout), written to
# build/faults/array_wl_short/. LVS of the copy (flow/layout.tcl lvs array16 -dir) must report a
# mismatch in netgen AND in KLayout.
# needs: array16 layout (skipped by make test unless TEST_ARRAY=1)
# Exit 0 = caught (both mismatch), 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name array_wl_short
set mag [file join $obra::root build array16 array16.mag]
if {![file exists $mag] && [catch {exec tclsh [file join $obra::root flow layout.tcl] gds array16 2>@1} err]} {
    obra::fault_setup_error $name "could not make $mag: [lindex [split $err \n] end]"
}
set t [obra::read_file $mag]
regexp -line {^magscale (\d+) (\d+)} $t -> a b
set s [expr {0.01*$a/$b}]
foreach w {WL3 WL4} {
    if {![regexp -line "^rlabel metal1 (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) \\d+ $w\$" $t -> x1 y1 x2 y2]} {
        obra::fault_setup_error $name "no $w pin label in $mag"
    }
    set X($w) [expr {$x1*$s}]; set Y1($w) [expr {$y1*$s}]; set Y2($w) [expr {$y2*$s}]
}
set xa [expr {$X(WL3) + 0.4}]; set xb [expr {$xa + 0.2}]
set dir [obra::fault_copy $name array16 "
box $xa $Y1(WL3) $xb $Y2(WL4)
paint metal1
"]
lassign [obra::fault_run $name [file join $obra::root flow layout.tcl] lvs array16 -dir $dir] code out
set r [obra::fault_report [file join $dir lvs.txt]]
set ng [dict get $r {array16 lvs_netgen}]; set kl [dict get $r {array16 lvs_klayout}]
set msg "LVS of the copy: netgen $ng, klayout $kl"
obra::fault_done $name [expr {$ng eq "mismatch" && $kl eq "mismatch" ? 0 : 1}] $msg
