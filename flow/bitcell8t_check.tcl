#!/usr/bin/env tclsh
# bitcell8t_check.tcl ?DIR? -- the 8T read port against its column's leakage: the read current at ss
# (bitcell8t_read_ss.txt: i_read_ua) must exceed 10x the RBL leakage of 127 unselected cells of the
# worst data at ff_hot (bitcell8t_read_ff_hot.txt: i_leak127_ua). DIR: a results folder (default
# build/results). Prints "ok" (exit 0) or the failing figures (exit 1); a missing, malformed or
# stale result is one line, exit 2. Used by tests/run.tcl and faults/bitcell8t_weak_port.tcl.
source [file join [file dirname [info script]] common.tcl]
set dir [expr {[llength $argv] ? [lindex $argv 0] : [file join $obra::root build results]}]
set fs [file join $dir bitcell8t_read_ss.txt]
set fh [file join $dir bitcell8t_read_ff_hot.txt]
foreach f [list $fs $fh] {
    if {![file exists $f]} { obra::die "no result $f (run: tclsh flow/bench.tcl bitcell8t_read [regsub {.*_read_(.*)\.txt$} $f {\1}])" }
    set bad [obra::stale_inputs $f]
    if {$bad ne ""} { obra::die "stale result $f: $bad (re-run its bench)" }
}
set rs [obra::read_results $fs]; set rh [obra::read_results $fh]
foreach {d k f} [list $rs i_read_ua $fs $rh i_leak127_ua $fh] {
    if {![dict exists $d $k]} { obra::die "no figure $k in $f" }
}
set ird [dict get $rs i_read_ua]; set ilk [dict get $rh i_leak127_ua]
set r [expr {$ird / $ilk}]
if {$ird > 10.0 * $ilk} { puts ok; exit 0 }
puts "i_read(ss) [format %.3g $ird] uA <= 10 x i_leak127(ff_hot) = [format %.3g [expr {10.0*$ilk}]] uA (ratio [format %.3g $r], limit > 10)"
exit 1
