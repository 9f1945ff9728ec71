#!/usr/bin/env tclsh
# floating_report.tcl RESULTS OUT -- information (not a spec row): the NSR-SA threshold with the
# bitline floating, as in the column (benches/nsrsa_threshold_floating.cir), beside the spec
# row's figure with BL driven through 1 kohm (nsrsa_threshold). Exit 1 if a figure is missing.
source [file join [file dirname [info script]] common.tcl]
lassign $argv res out
if {$out eq ""} { obra::die "usage: floating_report.tcl RESULTS OUT" }
set txt "# NSR-SA threshold, BL floating (column protocol: precharge held 1.2 ns past release, read 1.3 ns after,\n"
append txt "# after a write, reset 5.5 ns from the precharge start) vs BL driven (spec row threshold). Information only; see README.\n"
append txt "# step: offset step (node D at VDD/2) after RSTB, ps; the column's precharge ends 1200 ps after RSTB.\n"
append txt [format "%-6s %16s %16s %8s %10s\n" corner "driven (mV)" "floating (mV)" ratio "step (ps)"]
set miss 0
foreach c {tt ss ff} {
    set a [file join $res nsrsa_threshold_$c.txt]; set b [file join $res nsrsa_threshold_floating_$c.txt]
    if {![file exists $a] || ![file exists $b]} { append txt "$c not run\n"; incr miss; continue }
    set d [dict get [obra::read_results $a] thr_mv]; set f [dict get [obra::read_results $b] thr_w_mv]
    set st [file join $res nsrsa_step_timing_$c.txt]
    set ts [expr {[file exists $st] ? [format %.0f [dict get [obra::read_results $st] t_step_ps]] : "-"}]
    append txt [format "%-6s %16.1f %16.1f %8.2f %10s\n" $c $d $f [expr {$f/$d}] $ts]
}
obra::write_atomic $out $txt
puts -nonewline $txt
exit [expr {$miss ? 1 : 0}]
