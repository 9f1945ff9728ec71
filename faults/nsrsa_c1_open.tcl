#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted layout fault): C1 open. Copy of build/nsrsa/nsrsa.mag with the metal5 tab and via4 that
# tie the BL bottom plate of all 15 C1 units to the BL route (x 0.385-0.88, y 14.33-14.63)
# erased, so every C1 bottom plate floats; written to build/faults/nsrsa_c1_open/. Extracts the
# PEX of the copy (flow/layout.tcl pex -dir) and runs the threshold bench at tt on it
# (flow/bench.tcl nsrsa_threshold tt -netlist <copy>/nsrsa_pex.spice): the fault is caught when
# the threshold is undefined (thr_mv 1000: no flip within the search range) or out of 60..120 mV.
# Exit 0 = caught, 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name nsrsa_c1_open
set dir [obra::fault_copy $name nsrsa {
box 0.30 14.30 0.875 14.66
erase via4
erase metal5
}]
lassign [obra::fault_run $name [file join $obra::root flow layout.tcl] pex nsrsa -dir $dir] code out
set pex [file join $dir nsrsa_pex.spice]
set res [file join $dir nsrsa_threshold_tt.txt]
lassign [obra::fault_run $name [file join $obra::root flow bench.tcl] nsrsa_threshold tt -netlist $pex -tag _fault_c1_open -out $res] code out
set r [obra::fault_report $res]
if {![dict exists $r thr_mv]} { obra::fault_setup_error $name "no thr_mv in $res" }
set thr [dict get $r thr_mv]
set bad [expr {$thr >= 1000 || $thr < 60 || $thr > 120}]
set msg "threshold of the faulty PEX at tt: thr_mv $thr[expr {$thr >= 1000 ? " (undefined: no flip)" : ""}] (spec 60..120)"
obra::fault_done $name [expr {$bad ? 0 : 1}] $msg
