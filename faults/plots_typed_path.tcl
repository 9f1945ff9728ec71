#!/usr/bin/env tclsh
# Planted fault, a deliberate test bug: a copy of flow/plots.tcl that reads each butterfly table by a typed
# run-folder path (build/runs/bitcell_butterfly_<corner>_pre/butterfly.txt) instead of the folder its result
# names; run folders carry a hash of their inputs, so that path does not exist. An unaltered copy runs
# beside it on the same results (build/results) and must write its plots; the planted copy must stop with
# an error and write no butterfly plot. Exit 0 = caught (the main job's plots step fails on a wrong path).
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name plots_typed_path
set src [obra::read_file [file join $obra::root flow plots.tcl]]
set bad $src
set n [regsub {\[obra::result_rundir \$bres butterfly\.txt\]} $bad {[file join $obra::root build runs bitcell_butterfly_${c}_pre butterfly.txt]} bad]
if {$n != 1} { obra::fault_setup_error $name "the butterfly table's read (obra::result_rundir \$bres butterfly.txt) not found once in flow/plots.tcl" }
set dir [file join $obra::root build faults $name]
file delete -force $dir
set rc {}
foreach {kind text} [list good $src bad $bad] {
    set d [file join $dir $kind]; file mkdir $d
    obra::write_atomic [file join $d plots.tcl] $text
    # the copy sources plot.tcl beside itself: the project's own
    obra::write_atomic [file join $d plot.tcl] "source [list [file join $obra::root flow plot.tcl]]\n"
    lassign [obra::run tclsh [file join $d plots.tcl] -results [file join $obra::root build results] -out [file join $d out]] code out
    dict set rc $kind [list $code [lindex [split [string trim $out] \n] 0] [llength [glob -nocomplain [file join $d out butterfly_*.png]]]]
}
lassign [dict get $rc good] gc gout gn
lassign [dict get $rc bad] bc bout bn
if {$gc != 0 || $gn != 6} { obra::fault_setup_error $name "the unaltered copy did not write its 6 butterfly plots (exit $gc, $gn written): $gout" }
obra::fault_done $name [expr {$bc != 0 && $bn == 0 ? 0 : 1}] "plots.tcl reading build/runs/bitcell_butterfly_<c>_pre: exit $bc, $bn butterfly plots: [string range $bout 0 120]"
