#!/usr/bin/env tclsh
# verilog_check.tcl ?V? ?RESULTS? -- the delays typed into the behavioural model (views/array16.v)
# equal the extracted column at tt: T_WL_QB = t_wl_qb_ps of RESULTS/column_threshold_tt.txt (the spec's
# read of a 0: BL on the extracted load, the protocol) and T_SAE_Q = t_latch_ps - tsae of
# RESULTS/column_read_tt.txt (default build/results_post), to 1 ps; T_RST_MIN and T_RSTB_WL equal the
# column protocol (obra::protocol p_rst, p_rw), T_QV the QB hold rule (obra::environ e_tqv: the next reset
# within e_tqv of WL rising). Prints one line; exit 0 when
# they agree, 1 when not (update the parameters from the printed figures).
source [file join [file dirname [info script]] common.tcl]
set v   [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $obra::root views array16.v]}]
set res [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $obra::root build results_post]}]
set f [file join $res column_read_tt.txt]
if {![file exists $f]} { obra::die "$f missing (run: make post-sim)" }
set r [obra::read_results $f]
set fq [file join $res column_threshold_tt.txt]
if {![file exists $fq]} { obra::die "$fq missing (run: make post-sim)" }
set rq [obra::read_results $fq]
set h [open $f]; set head [gets $h]; close $h
set tsae 500
if {[regexp {params=.*\mtsae (\S+)} $head -> x]} { set tsae [expr {[string map {n e-9 p e-12} $x]*1e12}] }
set h [open $v]; set t [read $h]; close $h
set bad {}
# the protocol minima equal the column protocol the benches run (obra::protocol: p_rst, p_rw)
foreach {p want src} [list T_WL_QB [dict get $rq t_wl_qb_ps] "the extracted column" \
        T_SAE_Q [expr {[dict get $r t_latch_ps] - $tsae}] "the extracted column" \
        T_RST_MIN [expr {[dict get $obra::protocol p_rst]*1e12}] "the protocol (p_rst)" \
        T_RSTB_WL [expr {[dict get $obra::protocol p_rw]*1e12}] "the protocol (p_rw)" \
        T_QV [expr {[dict get $obra::environ e_tqv]*1e12}] "the QB hold rule (obra::environ e_tqv)"] {
    if {![regexp "parameter\\s+$p\\s*=\\s*(\\d+)" $t -> got]} { lappend bad "$p not in $v"; continue }
    if {abs($got - $want) > 1.0} { lappend bad "$p = $got ps in [file tail $v], $src says [format %.0f $want] ps" }
}
if {[llength $bad]} { puts [join $bad "; "]; exit 1 }
puts "verilog_check: T_WL_QB and T_SAE_Q of [file tail $v] equal column_threshold_tt / column_read_tt ([file tail $res]), T_RST_MIN and T_RSTB_WL the protocol, T_QV e_tqv"
