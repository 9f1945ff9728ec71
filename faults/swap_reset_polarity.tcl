#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): the NSR-SA with its reset switches swapped (NMOS gate RST across
# inverter 1, PMOS gate RSTB across inverter 2), so their charge injection drives
# regeneration instead of opposing it. Makes build/faults/swap_reset_polarity/,
# runs the polarity bench there at tt, ss, ff: the polarity row must FAIL at all three.
# Exit 0 = the fault was caught.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set net [obra::read_file [file join $obra::root cells nsrsa nsrsa.spice]]
set n1 [regsub -line {^(XMR1\s+A\s+)RSTB(\s+X\s+)VDD(\s+)sg13_lv_pmos(.*)\n(XMR1N\s+A\s+)RST(\s+X\s+)VSS(\s+)sg13_lv_nmos} $net "\\1RST\\2VSS\\3sg13_lv_nmos\\4\n\\5RSTB\\6VDD\\7sg13_lv_pmos" net]
set n2 [regsub -line {^(XMR2\s+B\s+)RST(\s+Y\s+)VSS(\s+)sg13_lv_nmos(.*)\n(XMR2P\s+B\s+)RSTB(\s+Y\s+)VDD(\s+)sg13_lv_pmos} $net "\\1RSTB\\2VDD\\3sg13_lv_pmos\\4\n\\5RST\\6VSS\\7sg13_lv_nmos" net]
if {$n1 != 1 || $n2 != 1} { puts "FAULT-SETUP-ERROR: reset switches XMR1/XMR2 not found in nsrsa.spice"; exit 3 }
# the polarity row: with the offset step disabled (flow/no_step.tcl), the injection-only threshold
# must turn negative (a flip without discharge) at every one of tt, ss, ff
set dir [file join $obra::root build faults swap_reset_polarity]
file delete -force $dir; file mkdir $dir
set bad [file join $dir nsrsa.spice]
obra::write_atomic $bad $net
set ns [file join $dir nsrsa_nostep.spice]
if {[catch {exec tclsh [file join $obra::root flow no_step.tcl] $bad $ns} e]} { obra::fault_setup_error swap_reset_polarity $e }
set res [file join $dir results]; file mkdir $res
foreach c {tt ss ff} {
    if {[catch {exec tclsh [file join $obra::root flow bench.tcl] nsrsa_polarity $c -netlist $ns -tag swap_reset_polarity \
            -out [file join $res nsrsa_polarity_$c.txt]} e]} { obra::fault_setup_error swap_reset_polarity $e }
}
# hold them against the table: the polarity row must FAIL at all three corners
set msg {}; set caught 1
foreach c {tt ss ff} {
    set v [dict get [obra::read_results [file join $res nsrsa_polarity_$c.txt]] thr_inj_mv]
    lappend msg "$c [format %.1f $v] mV"
}
set rc [catch {exec tclsh [file join $obra::root spec check.tcl] -results $res -notmet "" -title "fault swap_reset_polarity" \
    -out [file join $dir spec.txt]} out]
set line [lsearch -inline -regexp [split $out \n] {^polarity\s}]
foreach c {tt ss ff} {
    set v [dict get [obra::read_results [file join $res nsrsa_polarity_$c.txt]] thr_inj_mv]
    if {$v >= 0} { set caught 0 }
}
if {![string match "*FAIL*" $line]} { set caught 0 }
obra::fault_done swap_reset_polarity [expr {$caught ? 0 : 1}] "injection-only threshold [join $msg {, }]; spec row: $line"
