#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): the latch SA's strobe delay chain shortened. A copy of cells/sastrobe/sastrobe.spice with the
# delay inverters D2 and D3 taken out (N1 drives the pre-driver B1 directly: four inversions, SAE still in
# phase with WL, earlier at ss). The weakest-cell column read at ss (benches/column_strobe.cir, wk=4) runs
# on it with the other cells' extractions (as make test's check); flow/latch_strobe_check.tcl must then fail:
# the differential at the early strobe is below the extracted latch's 3-sigma offset (taken from the good
# build/results_post/latchsa_offset_mc_ss.txt).
# Exit 0 = caught, 1 = not caught, 3 = setup error.
source [file join [file dirname [info script]] .. flow fault_lib.tcl]
set name latch_strobe_short
set root $obra::root
set dir [file join $root build faults $name]
file delete -force $dir; file mkdir [file join $dir results]
set net [obra::read_file [file join $root cells sastrobe sastrobe.spice]]
set n1 [regsub -all -line {^XD[23][NP]\s.*$} $net "" net]
set n2 [regsub -line {^(XB1N\s+N4\s+)N3(\s)} $net {\1N1\2} net]
set n3 [regsub -line {^(XB1P\s+N4\s+)N3(\s)} $net {\1N1\2} net]
if {$n1 != 4 || $n2 != 1 || $n3 != 1} { obra::fault_setup_error $name "delay stages D2/D3 or pre-driver B1 not found in sastrobe.spice" }
set bad [file join $dir sastrobe.spice]
obra::write_atomic $bad "* FAULT $name: delay stages D2, D3 removed\n$net"
set nets {}
foreach c {nsrsa bitcell precharge wdrv latchsa} { lappend nets [file join $root build $c ${c}_pex.spice] }
set off [file join $root build results_post latchsa_offset_mc_ss.txt]
set cbl [file join $root build results_post bitcell_blcap_ss.txt]
foreach f [concat [list $off $cbl] $nets] { if {![file exists $f]} { obra::fault_setup_error $name "missing $f (make latch-strobe; the extractions: make pex)" } }
file copy -force $off [file join $dir results]
lappend nets $bad
if {[catch {exec tclsh [file join $root flow bench.tcl] column_strobe ss -netlist [join $nets ,] -tag $name \
        -param cbl=@$cbl -param clk=@$cbl -param off_3s_mv=@$off -param wk=4 -param ideal=0 -param nsae_other=7 -param tmarg_f=0.15 \
        -param tsae=0.5n -out [file join $dir results column_strobe_weak_ss.txt]} e]} {
    obra::fault_setup_error $name [lindex [split $e \n] 0]
}
lassign [obra::fault_run $name [file join $root flow latch_strobe_check.tcl] [file join $dir results] ss] code out
obra::fault_done $name [expr {$code == 1 ? 0 : 1}] "check: [string trim $out]"
