#!/usr/bin/env tclsh
# Planted fault: a key device mis-sized in the NSR-SA schematic -- inverter 1 (M1/M2) at half
# width (0.15/0.3 um, the sizing before the reset-settling fix). Its reset then cannot pull A
# back to the trip point in t_RST after a write, and the read after a write needs too large a
# discharge. Makes build/faults/nsrsa_inv1_weak/, runs nsrsa_wthreshold at ss there and holds
# the results against the spec; the check must FAIL on row "threshold_write".
# Exit 0 = the fault was caught.
source [file join [file dirname [info script]] .. flow ngspice.tcl]
set dir [file join $obra::root build faults nsrsa_inv1_weak]
file delete -force $dir; file mkdir $dir
set f [open [file join $obra::root cells nsrsa nsrsa.spice]]; set net [read $f]; close $f
set n1 [regsub -line {^(XM1\s+X\s+A\s+VSS\s+VSS\s+sg13_lv_nmos\s+w=)0\.3u} $net {\10.15u} net]
set n2 [regsub -line {^(XM2\s+X\s+A\s+VDD\s+VDD\s+sg13_lv_pmos\s+w=)0\.6u} $net {\10.3u} net]
if {$n1 != 1 || $n2 != 1} { puts "FAULT-SETUP-ERROR: XM1 w=0.3u / XM2 w=0.6u not found in nsrsa.spice"; exit 3 }
set bad [file join $dir nsrsa.spice]
obra::write_atomic $bad $net
set res [file join $dir results]
file mkdir $res
# the fault's own figure for the row it must break; other rows keep the good figures
foreach g [glob -nocomplain [file join $obra::root build results *.txt]] { file copy -force $g $res }
if {[catch {exec tclsh [file join $obra::root flow bench.tcl] nsrsa_wthreshold ss -netlist $bad -tag inv1weak \
        -param trst=3n -out [file join $res nsrsa_wthreshold_ss.txt]} e]} {
    puts "FAULT-SETUP-ERROR: $e"; exit 3
}
set rc [catch {exec tclsh [file join $obra::root spec check.tcl] -results $res -title "fault nsrsa_inv1_weak" -out [file join $dir spec.txt]} out]
set line [lsearch -inline -regexp [split $out \n] {^threshold_write\s}]
puts "nsrsa_inv1_weak: $line"
if {$rc && [string match *FAIL $line]} { puts "nsrsa_inv1_weak: caught by spec row threshold_write"; exit 0 }
puts "nsrsa_inv1_weak: NOT caught"; exit 1
