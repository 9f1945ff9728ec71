#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): the behavioural model of array16 with a blocking assignment in an edge-triggered
# process (the precharge-start counter: n_pc <= ... -> n_pc = ...) in a copy
# build/faults/views_verilog_lint/array16.v; flow/views_check.tcl lint must report verilator's
# warning. Exit 0 = caught.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name views_verilog_lint
set v [obra::read_file [file join $obra::root views array16.v]]
set n [regsub {(always @\(negedge PCB\) n_pc) <= } $v {\1 = } v]
if {$n != 1} { obra::fault_setup_error $name "'always @(negedge PCB) n_pc <= ...' not found in views/array16.v" }
set dir [file join $obra::root build faults $name]
file mkdir $dir
obra::write_atomic [file join $dir array16.v] $v
lassign [obra::fault_run $name [file join $obra::root flow views_check.tcl] lint -work [file join $dir lint] [file join $dir array16.v]] code out
obra::fault_done $name [expr {$code == 1 ? 0 : 1}] "blocking assignment in a clocked process: [lindex [split [string trim $out] \n] 0]"
