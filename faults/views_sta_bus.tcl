#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): the blackbox stub of array16 with its word lines as a bus (WL0..WL15 ->
# input wire [15:0] WL, the naming the Verilog once had) in a copy build/faults/views_sta_bus/array16.v;
# flow/views_check.tcl link (OpenSTA, a top instantiating array16 by the stub's port names, against
# the tt Liberty) must report the port OpenSTA does not find. Exit 0 = caught.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name views_sta_bus
set v [obra::read_file [file join $obra::root views blackbox array16.v]]
set n [regsub {input\s+wire\s+WL0, WL1, [^\n]*WL15,} $v {input  wire [15:0] WL,} v]
if {$n != 1} { obra::fault_setup_error $name "the WL0..WL15 port line not found in views/blackbox/array16.v" }
set dir [file join $obra::root build faults $name]
file mkdir $dir
obra::write_atomic [file join $dir array16.v] $v
lassign [obra::fault_run $name [file join $obra::root flow views_check.tcl] link -v [file join $dir array16.v] \
    -lib [file join $obra::root views lib array16_tt.lib] -work [file join $dir sta]] code out
obra::fault_done $name [expr {$code == 1 ? 0 : 1}] "stub word lines as a bus WL\[15:0\]: [lindex [split [string trim $out] \n] 0]"
