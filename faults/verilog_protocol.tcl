#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): the behavioural model with the old 5.5 ns reset minimum (T_RST_MIN 10000 -> 5500 ps)
# in a copy build/faults/verilog_protocol/array16.v; flow/verilog_check.tcl must report that it no
# longer equals the column protocol (obra::protocol p_rst). Exit 0 = caught.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name verilog_protocol
set bad [obra::fault_edit $name [file join $obra::root views array16.v] {(parameter\s+T_RST_MIN\s*=\s*)\d+} {\15500} 1]
lassign [obra::fault_run $name [file join $obra::root flow verilog_check.tcl] $bad] code out
obra::fault_done $name [expr {$code == 1 ? 0 : 1}] "T_RST_MIN -> 5500 ps: [lindex [split $out \n] 0]"
