#!/usr/bin/env tclsh
# Planted fault: the blackbox stub of array16 with one port renamed (QB3 -> QB3X) in a copy
# build/faults/views_verilog_port_renamed/array16.v; flow/views_check.tcl pins must report that the
# Verilog view no longer names the subckt's pins. Exit 0 = caught.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name views_verilog_port_renamed
set v [obra::read_file [file join $obra::root views blackbox array16.v]]
set n [regsub {\mQB3\M} $v {QB3X} v]
if {$n != 1} { obra::fault_setup_error $name "port QB3 not found in views/blackbox/array16.v" }
set dir [file join $obra::root build faults $name]
file mkdir $dir
obra::write_atomic [file join $dir array16.v] $v
lassign [obra::fault_run $name [file join $obra::root flow views_check.tcl] pins -v [file join $dir array16.v]] code out
obra::fault_done $name [expr {$code == 1 ? 0 : 1}] "stub port QB3 renamed QB3X: [join [split [string trim $out] \n] {; }]"
