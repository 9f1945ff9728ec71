#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted layout fault): X (inverter-1 output) shorted to Y (inverter-2 output) in the NSR-SA
# layout. Copy of build/nsrsa/nsrsa.mag with a metal2 strip (x 0.95-1.24, y 21.80-23.40) from
# the X jumper to the M7 gate (metal2 at x 1.185 up to y 21.89) to the Y jumper's metal2 pad
# (x 0.71-1.09, y 23.17-23.55, under the metal3 jumper at y 23.36),
# written to build/faults/nsrsa_short_xy/. LVS of the copy (flow/layout.tcl lvs -dir) must
# report a mismatch in netgen AND in KLayout.
# Exit 0 = caught (both mismatch), 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name nsrsa_short_xy
set dir [obra::fault_copy $name nsrsa {
box 0.95 21.80 1.24 23.40
paint metal2
}]
lassign [obra::fault_run $name [file join $obra::root flow layout.tcl] lvs nsrsa -dir $dir] code out
set r [obra::fault_report [file join $dir lvs.txt]]
set ng [dict get $r {nsrsa lvs_netgen}]; set kl [dict get $r {nsrsa lvs_klayout}]
set msg "LVS of the copy: netgen $ng, klayout $kl"
obra::fault_done $name [expr {$ng eq "mismatch" && $kl eq "mismatch" ? 0 : 1}] $msg
