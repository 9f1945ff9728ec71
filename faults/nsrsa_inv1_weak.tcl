#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): a key device mis-sized in the NSR-SA schematic -- inverter 1 (M1/M2) at half
# width (0.15/0.3 um, the sizing before the reset-settling fix). Its reset then cannot pull A
# back to the trip point in t_RST after a write, and the read after a write needs too large a
# discharge. Makes build/faults/nsrsa_inv1_weak/, runs the column read (column_threshold) at ss_cold there and holds
# the results against the spec; the check must FAIL on row "threshold_write".
# Exit 0 = the fault was caught.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set net [obra::read_file [file join $obra::root cells nsrsa nsrsa.spice]]
set n1 [regsub -line {^(XM1\s+X\s+A\s+VSS\s+VSS\s+sg13_lv_nmos\s+w=)0\.3u} $net {\10.15u} net]
set n2 [regsub -line {^(XM2\s+X\s+A\s+VDD\s+VDD\s+sg13_lv_pmos\s+w=)0\.6u} $net {\10.3u} net]
if {$n1 != 1 || $n2 != 1} { puts "FAULT-SETUP-ERROR: XM1 w=0.3u / XM2 w=0.6u not found in nsrsa.spice"; exit 3 }
# held at ss_cold (ss, 1.08 V, -40 C) under the ss rows: with the 10 ns reset the halved inverter still
# re-settles A at ss (102 mV), but at ss_cold its weak-inversion gm leaves the read after a write at ~124 mV
obra::spec_fault nsrsa_inv1_weak $net [list [list column_threshold ss_cold -param cbl=@[file join $obra::root build results_post bitcell_blcap_ss_cold.txt] -param clk=@[file join $obra::root build results_post bitcell_blcap_ss_cold.txt] -param icell=@[file join $obra::root build results_post bitcell_blcap_ss_cold.txt]]] threshold_write [list -cols ss_cold:ss -notmet ""]
