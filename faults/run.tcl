#!/usr/bin/env tclsh
# run.tcl -- run every planted fault (faults/*.tcl but this one); each exits 0 when its
# check caught the fault. Prints one line per fault, in name order, and exits 1 if any was missed.
# The faults are independent (each writes its own build/faults/NAME/ and bench run folder), so
# they run OBRA_JOBS (default: the number of cores) at a time.
set here [file dirname [file normalize [info script]]]
set jobs [expr {[info exists ::env(OBRA_JOBS)] ? $::env(OBRA_JOBS) : 0}]
if {![string is integer -strict $jobs] || $jobs < 1} {
    if {[catch {exec nproc} jobs] || ![string is integer -strict $jobs]} { set jobs 2 }
}
set todo {}
foreach f [lsort [glob [file join $here *.tcl]]] {
    if {[file tail $f] eq "run.tcl"} continue
    lappend todo $f
}
set miss 0
set running {}
proc finish {} {
    global running miss
    set running [lassign $running pair]
    lassign $pair f ch
    set out [read $ch]
    set rc [catch {close $ch}]
    puts [string trimright $out]
    if {$rc} { incr miss; puts "FAULT MISSED: [file rootname [file tail $f]]" }
}
foreach f $todo {
    if {[llength $running] >= $jobs} finish
    lappend running [list $f [open |[list tclsh $f 2>@1] r]]
}
while {[llength $running]} finish
exit [expr {$miss ? 1 : 0}]
