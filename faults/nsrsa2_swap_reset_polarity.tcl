#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): the version-2 NSR-SA (cells/nsrsa2, issue 49) with its reset switches
# swapped, as faults/swap_reset_polarity.tcl swaps them in cells/nsrsa: NMOS gate RST across inverter 1 (A-X),
# PMOS gate RSTB across inverter 2 (B-Y), so their charge injection drives regeneration instead of opposing it.
# Makes build/faults/nsrsa2_swap_reset_polarity/: the faulty copy of nsrsa2.spice, its wiring estimate
# (flow/wire_est.tcl on today's extraction, subckt renamed nsrsa, as the v2 stage makes it), the estimate
# with the offset step disabled (flow/no_step.tcl), and the polarity bench on it at the seven corners.
# Caught when spec/check.tcl (-result-stage v2, no not-met list) prints the polarity row FAIL both with the
# table's columns (tt ss ff) and with the extra columns (fs sf ss_cold:ss ff_hot:ff), and the injection-only
# threshold is negative at every corner. Exit 0 = caught, 1 = missed, 3 = setup error.
# (An earlier nsrsa2 with M8 at 2.0 um read -99.9 mV at ss_cold unfaulted: its output NOR tripped above Y's reset
# level with D1 low in the no-step copy. The cell's M8 of 3.0 um fixed it; reports/spec_nsrsa2.txt holds the
# unfaulted polarity row at every corner.)
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name nsrsa2_swap_reset_polarity
set net [obra::read_file [file join $obra::root cells nsrsa2 nsrsa2.spice]]
set n1 [regsub -line {^(XMR1\s+A\s+)RSTB(\s+X\s+)VDD(\s+)sg13_lv_pmos(.*)\n(XMR1N\s+A\s+)RST(\s+X\s+)VSS(\s+)sg13_lv_nmos} $net "\\1RST\\2VSS\\3sg13_lv_nmos\\4\n\\5RSTB\\6VDD\\7sg13_lv_pmos" net]
set n2 [regsub -line {^(XMR2\s+B\s+)RST(\s+Y\s+)VSS(\s+)sg13_lv_nmos(.*)\n(XMR2P\s+B\s+)RSTB(\s+Y\s+)VDD(\s+)sg13_lv_pmos} $net "\\1RSTB\\2VDD\\3sg13_lv_pmos\\4\n\\5RST\\6VSS\\7sg13_lv_nmos" net]
if {$n1 != 1 || $n2 != 1} { obra::fault_setup_error $name "reset switches XMR1/XMR1N, XMR2/XMR2P not found in cells/nsrsa2/nsrsa2.spice" }
# the faulty copy and its wiring estimate (subckt renamed nsrsa), then the offset step disabled in it
lassign [obra::v2_fault_copy $name $net] dir est
set ns [file join $dir nostep.spice]
if {[catch {exec tclsh [file join $obra::root flow no_step.tcl] $est $ns} e]} { obra::fault_setup_error $name "no_step.tcl: $e" }
set corners {tt ss ff fs sf ss_cold ff_hot}
set res [file join $dir results]; file mkdir $res
foreach c $corners {
    if {[catch {exec tclsh [file join $obra::root flow bench.tcl] nsrsa_polarity $c -netlist $ns -tag $name \
            -out [file join $res nsrsa_polarity_$c.txt]} e]} { obra::fault_setup_error $name $e }
}
# the figures: every corner's injection-only threshold must be negative (a flip without discharge)
set msg {}; set caught 1; set nonneg {}
foreach c $corners {
    set r [obra::read_results [file join $res nsrsa_polarity_$c.txt]]
    if {![dict exists $r thr_inj_mv]} { obra::fault_setup_error $name "no thr_inj_mv in nsrsa_polarity_$c.txt" }
    set v [dict get $r thr_inj_mv]
    lappend msg "$c [format %.1f $v]"
    if {$v >= 0} { set caught 0; lappend nonneg $c }
}
# the table held on the polarity row alone: the table's columns, then the extra corners under their base rows
set rows {}
foreach {tag cols} {main {} xc {fs sf ss_cold:ss ff_hot:ff}} {
    set ca [expr {[llength $cols] ? [list -cols $cols] : {}}]
    set rc [catch {exec tclsh [file join $obra::root spec check.tcl] -results $res -result-stage v2 -stage pre -notmet "" \
        -rows polarity {*}$ca -title "fault $name" -out [file join $dir spec_$tag.txt]} out]
    set line [lsearch -inline -regexp [split $out \n] {^polarity\s}]
    if {$line eq ""} { obra::fault_setup_error $name "spec/check.tcl printed no polarity row: [lindex [split $out \n] end]" }
    if {!$rc || ![string match *FAIL* $line]} { set caught 0 }
    lappend rows [regsub -all {\s+} [string trim $line] { }]
}
obra::fault_done $name [expr {$caught ? 0 : 1}] "injection-only threshold (mV) [join $msg {, }][expr {[llength $nonneg] ? " (not negative: $nonneg)" : ""}]; spec rows: [join $rows { / }]"
