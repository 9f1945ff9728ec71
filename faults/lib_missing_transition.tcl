#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): one output-transition table of the Liberty view removed (the fall_transition of the
# RSTB -> QB5 arc in array16_ff.lib). Copies views/lib/*.lib to build/faults/lib_missing_transition/;
# tests/lib_check.tcl on the copy must report OpenSTA's warning on reading array16_ff.lib, and nothing else.
# Exit 0 = caught, 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name lib_missing_transition
set dir [obra::fault_lib_copy $name]
set lib [file join $dir array16_ff.lib]
set t [obra::read_file $lib]
set re {\n    pin \(QB5\) \{.*?related_pin : "RSTB" ;.*?(\n        fall_transition \([^)]*\) \{\s*values \([^;]*\) ;\s*\})}
if {![regexp -indices $re $t -> tab]} { obra::fault_setup_error $name "no RSTB -> QB5 fall_transition in $lib" }
set t [string replace $t {*}$tab ""]
obra::write_atomic $lib $t
lassign [obra::fault_run $name [file join $obra::root tests lib_check.tcl] $dir] code out
set lines [split [string trim $out] \n]
set hit [expr {$code == 1 && [llength $lines] == 1 && [string match "sta reading array16_ff.lib: *fall_transition*" [lindex $lines 0]]}]
obra::fault_done $name [expr {$hit ? 0 : 1}] "RSTB -> QB5 fall_transition removed at ff; lib_check: [join $lines {; }]"
