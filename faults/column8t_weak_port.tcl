#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): a weak read port in the 8T column. A copy of cells/bitcell8t/bitcell8t.spice in
# build/faults/column8t_weak_port/ has MR1 (the RWL device, drain on RBL) at W/L = 0.15/2u instead
# of 0.40/0.13; the 8T column bench (benches/column8t_threshold.cir: read of a 0 through the port
# onto the floating, extracted RBL load) runs on the copy at ss, beside the other cells' schematics,
# over a copy of the good results, and spec/check.tcl must FAIL the 8t row 8t_wl_to_qb (RWL to QB
# <= 2000 ps): the weak port discharges RBL too slowly for the NSR-SA to flip inside the access window.
# Usage: column8t_weak_port.tcl ?DEVICE W L? (DEVICE MR1 or MR2; other sizes go to their own folder)
# Exit 0 = caught, 1 = not caught, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set dev MR1; set W 0.15u; set L 2u; set name column8t_weak_port; set sub ""
if {[llength $argv] == 3} { lassign $argv dev W L; set sub _${dev}_${W}_$L }
set dir [file join $obra::root build faults $name$sub]
file delete -force $dir; file mkdir [file join $dir results]
set cell [obra::read_file [file join $obra::root cells bitcell8t bitcell8t.spice]]
set n [regsub -line "^(X${dev}\\s+\\S+\\s+\\S+\\s+\\S+\\s+VSS\\s+sg13_lv_nmos\\s+)w=\\S+\\s+l=\\S+" $cell "\\1w=$W l=$L" cell]
if {$n != 1} { obra::fault_setup_error $name "X$dev not found in cells/bitcell8t/bitcell8t.spice" }
set bad [file join $dir bitcell8t.spice]
obra::write_atomic $bad "* FAULT $name: $dev W/L = $W/$L\n$cell"
set nets [list $bad]
foreach c {nsrsa bitcell precharge rblpre wdrv} { lappend nets [file join $obra::root cells $c $c.spice] }
# the good results, then the faulty column bench over its own
set res [file join $dir results]
foreach g [glob -nocomplain [file join $obra::root build results *.txt]] { file copy -force $g $res }
set cap [file join $obra::root build results_post bitcell8t_rblcap_ss.txt]
if {![file exists $cap]} { obra::fault_setup_error $name "$cap missing (make 8t-col or make test builds it)" }
set args {}
foreach k {cbl cblw crb_bl crb_blb icell} { lappend args -param $k=@$cap }
obra::fault_run $name [file join $obra::root flow bench.tcl] column8t_threshold ss -netlist [join $nets ,] \
    -tag _$name$sub {*}$args -out [file join $res column8t_threshold_ss.txt]
set r [obra::fault_report [file join $res column8t_threshold_ss.txt]]
set info "read0_ok [expr {[dict exists $r read0_ok] ? [dict get $r read0_ok] : "-"}], t_wl_qb_ps [expr {[dict exists $r t_wl_qb_ps] ? [dict get $r t_wl_qb_ps] : "missing"}]"
set rc [catch {exec tclsh [file join $obra::root spec check.tcl] -results $res -title "fault $name" \
    -out [file join $dir spec.txt] -notmet ""} out]
set line [lsearch -inline -regexp [split $out \n] {^8t_wl_to_qb\s}]
obra::fault_done $name [expr {$rc && [string match *FAIL $line] ? 0 : 1}] "$info; spec row: [regsub -all {\s+} $line { }]"
