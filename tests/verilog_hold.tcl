#!/usr/bin/env tclsh
# verilog_hold.tcl ?V? -- the QB hold rule of the behavioural model V (default views/array16.v): QB of a read
# is valid only until the next reset, which must come within T_QV = obra::environ e_tqv of WL rising.
# Compiles tests/cases/array16_hold_tb.v with V under Icarus (iverilog, vvp) and holds, per case of the
# testbench, its QB samples (its "FAIL" lines, its "PASS") and the model's messages:
#   a  RST 9.9 ns after WL      QB as read until the reset, no message
#   b  RST 10.1 ns after WL     QB X after T_QV, one "array16: protocol violation: QB held past t_QV" line
#   c  no RST                   QB X after T_QV and on, one such line
#   d  RST exactly 10 ns        no message (the limit passes)
#   e  RST 10.001 ns            one such line (1 ps late)
# and no other protocol violation (the reads keep the rest of the protocol). (T_QV = e_tqv itself:
# flow/verilog_check.tcl.) Prints "ok" or one line per finding and exits 1; exit 2 when it cannot run
# (iverilog or vvp missing, V does not compile). Used by tests/run.tcl and faults/verilog_hold_unflagged.tcl.
source [file join [file dirname [info script]] .. flow common.tcl]
set root $obra::root
set v [expr {[llength $argv] > 0 ? [file normalize [lindex $argv 0]] : [file join $root views array16.v]}]
set tb [file join $root tests cases array16_hold_tb.v]
foreach tool {iverilog vvp} { if {[auto_execok $tool] eq ""} { obra::die "$tool not on PATH" } }
if {![file exists $v]} { obra::die "[obra::relpath $v] missing" }
set bad {}
set work [file join $root build tests verilog_hold_[pid]]
file delete -force $work; file mkdir $work
set bin [file join $work array16_hold_tb]
lassign [obra::run iverilog -o $bin $tb $v] rc out
if {$rc} { file delete -force $work; obra::die "iverilog on [obra::relpath $v]: [lindex [split [string trim $out] \n] 0]" }
lassign [obra::run vvp $bin] rc out
file delete -force $work
# the model's messages per case
set want {a 0 b 1 c 1 d 0 e 1}
set what {a "RST 9.9 ns after WL" b "RST 10.1 ns after WL" c "no RST" d "RST exactly 10 ns after WL" e "RST 10.001 ns after WL"}
set held [dict create]; set other [dict create]; set case ""; set pass 0
foreach line [split $out \n] {
    if {[regexp {^CASE (\S+)$} $line -> case]} { dict set held $case 0; dict set other $case 0; continue }
    if {[string match "array16: protocol violation: QB held past t_QV*" $line]} {
        if {$case eq ""} { lappend bad "a 'QB held past t_QV' message before the first case: $line" } else { dict incr held $case }
    } elseif {[string match "array16: protocol violation*" $line]} {
        if {$case eq ""} { lappend bad "a protocol violation before the first case: $line" } else { dict incr other $case }
    } elseif {[string match "FAIL *" $line]} {
        lappend bad "testbench: [string range $line 5 end]"
    } elseif {[string match "PASS *" $line]} { set pass 1 }
}
foreach {c n} $want {
    if {![dict exists $held $c]} { lappend bad "case $c ([dict get $what $c]) did not run"; continue }
    if {[dict get $held $c] != $n} {
        lappend bad "case $c ([dict get $what $c]): [dict get $held $c] 'QB held past t_QV' messages from the model, want $n"
    }
    if {[dict get $other $c]} { lappend bad "case $c ([dict get $what $c]): [dict get $other $c] other protocol violations (the read keeps the protocol)" }
}
if {!$pass && ![llength [lsearch -all -glob $bad "testbench: *"]]} { lappend bad "the testbench printed no PASS: [lindex [split [string trim $out] \n] end]" }
if {[llength $bad]} { puts [join $bad \n]; exit 1 }
puts ok
