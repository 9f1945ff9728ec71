#!/usr/bin/env tclsh
# threshold_report.tcl RESULTS OUT ?CORNERS? -- the spec's threshold (the column read,
# benches/column_threshold.cir: BL floating behind the precharge on the extracted load) beside the
# amplifier alone with BL driven through 1 kohm (benches/nsrsa_threshold.cir: characterisation, not a
# pass mark). A missing result stops it with one line (exit 2), nothing written.
source [file join [file dirname [info script]] common.tcl]
lassign $argv res out corners
if {$out eq ""} { obra::die "usage: threshold_report.tcl RESULTS OUT ?CORNERS?" }
if {$corners eq ""} { set corners {tt ss ff} }
set txt "# NSR-SA threshold: column read (spec rows; BL floating, extracted CBL, flip within p_acc of WL) vs the\n"
append txt "# amplifier alone, BL driven (characterisation). step margin: precharge-off start minus the offset step\n"
append txt "# landing (node D at VDD/2). WL->QB: the column's real read of a 0 (cycle B). Results: [obra::relpath $res]\n"
append txt [format "%-8s %9s %12s %12s %8s %12s %10s %8s\n" corner "CBL fF" "after write" "after read" driven "step ps" "WL->QB ps" ratio]
set miss 0
foreach c $corners {
    set a [file join $res column_threshold_$c.txt]; set b [file join $res nsrsa_threshold_$c.txt]
    if {![file exists $a] || ![file exists $b]} { append txt "$c not run\n"; incr miss; continue }
    set r [obra::read_results $a]; set d [dict get [obra::read_results $b] thr_mv]
    set tw [expr {[dict exists $r t_wl_qb_ps] ? [format %.0f [dict get $r t_wl_qb_ps]] : "-"}]
    append txt [format "%-8s %9.1f %12.1f %12.1f %8.1f %12.0f %10s %8.2f\n" $c [dict get $r cbl_ff] [dict get $r thr_w_mv] \
        [dict get $r thr_r_mv] $d [dict get $r step_margin_ps] $tw [expr {[dict get $r thr_max_mv]/$d}]]
}
# the bitline load -30 % / +30 % at tt (information)
foreach x {0.7 1.3} {
    set f [file join $res column_threshold_cbl${x}_tt.txt]
    if {![file exists $f]} { append txt "CBL x $x at tt: not run\n"; incr miss; continue }
    set r [obra::read_results $f]
    append txt [format "tt, CBL x %s = %.1f fF: after write %.1f mV, after read %.1f mV (information)\n" $x [dict get $r cbl_ff] [dict get $r thr_w_mv] [dict get $r thr_r_mv]]
}
# a missing figure: one line, and the report is left as it was (never written in part)
if {$miss} { obra::die "threshold report [obra::relpath $out]: $miss result(s) missing in [obra::relpath $res] ([join [lsearch -all -inline [split $txt \n] {*not run*}] {; }]); nothing written" }
obra::write_atomic $out $txt
puts -nonewline $txt
