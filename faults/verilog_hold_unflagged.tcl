#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): the behavioural model without its QB hold check (the next reset within
# T_QV = e_tqv of WL rising): in a copy build/faults/verilog_hold_unflagged/array16.v the flag of a read held past
# T_QV is tied off ('assign qv_bad = 1'b0;'), so a late or missing reset leaves QB as read and prints nothing.
# tests/verilog_hold.tcl on the copy must report it: the late (10.1 ns), missing and 1 ps late resets (cases b,
# c, e) unflagged, and nothing about the resets in time (cases a, d). Exit 0 = caught.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name verilog_hold_unflagged
set bad [obra::fault_edit $name [file join $obra::root views array16.v] {(assign\s+qv_bad\s*=\s*)[^;]+;} {\11'b0;} 1]
lassign [obra::fault_run $name [file join $obra::root tests verilog_hold.tcl] $bad] code out
set lines [split [string trim $out] \n]
set late [llength [lsearch -all -regexp $lines {^case [bce] .*'QB held past t_QV' messages from the model, want 1$}]]
set intime [llength [lsearch -all -regexp $lines {^(testbench: )?case [ad]\M}]]
set hit [expr {$code == 1 && $late == 3 && $intime == 0}]
obra::fault_done $name [expr {$hit ? 0 : 1}] "QB hold check tied off: verilog_hold: [join $lines {; }]"
