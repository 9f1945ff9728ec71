#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): a key device mis-sized in the version-2 NSR-SA (cells/nsrsa2, issue 49) --
# inverter 1 (XM1/XM2) at half width (0.15/0.3 um), as faults/nsrsa_inv1_weak.tcl plants it in cells/nsrsa.
# Makes build/faults/nsrsa2_inv1_weak/: the faulty copy of nsrsa2.spice, its wiring estimate (flow/wire_est.tcl
# on today's extraction, subckt renamed nsrsa, as the v2 stage makes it), then the column read
# (column_threshold) at ss_cold (ss, 1.08 V, -40 C) on the extracted bitline load
# (build/results_post/bitcell_blcap_ss_cold.txt) with the v2 stage's netlists (the other cells' extractions and
# the faulty estimate). Held against the spec (-result-stage v2, no not-met list, column ss_cold under the ss
# rows, rows threshold and threshold_write): caught when row "threshold_write" FAILs. Both rows are printed.
# Exit 0 = caught, 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name nsrsa2_inv1_weak
set net [obra::read_file [file join $obra::root cells nsrsa2 nsrsa2.spice]]
set n1 [regsub -line {^(XM1\s+X\s+A\s+VSS\s+VSS\s+sg13_lv_nmos\s+w=)0\.3u} $net {\10.15u} net]
set n2 [regsub -line {^(XM2\s+X\s+A\s+VDD\s+VDD\s+sg13_lv_pmos\s+w=)0\.6u} $net {\10.3u} net]
if {$n1 != 1 || $n2 != 1} { obra::fault_setup_error $name "XM1 w=0.3u / XM2 w=0.6u not found in cells/nsrsa2/nsrsa2.spice" }
# the faulty copy and its wiring estimate (subckt renamed nsrsa)
lassign [obra::v2_fault_copy $name $net] dir est
# the v2 stage's netlists: the other cells' extractions, then the faulty estimate
set nets {}
foreach c {bitcell bitcell8t precharge rblpre wdrv latchsa} {
    set f [file join $obra::root build $c ${c}_pex.spice]
    if {![file exists $f]} { obra::fault_setup_error $name "[obra::relpath $f] missing" }
    lappend nets $f
}
lappend nets $est
set bl [file join $obra::root build results_post bitcell_blcap_ss_cold.txt]
if {![file exists $bl]} { obra::fault_setup_error $name "[obra::relpath $bl] missing (the extracted bitline load)" }
set res [file join $dir results]; file mkdir $res
set out [file join $res column_threshold_ss_cold.txt]
if {[catch {exec tclsh [file join $obra::root flow bench.tcl] column_threshold ss_cold -param cbl=@$bl -param clk=@$bl \
        -param icell=@$bl -netlist [join $nets ,] -tag $name -out $out} e]} { obra::fault_setup_error $name $e }
set r [obra::read_results $out]
foreach k {thr_w_mv thr_r_mv} { if {![dict exists $r $k]} { obra::fault_setup_error $name "no $k in [obra::relpath $out]" } }
set rc [catch {exec tclsh [file join $obra::root spec check.tcl] -results $res -result-stage v2 -stage pre -notmet "" \
    -cols ss_cold:ss -rows {threshold threshold_write} -title "fault $name" -out [file join $dir spec.txt]} o]
set lw [lsearch -inline -regexp [split $o \n] {^threshold_write\s}]
set lr [lsearch -inline -regexp [split $o \n] {^threshold\s}]
if {$lw eq "" || $lr eq ""} { obra::fault_setup_error $name "spec/check.tcl printed no threshold/threshold_write row: [lindex [split $o \n] end]" }
set tidy {apply {{l} {regsub -all {\s+} [string trim $l] { }}}}
obra::fault_done $name [expr {$rc && [string match *FAIL* $lw] ? 0 : 1}] \
    "ss_cold read after a write [format %.1f [dict get $r thr_w_mv]] mV, after a read [format %.1f [dict get $r thr_r_mv]] mV (limit 60..120); spec rows: [{*}$tidy $lw] / [{*}$tidy $lr]"
