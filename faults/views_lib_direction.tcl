#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): the tt Liberty view of array16 with the direction of pin Q0 (latch-SA output)
# turned to input in a copy build/faults/views_lib_direction/array16_tt.lib; flow/views_check.tcl
# pins must report the direction. Exit 0 = caught.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name views_lib_direction
set bad [obra::fault_edit $name [file join $obra::root views lib array16_tt.lib] {(pin \(Q0\) \{\s*direction : )output} {\1input} 1]
lassign [obra::fault_run $name [file join $obra::root flow views_check.tcl] pins -lib $bad] code out
obra::fault_done $name [expr {$code == 1 ? 0 : 1}] "Liberty pin Q0 output -> input: [join [split [string trim $out] \n] {; }]"
