#!/usr/bin/env tclsh
# Planted fault: the NSR-SA with its reset switches swapped (NMOS gate RST across
# inverter 1, PMOS gate RSTB across inverter 2), so their charge injection drives
# regeneration instead of opposing it. Makes build/faults/swap_reset_polarity/,
# runs the no-flip bench there at tt, ss, ff and holds the results against the spec;
# the check must FAIL on row "noflip" (a false flip with 0 mV discharge).
# Exit 0 = the fault was caught.
source [file join [file dirname [info script]] .. flow ngspice.tcl]
set dir [file join $obra::root build faults swap_reset_polarity]
file delete -force $dir; file mkdir $dir
set f [open [file join $obra::root cells nsrsa nsrsa.spice]]; set net [read $f]; close $f
set n1 [regsub -line {^(XMR1\s+A\s+)RSTB(\s+X\s+)VDD(\s+)sg13_lv_pmos(.*)\n(XMR1N\s+A\s+)RST(\s+X\s+)VSS(\s+)sg13_lv_nmos} $net {\1RST\2VSS\3sg13_lv_nmos\4\n\5RSTB\6VDD\7sg13_lv_pmos} net]
set n2 [regsub -line {^(XMR2\s+B\s+)RST(\s+Y\s+)VSS(\s+)sg13_lv_nmos(.*)\n(XMR2P\s+B\s+)RSTB(\s+Y\s+)VDD(\s+)sg13_lv_pmos} $net {\1RSTB\2VDD\3sg13_lv_pmos\4\n\5RST\6VSS\7sg13_lv_nmos} net]
if {$n1 != 1 || $n2 != 1} { puts "FAULT-SETUP-ERROR: reset switches XMR1/XMR2 not found in nsrsa.spice"; exit 3 }
set bad [file join $dir nsrsa.spice]
obra::write_atomic $bad $net
set res [file join $dir results]
file mkdir $res
# the fault's own figures for the rows it must break; other rows keep the good figures
foreach g [glob -nocomplain [file join $obra::root build results *.txt]] { file copy -force $g $res }
foreach c {tt ss ff} {
    set noise [file join $obra::root build results nsrsa_noise_$c.txt]
    if {[catch {exec tclsh [file join $obra::root flow bench.tcl] nsrsa_noflip $c -netlist $bad -tag swap \
        -param in_rms_uv=@$noise -param nmarg=6 -out [file join $res nsrsa_noflip_$c.txt]} e]} {
        puts "FAULT-SETUP-ERROR: $e"; exit 3
    }
}
set rc [catch {exec tclsh [file join $obra::root spec check.tcl] -results $res -title "fault swap_reset_polarity" -out [file join $dir spec.txt]} out]
set line [lsearch -inline -regexp [split $out \n] {^noflip\s}]
puts "swap_reset_polarity: $line"
if {$rc && [string match *FAIL $line]} { puts "swap_reset_polarity: caught by spec row noflip"; exit 0 }
puts "swap_reset_polarity: NOT caught"; exit 1
