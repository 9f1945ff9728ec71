#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): the blackbox stub of array16 with one port renamed (QB3 -> QB3X) in a copy
# build/faults/views_verilog_port_renamed/array16.v; flow/views_check.tcl pins must report that the
# Verilog view no longer names the subckt's pins. Exit 0 = caught.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name views_verilog_port_renamed
set bad [obra::fault_edit $name [file join $obra::root views blackbox array16.v] {\mQB3\M} {QB3X} 1]
lassign [obra::fault_run $name [file join $obra::root flow views_check.tcl] pins -v $bad] code out
obra::fault_done $name [expr {$code == 1 ? 0 : 1}] "stub port QB3 renamed QB3X: [join [split [string trim $out] \n] {; }]"
