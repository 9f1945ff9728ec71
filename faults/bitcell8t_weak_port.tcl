#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): the 8T cell's read port with a mis-sized device. A copy of
# cells/bitcell8t/bitcell8t.spice in build/faults/bitcell8t_weak_port/ has MR1 (the RWL device,
# drain on RBL) at W/L = 0.15/2u instead of 0.40/0.13; flow/bench.tcl runs bitcell8t_read on the
# copy at ss and ff_hot, and the check of make test (flow/bitcell8t_check.tcl: read current at ss
# > 10x the 127-cell RBL leakage at ff_hot) must FAIL on those results.
# Measured: i_read(ss) 5.06 uA against 10 x 1.66 uA at ff_hot (the long device leaks more when hot).
# The same resize of MR2 (gate QB) is NOT caught by this check: 4.29 uA against 10 x 0.334 uA (its
# leakage is MR1's): the 10x criterion only bounds the port against the leakage, not its speed.
# Exit 0 = caught (the check failed), 1 = not caught, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name bitcell8t_weak_port
set dir [file join $obra::root build faults $name]
file delete -force $dir; file mkdir [file join $dir results]
set cell [obra::read_file [file join $obra::root cells bitcell8t bitcell8t.spice]]
set n [regsub -line {^(XMR1\s+RBL\s+RWL\s+RN\s+VSS\s+sg13_lv_nmos\s+)w=\S+\s+l=\S+} $cell {\1w=0.15u l=2u} cell]
if {$n != 1} { obra::fault_setup_error $name "XMR1 RBL RWL RN VSS not found in cells/bitcell8t/bitcell8t.spice" }
set bad [file join $dir bitcell8t.spice]
obra::write_atomic $bad "* FAULT $name: MR1 W/L = 0.15/2u\n$cell"
set nets [join [list $bad [file join $obra::root cells bitcell bitcell.spice]] ,]
foreach c {ss ff_hot} {
    obra::fault_run $name [file join $obra::root flow bench.tcl] bitcell8t_read $c -netlist $nets -tag _$name \
        -out [file join $dir results bitcell8t_read_$c.txt]
}
lassign [obra::fault_run $name [file join $obra::root flow bitcell8t_check.tcl] [file join $dir results]] rc out
obra::fault_done $name [expr {$rc == 1 ? 0 : 1}] "bitcell8t check: [string trim $out]"
