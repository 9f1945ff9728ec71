#!/usr/bin/env tclsh
# no_step.tcl IN OUT -- a copy of an nsrsa netlist (schematic or extraction) with the offset step
# disabled: the delay chain is frozen, so neither D (CK's bottom plate) nor D1 moves and nothing of
# the step chain couples onto A (CK, its parasitics, and the D1 stub that cancels D-A in the layout).
# The gate of the first delay inverter (MD1/MD2: the transistors with D1 on a source/drain and RSTB on
# the gate) goes to VDD: D1 sits low (the output stage M6/M9 enabled), D high, from the start. What is
# left of the threshold is the reset switches' charge injection and kick-back, the polarity the paper
# sets against regeneration (benches/nsrsa_polarity.cir). Stops with one line unless exactly two such
# transistors are found.
source [file join [file dirname [info script]] common.tcl]
lassign $argv in out
if {$out eq ""} { obra::die "usage: no_step.tcl IN OUT" }
if {![file readable $in]} { obra::die "netlist $in not found" }
set h [open $in]; set lines [split [read $h] \n]; close $h
set n 0; set res {}
set isnet {apply {{net x} {regexp "^${net}(\\.\[tn\]\\d+)?\$" $x}}}
foreach l $lines {
    if {[regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos.*)$} $l -> name d g s b rest]} {
        if {[{*}$isnet RSTB $g] && ([{*}$isnet D1 $d] || [{*}$isnet D1 $s])} {
            incr n
            set l "$name $d VDD $s $b $rest"
        }
    }
    lappend res $l
}
if {$n != 2} { obra::die "$in: $n transistors drive D1 from RSTB (want 2: MD1, MD2)" }
obra::write_atomic $out [join $res \n]
