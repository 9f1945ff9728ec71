#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): the behavioural model with a stale WL->QB delay (T_WL_QB + 100 ps) in a copy
# build/faults/verilog_delay/array16.v; flow/verilog_check.tcl must report it. Exit 0 = caught.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name verilog_delay
set v [obra::read_file [file join $obra::root views array16.v]]
if {![regexp {parameter\s+T_WL_QB\s*=\s*(\d+)} $v -> d]} { obra::fault_setup_error $name "no T_WL_QB in views/array16.v" }
regsub {(parameter\s+T_WL_QB\s*=\s*)\d+} $v "\\1[expr {$d + 100}]" v
set dir [file join $obra::root build faults $name]
file mkdir $dir
obra::write_atomic [file join $dir array16.v] $v
lassign [obra::fault_run $name [file join $obra::root flow verilog_check.tcl] [file join $dir array16.v]] code out
obra::fault_done $name [expr {$code == 1 ? 0 : 1}] "T_WL_QB $d -> [expr {$d + 100}] ps: [lindex [split $out \n] 0]"
