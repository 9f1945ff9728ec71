#!/usr/bin/env tclsh
# Planted layout fault: two MiM plates 0.40 um apart (MIM.b asks 0.60). Copy of
# build/nsrsa/nsrsa.mag with the lowest C1 unit of column T (x 3.54-4.70, y 4.84-6.00) grown by
# 0.20 um towards the next one (y 6.60), written to build/faults/nsrsa_mim_spacing/.
# KLayout DRC of the copy (full deck, flow/layout.tcl drc -dir) must report rule MIM.b.
# Exit 0 = caught, 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name nsrsa_mim_spacing
set dir [obra::fault_copy $name nsrsa {
box 3.54 6.00 4.70 6.20
paint mimcap
}]
lassign [obra::fault_run $name [file join $obra::root flow layout.tcl] drc nsrsa -dir $dir] code out
set r [obra::fault_report [file join $dir drc.txt]]
set nb [expr {[dict exists $r {klayout MIM.b}] ? [dict get $r {klayout MIM.b}] : 0}]
set other {}
dict for {k v} $r { if {[lindex $k 0] in {klayout magic} && $k ne {klayout MIM.b}} { lappend other "[lindex $k 0]:[lrange $k 1 end]=$v" } }
set msg "KLayout DRC of the copy: MIM.b $nb (others: [expr {[llength $other] ? [join $other {, }] : {none}}])"
obra::fault_done $name [expr {$nb > 0 ? 0 : 1}] $msg
