#!/usr/bin/env tclsh
# Planted layout fault: a metal1 stub 0.10 um beside the WL3 word-line extension of the 16x16
# array (M1.b: metal1 space 0.18). Copy of build/array16/array16.mag (position read from the
# WL3 pin label) written to build/faults/array_m1_spacing/. DRC of the copy (flow/layout.tcl drc
# array16 -dir: kit deck on the filled copy + Magic drc(full)) must report geometric errors in
# KLayout AND in Magic.
# needs: the array16 layout (build/array16, made by make drc)
# Exit 0 = caught, 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name array_m1_spacing
lassign [obra::pin_rect $name array16 WL3] x1 y1 x2 y2
set xa [expr {$x1 + 1.0}]; set ya [expr {$y2 + 0.10}]
set dir [obra::fault_copy $name array16 "
box $xa $ya [expr {$xa+1.0}] [expr {$ya+0.20}]
paint metal1
"]
lassign [obra::fault_run $name [file join $obra::root flow layout.tcl] drc array16 -dir $dir] code out
set r [obra::fault_report [file join $dir drc.txt]]
set k [dict get $r {array16 drc_klayout}]; set m [dict get $r {array16 drc_magic}]
set msg "DRC of the copy: klayout $k, magic $m (geometric rules)"
obra::fault_done $name [expr {$k > 0 && $m > 0 ? 0 : 1}] $msg
