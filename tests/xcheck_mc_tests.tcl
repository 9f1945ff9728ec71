# xcheck_mc_tests.tcl -- sourced by tests/run.tcl (issue 20): the second measurement of the Monte Carlo
# spec rows and of the 8T column's rows (tests/xcheck_mc.tcl against build/xcheck and build/results_post),
# and faults planted in copies of the project's results (under $tmp; build/ results are never edited).
set xcmc [file join $root tests xcheck_mc.tcl]
set xcmc_files {}
foreach c {tt ss ff} {
    lappend xcmc_files column_threshold_mc_$c column8t_threshold_$c column8t_noflip_$c
}
lappend xcmc_files column8t_threshold_mc_tt
# a copy of the results the pair table reads, with KEY of FILE set by the script SET (a Tcl lambda of the
# old value); returns the folder
proc xcmc_plant {tag file key set} {
    global root tmp xcmc_files
    set d [file join $tmp xcheck_mc_$tag]
    file delete -force $d; file mkdir $d
    foreach f $xcmc_files { file copy [file join $root build results_post $f.txt] [file join $d $f.txt] }
    set p [file join $d $file.txt]
    set out {}; set hit 0
    foreach l [split [obra::read_file $p] \n] {
        if {[lindex $l 0] eq $key && [llength $l] == 2} { set l "$key [apply $set [lindex $l 1]]"; incr hit }
        lappend out $l
    }
    if {$hit != 1} { error "plant $tag: $key not found once in $file" }
    set h [open $p w]; puts -nonewline $h [join $out \n]; close $h
    return $d
}
# the status of the table row ENTRY CORNER in OUT (the script's output); "" when there is none
proc xcmc_status {out entry corner} {
    foreach l [split $out \n] {
        if {[lindex $l 0] eq $entry && [lindex $l 1] eq $corner} {
            if {[regexp {\m(PASS|FAIL)\M} $l -> st]} { return $st }
        }
    }
    return ""
}

t "second simulation: Monte Carlo rows and the 8T column's rows, pair table all PASS (issue 20)" {
    lassign [run tclsh $xcmc] rc out
    puts $out
    if {![regexp {== second simulation: Monte Carlo rows and the 8T column's rows \(issue 20\): (\d+) PASS, (\d+) FAIL} $out -> np nf]} {
        return "no pair table (rc $rc): [string range $out end-400 end]"
    }
    set rows 0
    foreach l [split $out \n] { if {![string match "==*" $l] && [regexp {\s(PASS|FAIL)(\s|$)} $l]} { incr rows } }
    if {$np + $nf != $rows || $rows < 40} { return "table of $rows rows, summary $np PASS $nf FAIL" }
    set fails [lmap l [split $out \n] { expr {![string match "==*" $l] && [regexp {\sFAIL(\s|$)} $l] ? [string trim [lrange $l 0 1]] : [continue]} }]
    expr {$rc == 0 && $nf == 0 ? "ok" : "rc $rc, $nf FAIL: [join $fails {; }]"}
}

# a doubled and a halved sigma, each in a copy of the project's results: that row fails
foreach {file entry corner} {column_threshold_mc_tt threshold_sigma tt column_threshold_mc_ss threshold_sigma ss
                             column_threshold_mc_ff threshold_sigma ff column8t_threshold_mc_tt 8t_threshold_sigma tt} {
    foreach {f what} {2.0 doubled 0.5 halved} {
        t "second simulation: a $what $entry at $corner in a copy of the results fails its pair" {
            set d [xcmc_plant ${what}_$file $file thr_sigma_mv [list v "expr {\$v*$f}"]]
            lassign [run tclsh $xcmc [file join $root build xcheck] $d] rc out
            set st [xcmc_status $out $entry $corner]
            expr {$rc == 1 && $st eq "FAIL" ? "ok" : "rc $rc, row $entry $corner: '$st'"}
        }
    }
}
# a threshold 6 mV off (both ways at ff, where the two agree within 0.5 mV; downwards at tt, where the second
# is 2.5 mV above, and for the no-flip margin at ff, 2.4 mV above), an undefined sample, a delay 20 % long, the step margin's maximum over the samples for
# its minimum (+30 ps at ff: the mean is 15 ps above the minimum): each caught
foreach {file key dv entry corner} {
    column8t_threshold_ff thr_r_mv 6 8t_threshold ff
    column8t_threshold_ff thr_r_mv -6 8t_threshold ff
    column8t_threshold_ff thr_w_mv 6 8t_threshold_write ff
    column8t_threshold_ff thr_w_mv -6 8t_threshold_write ff
    column8t_threshold_tt thr_r_mv -6 8t_threshold tt
    column8t_noflip_ff noflip_margin_mv -6 8t_noflip_margin ff
    column_threshold_mc_tt n_undef 1 threshold_mc_undef tt
    column8t_threshold_tt t_wl_qb_ps 174 8t_wl_to_qb tt
    column_threshold_mc_ff step_margin_ps 30 step_margin_mc ff
} {
    t "second simulation: $entry $corner moved by $dv in a copy of the results fails its pair" {
        set d [xcmc_plant plant_${file}_${key}_$dv $file $key [list v "expr {\$v + $dv}"]]
        lassign [run tclsh $xcmc [file join $root build xcheck] $d] rc out
        set st [xcmc_status $out $entry $corner]
        expr {$rc == 1 && $st eq "FAIL" ? "ok" : "rc $rc, row $entry $corner: '$st'"}
    }
}
t "second simulation: a missing second result stops tests/xcheck_mc.tcl with one line" {
    set d [file join $tmp xcheck_mc_empty]; file delete -force $d; file mkdir $d
    lassign [run tclsh $xcmc $d] rc out
    expr {$rc == 2 && [llength [split [string trim $out] \n]] == 1 && [string match "*missing*" $out] ? "ok" : "rc $rc: $out"}
}
