#!/usr/bin/env tclsh
# column8t_report.tcl OUT -- the 8T column (issue 14, item 3) from build/results (pre) and
# build/results_post (post): the spec rows 8t_* at tt/ss/ff and at the extra corners (spec/check.tcl,
# its 8t_ lines), the MC of the threshold at every corner it ran, the RBL load and the write check.
# make 8t-col writes reports/column8t.txt. Exits 1 if a check it quotes failed on an 8t row.
source [file join [file dirname [info script]] common.tcl]
if {[llength $argv] != 1} { obra::die "usage: column8t_report.tcl OUT" }
set out [lindex $argv 0]
set pre [file join $obra::root build results]; set post [file join $obra::root build results_post]
set check [file join $obra::root spec check.tcl]
set t "# column8t: the nsrsa on the 8T read bitline (benches/column8t_threshold.cir), pre / post-layout\n"
append t "# written by flow/column8t_report.tcl (make 8t-col)\n"
set bad 0
foreach {title cols} {"tt/ss/ff" ""  "extra corners (fs, sf: tt rows; ss_cold: ss rows; ff_hot: ff rows)" "fs sf ss_cold:ss ff_hot:ff"} {
    set args [list -results $pre -post $post -stage all]
    if {$cols ne ""} { lappend args -cols $cols }
    catch {exec tclsh $check {*}$args} o
    set lines [split $o \n]
    append t "\n## spec rows 8t_*, $title\n[lindex $lines 0]\n"
    foreach l $lines {
        if {[string match "8t_*" $l]} { append t "$l\n"; if {[regexp {\|\s*FAIL} $l]} { incr bad } }
    }
}
append t "\n## threshold MC (40 samples, seed 1, cycle A: read after a write; mV)\n"
append t [format "%-8s %-22s %-22s %-10s\n" corner "mean pre / post" "sigma pre / post" "undef"]
foreach c {tt ss ff fs sf ss_cold ff_hot} {
    set cells {}
    foreach d [list $pre $post] {
        set f [file join $d column8t_threshold_mc_$c.txt]
        lappend cells [expr {[file exists $f] ? [obra::read_results $f] : {}}]
    }
    if {![dict size [lindex $cells 0]] && ![dict size [lindex $cells 1]]} continue
    set g {{r k} { expr {[dict exists $r $k] ? [format %.2f [dict get $r $k]] : "-"} }}
    append t [format "%-8s %-22s %-22s %-10s\n" $c \
        "[apply $g [lindex $cells 0] thr_w_mv] / [apply $g [lindex $cells 1] thr_w_mv]" \
        "[apply $g [lindex $cells 0] thr_sigma_mv] / [apply $g [lindex $cells 1] thr_sigma_mv]" \
        "[apply $g [lindex $cells 0] n_undef] / [apply $g [lindex $cells 1] n_undef]"]
}
append t "\n## RBL load (bitcell8t_rblcap, extracted cell) and the nominal runs' checks (pre / post)\n"
append t [format "%-8s %-8s %-9s %-9s %-9s %-12s %-10s %-14s\n" corner c_rbl_fF CRBL_fF crbl_bl crbl_blb write_ok read0_ok rn_a_mv]
foreach c {tt ss ff fs sf ss_cold ff_hot} {
    set f [file join $post bitcell8t_rblcap_$c.txt]
    if {![file exists $f]} continue
    set r [obra::read_results $f]
    set w {}; set r0 {}; set rn {}
    foreach d [list $pre $post] {
        set g [file join $d column8t_threshold_$c.txt]
        set x [expr {[file exists $g] ? [obra::read_results $g] : {}}]
        foreach {v k} {w write_ok r0 read0_ok rn rn_a_mv} { lappend $v [expr {[dict exists $x $k] ? [format %.4g [dict get $x $k]] : "-"}] }
    }
    append t [format "%-8s %-8.3f %-9.1f %-9.1f %-9.1f %-12s %-10s %-14s\n" $c [dict get $r c_rbl_ff] [expr {1e15*[dict get $r cbl]}] \
        [expr {1e15*[dict get $r crb_bl]}] [expr {1e15*[dict get $r crb_blb]}] [join $w " / "] [join $r0 " / "] [join $rn " / "]]
}
obra::write_atomic $out $t
puts -nonewline $t
exit [expr {$bad ? 1 : 0}]
