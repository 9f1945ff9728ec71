#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted layout fault): word lines WL3 and WL4 shorted in the 16x16 array. Copy of
# build/array16/array16.mag with a metal1 strip joining the two word-line extensions just inside
# the left pin edge (positions read from the WL3/WL4 pin labels of the saved layout), written to
# build/faults/array_wl_short/. LVS of the copy (flow/layout.tcl lvs array16 -dir) must report a
# mismatch in netgen AND in KLayout.
# needs: the array16 layout (build/array16, made by make drc)
# Exit 0 = caught (both mismatch), 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name array_wl_short
lassign [obra::pin_rect $name array16 WL3] x3 y3
lassign [obra::pin_rect $name array16 WL4] - - - y4
set xa [expr {$x3 + 0.4}]; set xb [expr {$xa + 0.2}]
set dir [obra::fault_copy $name array16 "
box $xa $y3 $xb $y4
paint metal1
"]
lassign [obra::fault_run $name [file join $obra::root flow layout.tcl] lvs array16 -dir $dir] code out
set r [obra::fault_report [file join $dir lvs.txt]]
set ng [dict get $r {array16 lvs_netgen}]; set kl [dict get $r {array16 lvs_klayout}]
set msg "LVS of the copy: netgen $ng, klayout $kl"
obra::fault_done $name [expr {$ng eq "mismatch" && $kl eq "mismatch" ? 0 : 1}] $msg
