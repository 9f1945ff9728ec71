# xcheck_figures_tests.tcl -- sourced by tests/run.tcl (issue 20): the spec figures against their second,
# independent measurement (benches/xcheck_fig_*.cir, made by make xcheck; tests/xcheck_figures.tcl holds
# the pairs). The first test prints the pair table and passes only when every row PASSES; the others plant
# a fault in a COPY of the project's results or of the second measurement's (under build/tests) and pass
# only when the row it touches FAILS there while it PASSES on the real results.
set xcf_script [file join $root tests xcheck_figures.tcl]
set xcf_xc [file join $root build xcheck]
set xcf_res [file join $root build results_post]
# the FAIL rows of a run of the script: "entry|corner" each (the table's entry column is 44 wide)
proc xcf_fails {out} {
    set l {}
    foreach line [split $out \n] {
        if {[regexp {^(.{44}) (\S+)\s.*\s(PASS|FAIL)(  \(.*\))?$} $line -> e c st] && $st eq "FAIL"} {
            lappend l "[string trim $e]|$c"
        }
    }
    return $l
}
t "second simulation of the spec figures: the pair table, every row PASS (tests/xcheck_figures.tcl)" {
    lassign [run tclsh $xcf_script $xcf_xc $xcf_res] rc out
    puts $out
    set ::xcf_base [xcf_fails $out]
    if {![regexp {== second measurement of the spec figures \(issue 20\): (\d+) PASS, (\d+) FAIL} $out -> np nf]} {
        return "no table summary (rc=$rc): [string range $out end-300 end]"
    }
    expr {$rc == 0 && $nf == 0 && $np >= 60 ? "ok" : "rc=$rc, $np PASS, $nf FAIL: [join [xcf_fails $out] {, }]"}
}
# a copy of a result folder (only *.txt) under build/tests
proc xcf_copy {from name} {
    global tmp
    set d [file join $tmp xcheck_figures $name]
    file delete -force $d; file mkdir $d
    foreach f [glob -nocomplain -directory $from *.txt] { file copy $f $d }
    return $d
}
# set KEY of a result file to the value EXPR gives of its old one ($v)
proc xcf_set {file key ex} {
    set lines {}; set n 0
    foreach line [split [obra::read_file $file] \n] {
        if {[lindex $line 0] eq $key && [llength $line] == 2} {
            set v [lindex $line 1]; set line "$key [expr $ex]"; incr n
        }
        lappend lines $line
    }
    if {$n != 1} { error "xcf_set: $key found $n times in $file" }
    set h [open $file w]; puts -nonewline $h [join $lines \n]; close $h
}
# run the script on the planted copies; ok when every row of WANT fails there and passed on the real
# results (the first test's run)
proc xcf_planted {xc res want} {
    global xcf_script
    if {![info exists ::xcf_base]} { return "the unplanted run did not run" }
    lassign [run tclsh $xcf_script $xc $res] rc out
    set fails [xcf_fails $out]
    set miss {}
    foreach w $want {
        if {$w ni $fails} { lappend miss "$w passed" }
        if {$w in $::xcf_base} { lappend miss "$w fails unplanted too" }
    }
    if {$rc != 1} { lappend miss "exit $rc, not 1" }
    expr {$miss eq "" ? "ok" : "[join $miss {; }] (FAIL rows: [join $fails {, }])"}
}
t "second simulation: a project threshold 6 mV low (thr_r_mv tt -6) fails its pair" {
    set r [xcf_copy $xcf_res thr_low]
    xcf_set [file join $r column_threshold_tt.txt] thr_r_mv {$v - 6}
    xcf_planted $xcf_xc $r {{threshold thr_r_mv|tt}}
}
t "second simulation: WL-to-QB x2 (ss), reset power x2 (tt), step margin x0.5 (ff) each fail their pair" {
    set r [xcf_copy $xcf_res x2]
    xcf_set [file join $r column_threshold_ss.txt] t_wl_qb_ps {$v * 2}
    xcf_set [file join $r nsrsa_power_tt.txt] p_reset_uw {$v * 2}
    xcf_set [file join $r column_threshold_ff.txt] step_margin_ps {$v * 0.5}
    xcf_planted $xcf_xc $r {{wl_to_qb t_wl_qb_ps|ss} {reset_power p_reset_uw|tt} {step_margin step_margin_ps|ff}}
}
t "second simulation: the hold SNM reported as the read SNM (tt) fails its pair" {
    set r [xcf_copy $xcf_res snm]
    set f [file join $r bitcell_butterfly_tt.txt]
    xcf_set $f read_snm_mv [dict get [obra::read_results $f] hold_snm_mv]
    xcf_planted $xcf_xc $r {{read_snm read_snm_mv|tt}}
}
t "second simulation: the polarity's sign flipped (ff) fails its pair and its sign check" {
    set r [xcf_copy $xcf_res pol]
    xcf_set [file join $r nsrsa_polarity_ff.txt] thr_inj_mv {-$v}
    xcf_planted $xcf_xc $r {{polarity thr_inj_mv|ff} {polarity: a discharge needed (both > 0)|ff}}
}
t "second simulation: the ff result pasted as ss (reset power) fails the pair and the corner order" {
    set x [xcf_copy $xcf_xc ffss]
    file copy -force [file join $x xcheck_fig_power_ff.txt] [file join $x xcheck_fig_power_ss.txt]
    xcf_planted $x $xcf_res {{reset_power p_reset_uw|ss} {reset_power p_reset_uw (second)|ss/tt/ff}}
}
t "second simulation: a threshold deck run with another protocol time (p_rw) fails the protocol check" {
    set x [xcf_copy $xcf_xc proto]
    set f [file join $x xcheck_fig_thr_tt.txt]
    set s [obra::read_file $f]
    if {![regsub {(params=.*\mp_rw )1\.3e-9} $s {\11.0e-9} s]} { return "no p_rw in the header of $f" }
    set h [open $f w]; puts -nonewline $h $s; close $h
    xcf_planted $x $xcf_res {{protocol p_rst/rw/pw/wl/acc (ps)|tt}}
}
t "second simulation: a stale second measurement (its deck changed since) fails its rows" {
    set x [xcf_copy $xcf_xc stale]
    set f [file join $x xcheck_fig_snm_tt.txt]
    set s [obra::read_file $f]
    if {![regsub {(# input benches/xcheck_fig_snm\.cir )[0-9a-f]{32}} $s {\100000000000000000000000000000000} s]} { return "no deck input line in $f" }
    set h [open $f w]; puts -nonewline $h $s; close $h
    xcf_planted $x $xcf_res {{read_snm read_snm_mv|tt} {read_snm: one jump per sweep|tt}}
}
