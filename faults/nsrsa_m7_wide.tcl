#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted layout fault): M7 (positive-feedback NMOS, schematic W/L 0.30/0.13) drawn twice as
# wide. Copy of build/nsrsa/nsrsa.mag with the n-diffusion of M7 (gate x 1.12-1.25 on the RP1
# n row, centre y 22.36) and its source/drain ends widened from 0.30 to 0.60 um
# (box x 1.00-1.37, y 22.06-22.66), written to build/faults/nsrsa_m7_wide/. LVS of the copy
# (flow/layout.tcl lvs -dir) must give a netgen property error (W 0.6u vs 0.3u).
# Exit 0 = caught, 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name nsrsa_m7_wide
set dir [obra::fault_copy $name nsrsa {
box 1.00 22.06 1.37 22.66
paint ndiff
}]
lassign [obra::fault_run $name [file join $obra::root flow layout.tcl] lvs nsrsa -dir $dir] code out
set r [obra::fault_report [file join $dir lvs.txt]]
set np [dict get $r {nsrsa property_errors}]
set ng [dict get $r {nsrsa lvs_netgen}]; set kl [dict get $r {nsrsa lvs_klayout}]
# the property line(s) of netgen's report, for the record
set pl [lindex [regexp -all -inline -line {^.*\(delta=.*$} [obra::read_file [file join $dir netgen.out]]] 0]
set msg "LVS of the copy: netgen $ng, property errors $np [expr {$pl ne {} ? "([string trim [regsub -all {\s+} $pl { }]])" : {}}], klayout $kl"
obra::fault_done $name [expr {$np > 0 && $ng eq "mismatch" ? 0 : 1}] $msg
