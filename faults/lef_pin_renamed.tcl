#!/usr/bin/env tclsh
# Planted fault: the NSR-SA's abstract view with its output pin renamed (QB -> QX) in a copy
# build/faults/lef_pin_renamed/nsrsa.lef; flow/lef_check.tcl must report it. Exit 0 = caught.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name lef_pin_renamed
set lef [obra::read_file [file join $obra::root views lef nsrsa.lef]]
set n [regsub -all -line {^(\s*(PIN|END)\s+)QB\s*$} $lef {\1QX} lef]
if {$n != 2} { obra::fault_setup_error $name "PIN QB / END QB not found in views/lef/nsrsa.lef" }
set dir [file join $obra::root build faults $name]
file mkdir $dir
obra::write_atomic [file join $dir nsrsa.lef] $lef
lassign [obra::fault_run $name [file join $obra::root flow lef_check.tcl] -lef $dir nsrsa] code out
obra::fault_done $name [expr {$code == 1 ? 0 : 1}] "pin QB renamed QX: [join [split [string trim $out] \n] {; }]"
