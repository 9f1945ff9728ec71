#!/usr/bin/env tclsh
# no_step.tcl IN OUT -- a copy of an nsrsa netlist (schematic or extraction) with the offset step
# disabled: the bottom plate of CK (the cap_cmim between A and the delay node D) tied to VSS instead
# of D. What is left of the threshold is the reset switches' charge injection (and kick-back), the
# polarity the paper sets against regeneration (benches/nsrsa_polarity.cir). Stops with one line
# unless exactly one cap_cmim touches D.
source [file join [file dirname [info script]] common.tcl]
lassign $argv in out
if {$out eq ""} { obra::die "usage: no_step.tcl IN OUT" }
if {![file readable $in]} { obra::die "netlist $in not found" }
set h [open $in]; set lines [split [read $h] \n]; close $h
set n 0; set res {}
foreach l $lines {
    if {[regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(cap_cmim.*)$} $l -> name p m rest]} {
        set isd {apply {{x} {regexp {^D(\.[tn]\d+)?$} $x}}}
        if {[{*}$isd $p] || [{*}$isd $m]} {
            incr n
            if {[{*}$isd $p]} { set p VSS }
            if {[{*}$isd $m]} { set m VSS }
            set l "$name $p $m $rest"
        }
    }
    lappend res $l
}
if {$n != 1} { obra::die "$in: $n cap_cmim on node D (want exactly 1: CK)" }
obra::write_atomic $out [join $res \n]
