#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): the NSR-SA's abstract view with its output pin renamed (QB -> QX) in a copy
# build/faults/lef_pin_renamed/nsrsa.lef; flow/lef_check.tcl must report it. Exit 0 = caught.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name lef_pin_renamed
set bad [obra::fault_edit $name [file join $obra::root views lef nsrsa.lef] {^(\s*(PIN|END)\s+)QB\s*$} {\1QX} 2 1]
lassign [obra::fault_run $name [file join $obra::root flow lef_check.tcl] -lef [file dirname $bad] nsrsa] code out
obra::fault_done $name [expr {$code == 1 ? 0 : 1}] "pin QB renamed QX: [join [split [string trim $out] \n] {; }]"
