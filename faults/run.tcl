#!/usr/bin/env tclsh
# run.tcl -- run every planted fault (faults/*.tcl but this one); each exits 0 when its
# check caught the fault. Prints one line per fault and exits 1 if any was missed.
set here [file dirname [file normalize [info script]]]
set miss 0
foreach f [lsort [glob [file join $here *.tcl]]] {
    if {[file tail $f] eq "run.tcl"} continue
    # faults on the array16 layout are skipped when OBRA_TEST_ARRAY is set to other than 1
    # (make test without TEST_ARRAY=1); make faults runs them all
    if {[info exists ::env(OBRA_TEST_ARRAY)] && $::env(OBRA_TEST_ARRAY) ne "1"
        && [string match "*# needs: array16 layout*" [read [set h [open $f]]][close $h]]} continue
    set rc [catch {exec tclsh $f 2>@1} out]
    puts $out
    if {$rc} { incr miss; puts "FAULT MISSED: [file rootname [file tail $f]]" }
}
exit [expr {$miss ? 1 : 0}]
