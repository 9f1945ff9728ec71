#!/usr/bin/env tclsh
# Planted layout fault: the NSR-SA without its p+ guard ring. Copy of build/nsrsa/nsrsa.mag
# with the p+ tie (psd, psc) of the ring's four sides erased (ring x -0.15..5.67,
# y 15.46..26.21, sides 0.30 wide; the inner VSS tap strip and the n-taps stay), written to
# build/faults/nsrsa_no_guardring/. flow/guardring.tcl on the copy must FAIL.
# Also runs the KLayout DRC (full deck) on the copy and states whether the latch-up rules
# (LU.*) fire: informational, the verdict is the guard-ring check's.
# Exit 0 = caught, 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name nsrsa_no_guardring
set dir [obra::fault_copy $name nsrsa {
foreach b {{-0.20 15.40 5.72 15.77} {-0.20 25.90 5.72 26.27} {-0.20 15.40 0.16 26.27} {5.36 15.40 5.72 26.27}} {
    box {*}$b
    erase psc
    erase psd
}
}]
set gds [file join $dir nsrsa.gds]
lassign [obra::fault_run $name [file join $obra::root flow guardring.tcl] nsrsa $gds] gcode gout
set nf [lindex [regexp -inline -line {guardring_failures (\d+)} [obra::read_file [file join $dir guardring.txt]]] 1]
lassign [obra::fault_run $name [file join $obra::root flow layout.tcl] drc nsrsa -dir $dir] code out
set r [obra::fault_report [file join $dir drc.txt]]
set lu {}
dict for {k v} $r { if {[lindex $k 0] eq "klayout" && [string match LU* [lindex $k 1]]} { lappend lu "[lindex $k 1] $v" } }
set msg "guardring.tcl [expr {$gcode ? "FAIL ($nf MOS regions not enclosed)" : "pass"}]; KLayout LU rules: [expr {[llength $lu] ? [join $lu {, }] : {none fire}}] (DRC total [dict get $r {nsrsa drc_klayout}])"
obra::fault_done $name [expr {$gcode == 1 ? 0 : 1}] $msg
