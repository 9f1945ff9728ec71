#!/usr/bin/env tclsh
# Planted fault: the NSR-SA with its reset switches swapped (NMOS gate RST across
# inverter 1, PMOS gate RSTB across inverter 2), so their charge injection drives
# regeneration instead of opposing it. Makes build/faults/swap_reset_polarity/,
# runs the no-flip bench there at tt, ss, ff and holds the results against the spec;
# the check must FAIL on row "noflip" (a false flip with 0 mV discharge).
# Exit 0 = the fault was caught.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set net [obra::read_file [file join $obra::root cells nsrsa nsrsa.spice]]
set n1 [regsub -line {^(XMR1\s+A\s+)RSTB(\s+X\s+)VDD(\s+)sg13_lv_pmos(.*)\n(XMR1N\s+A\s+)RST(\s+X\s+)VSS(\s+)sg13_lv_nmos} $net {\1RST\2VSS\3sg13_lv_nmos\4\n\5RSTB\6VDD\7sg13_lv_pmos} net]
set n2 [regsub -line {^(XMR2\s+B\s+)RST(\s+Y\s+)VSS(\s+)sg13_lv_nmos(.*)\n(XMR2P\s+B\s+)RSTB(\s+Y\s+)VDD(\s+)sg13_lv_pmos} $net {\1RSTB\2VDD\3sg13_lv_pmos\4\n\5RST\6VSS\7sg13_lv_nmos} net]
if {$n1 != 1 || $n2 != 1} { puts "FAULT-SETUP-ERROR: reset switches XMR1/XMR2 not found in nsrsa.spice"; exit 3 }
set runs {}
foreach c {tt ss ff} {
    lappend runs [list nsrsa_noflip $c -param in_rms_uv=@[file join $obra::root build results nsrsa_noise_$c.txt] -param nmarg=6]
}
obra::spec_fault swap_reset_polarity $net $runs noflip
