#!/usr/bin/env tclsh
# Planted fault: the tt Liberty view of array16 with the direction of pin Q0 (latch-SA output)
# turned to input in a copy build/faults/views_lib_direction/array16_tt.lib; flow/views_check.tcl
# pins must report the direction. Exit 0 = caught.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name views_lib_direction
set lib [obra::read_file [file join $obra::root views lib array16_tt.lib]]
set n [regsub {(pin \(Q0\) \{\s*direction : )output} $lib {\1input} lib]
if {$n != 1} { obra::fault_setup_error $name "pin (Q0) with direction output not found in views/lib/array16_tt.lib" }
set dir [file join $obra::root build faults $name]
file mkdir $dir
obra::write_atomic [file join $dir array16_tt.lib] $lib
lassign [obra::fault_run $name [file join $obra::root flow views_check.tcl] pins -lib [file join $dir array16_tt.lib]] code out
obra::fault_done $name [expr {$code == 1 ? 0 : 1}] "Liberty pin Q0 output -> input: [join [split [string trim $out] \n] {; }]"
