# tests/checker.tcl -- the tests of spec/check.tcl and of the list of what is not yet met
# (spec/notmet.tcl, flow/notmet.tcl, flow/items.tcl). Sourced by tests/run.tcl (uses its t, run, root,
# tmp, check). Every case here passes only because the checker (or the list's runner) refuses.

# ---- edge cases: tests/cases/check_edges.txt ----------------------------------------------------------
set edges {}
set f [open [file join $root tests cases check_edges.txt]]
foreach line [split [read $f] \n] {
    if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
    if {[llength $line] != 6 || [lindex $line 5] ni {limit impossible}} { error "check_edges.txt: bad line '$line'" }
    lappend edges $line
}
close $f
# the inside figure of every bench_corner / figure: the first "inside" of its lines
set base [dict create]
foreach e $edges {
    lassign $e row bc fig in
    if {$in ne "-" && ![dict exists $base $bc $fig]} { dict set base $bc $fig $in }
}
# the extra-corner columns of a table corner
proc xcorners_of {c} { dict get {tt {fs sf} ss ss_cold ff ff_hot tt_lv {} tt_hv {} ss_cold {} ff_hot {}} $c }
set xcols {fs sf ss_cold:ss ff_hot:ff}
# write every bench_corner of BASE into DIR (with X: also as its extra corners), then OVER {bc fig v}
proc write_base {dir base {x 0} {over {}}} {
    file delete -force $dir; file mkdir $dir
    dict for {bc figs} $base {
        set names [list $bc]
        if {$x && [regexp {^(.*)_(tt|ss|ff)$} $bc -> b c]} { foreach xc [xcorners_of $c] { lappend names ${b}_$xc } }
        foreach n $names {
            set d $figs
            foreach {obc fig v} $over { if {$obc eq $n} { dict set d $fig $v } }
            set h [open [file join $dir $n.txt] w]
            dict for {k v} $d { puts $h "$k $v" }
            close $h
        }
    }
}
# run the checker; returns {rc failing-row-lines output}
proc checkrun {args} {
    lassign [run tclsh $::check {*}$args -notmet ""] rc out
    list $rc [lsearch -all -inline -regexp [split $out \n] {\|\s*FAIL}] $out
}
set allin [file join $tmp check_in]
write_base $allin $base
t "checker passes every figure just inside its limit (pre, post, extra-corner columns)" {
    set xd [file join $tmp check_in_x]; write_base $xd $base 1
    lassign [checkrun -results $allin -stage all] rc1 bad1
    lassign [checkrun -results $allin -post $allin -stage all] rc2 bad2
    lassign [checkrun -results $xd -post $xd -cols $xcols -stage all] rc3 bad3
    expr {$rc1 == 0 && $rc2 == 0 && $rc3 == 0 ? "ok" : "rc $rc1/$rc2/$rc3: [concat $bad1 $bad2 $bad3]"}
}
# one test per edge: the outside figure fails exactly that row (as impossible for kind impossible), in
# the pre path, the post path and every extra-corner column of its corner; the inside figure passes
set i 0
foreach e $edges {
    lassign $e row bc fig in out kind
    regexp {_(tt|ss|ff|tt_lv|tt_hv|ss_cold|ff_hot)$} $bc -> corner
    t "checker [expr {$kind eq "impossible" ? "fails as impossible" : "fails"}] row $row when $bc $fig = $out[expr {$in ne "-" ? " (passes at $in)" : ""}]: pre, post[expr {[llength [xcorners_of $corner]] ? ", extra corners [join [xcorners_of $corner] {, }]" : ""}]" \
    [list apply {{base bc fig in out kind row corner tmp i xcols allin} {
        set d [file join $tmp edge_$i]
        set ok {{rc bad row kind} { expr {$rc == 1 && [llength $bad] == 1 && [string match "$row *" [lindex $bad 0]]
                                         && ($kind ne "impossible" || [string match "*impossible*" [lindex $bad 0]])} }}
        set msgs {}
        foreach {path v} [list in $in out $out] {
            if {$v eq "-"} continue
            set want [expr {$path eq "out" ? "fail" : "pass"}]
            # pre
            write_base $d $base 0 [list $bc $fig $v]
            lassign [checkrun -results $d -stage all] rc bad
            if {$want eq "fail" ? ![apply $ok $rc $bad $row $kind] : $rc != 0} { lappend msgs "pre $v: rc=$rc $bad" }
            # post: the schematic figures inside, the extracted one changed (the folder just written)
            lassign [checkrun -results $allin -post $d -stage all] rc bad
            if {$want eq "fail" ? ![apply $ok $rc $bad $row $kind] : $rc != 0} { lappend msgs "post $v: rc=$rc $bad" }
            # extra-corner columns: the figure at each extra corner of its corner
            foreach xc [xcorners_of $corner] {
                regsub {_(tt|ss|ff)$} $bc _$xc xbc
                write_base $d $base 1 [list $xbc $fig $v]
                lassign [checkrun -results $d -post $d -cols $xcols -stage all] rc bad
                if {$want eq "fail" ? ![apply $ok $rc $bad $row $kind] : $rc != 0} { lappend msgs "$xc $v: rc=$rc $bad" }
            }
        }
        file delete -force $d
        expr {[llength $msgs] ? [join $msgs "; "] : "ok"}
    }} $base $bc $fig $in $out $kind $row $corner $tmp $i $xcols $allin]
    incr i
}

# ---- the checker refuses the impossible: one line, exit 2 ----------------------------------------------
# a figure that is not a finite number
foreach v {NaN nan Inf -Inf 1e400 sixty} {
    t "checker stops with one line (exit 2) on the figure '$v' (reset_power, tt)" [list apply {{v allin tmp} {
        set d [file join $tmp check_fig_$v]; file delete -force $d; file copy $allin $d
        set h [open [file join $d nsrsa_power_tt.txt] w]; puts $h "p_reset_uw $v"; close $h
        lassign [run tclsh $::check -results $d -stage all -notmet "" -out [file join $d report.txt]] rc out
        expr {$rc == 2 && [llength [split [string trim $out] \n]] == 1 && ![file exists [file join $d report.txt]] ? "ok" : "rc=$rc: $out"}
    }} $v $allin $tmp]
}
# a spec table with one row made malformed (from the real table, so the cases follow it)
set h [open [file join $root spec table.tcl]]; set table [read $h]; close $h
foreach {what from to want} {
    "limit NaN"             {min 60 max 120 unit mV corners {tt=tt ss=ss ff=ff} bench column_threshold figure thr_r_mv} {min NaN max 120 unit mV corners {tt=tt ss=ss ff=ff} bench column_threshold figure thr_r_mv} "not a number"
    "limit Inf"             {min 60 max 120 unit mV corners {tt=tt ss=ss ff=ff} bench column_threshold figure thr_r_mv} {min 60 max Inf unit mV corners {tt=tt ss=ss ff=ff} bench column_threshold figure thr_r_mv} "not a number"
    "limit text"            {min 60 max 120 unit mV corners {tt=tt ss=ss ff=ff} bench column_threshold figure thr_r_mv} {min sixty max 120 unit mV corners {tt=tt ss=ss ff=ff} bench column_threshold figure thr_r_mv} "not a number"
    "min > max"             {min 60 max 120 unit mV corners {tt=tt ss=ss ff=ff} bench column_threshold figure thr_r_mv} {min 120.01 max 120 unit mV corners {tt=tt ss=ss ff=ff} bench column_threshold figure thr_r_mv} "min 120.01 > max 120"
    "stage pre-layout"      {bench nsrsa_power figure p_reset_uw
    stage pre}  {bench nsrsa_power figure p_reset_uw
    stage pre-layout} "stage 'pre-layout' is not pre or layout"
    "no physical bound"     {figure p_reset_uw
    stage pre reason "" bound {0 {}}} {figure p_reset_uw
    stage pre reason ""} "field 'bound' missing"
    "bound NaN"             {figure p_reset_uw
    stage pre reason "" bound {0 {}}} {figure p_reset_uw
    stage pre reason "" bound {NaN {}}} "not a number"
    "limit outside its bound" {min {} max 40 unit uW} {min {} max -0.01 unit uW} "outside its physical bound"
    "the MiM corner of ss swapped for the fast one" {mos mos_ss cap cap_wcs temp 125} {mos mos_ss cap cap_bcs temp 125} "cap is cap_bcs in the spec, cap_wcs in flow/common.tcl"
    "the temperature of ff_hot changed" {mos mos_ff cap cap_bcs temp 125} {mos mos_ff cap cap_bcs temp 120} "temp is 120 in the spec, 125 in flow/common.tcl"
    "no corner row for ss_cold" {corner ss_cold } {# corner ss_cold } "no corner row for ss_cold"
} {
    t "checker stops with one line (exit 2) on a spec table whose row has $what" [list apply {{table from to want what tmp allin} {
        set n [string first $from $table]
        if {$n < 0} { return "the real table no longer holds '$from' (update this case)" }
        set f [file join $tmp spec_[regsub -all {\W} $what _].tcl]
        set h [open $f w]; puts -nonewline $h [string replace $table $n [expr {$n + [string length $from] - 1}] $to]; close $h
        lassign [run tclsh $::check -results $allin -stage all -notmet "" -spec $f] rc out
        expr {$rc == 2 && [llength [split [string trim $out] \n]] == 1 && [string match "*$want*" $out] ? "ok" : "rc=$rc: $out"}
    }} $table $from $to $want $what $tmp $allin]
}
t "malformed spec row (tests/cases/malformed_spec.tcl) gives one clear error line" {
    lassign [run tclsh $check -results $allin -notmet "" -spec [file join $root tests cases malformed_spec.tcl]] rc out
    expr {$rc == 2 && [llength [split [string trim $out] \n]] == 1 && [string match "*not a number*" $out] ? "ok" : "rc=$rc: $out"}
}
t "checker stops with one line on an unknown stage or an unknown option (-skip is gone: no row is left out)" {
    lassign [run tclsh $check -results $allin -stage pre-layout -notmet ""] rc1 out1
    lassign [run tclsh $check -results $allin -skip column_threshold_mc -notmet ""] rc2 out2
    expr {$rc1 == 2 && $rc2 == 2 && [string match "*unknown stage*" $out1] && [string match "*unknown option -skip*" $out2] ? "ok" : "rc1=$rc1 $out1 | rc2=$rc2 $out2"}
}
t "checker with extra corners (-cols fs sf ss_cold:ss): read_snm 149 mV at sf, then threshold 121 mV at ss_cold, fail that row alone" {
    set d [file join $tmp check_skew]; write_base $d $base 1
    set cols {fs sf ss_cold:ss}
    lassign [checkrun -results $d -cols $cols -stage pre] rc0 bad0
    write_base $d $base 1 {bitcell_butterfly_sf read_snm_mv 149}
    lassign [checkrun -results $d -cols $cols -stage pre] rc1 bad1
    write_base $d $base 1 {column_threshold_ss_cold thr_r_mv 121}
    lassign [checkrun -results $d -cols $cols -stage pre] rc2 bad2
    expr {$rc0 == 0 && $rc1 == 1 && [llength $bad1] == 1 && [string match "read_snm *" [lindex $bad1 0]]
          && $rc2 == 1 && [llength $bad2] == 1 && [string match "threshold *" [lindex $bad2 0]]
          ? "ok" : "rc0=$rc0 rc1=$rc1 rc2=$rc2 failing: $bad0 | $bad1 | $bad2"}
}
t "checker fails on a missing figure" {
    set d [file join $tmp check_missing]; write_base $d $base
    file delete [file join $d nsrsa_power_ss.txt]
    lassign [run tclsh $check -results $d -stage all -notmet ""] rc out
    expr {$rc == 1 && [regexp {reset_power.*MISSING.*FAIL} $out] ? "ok" : $out}
}
t "malformed result file gives one clear error line" {
    set d [file join $tmp check_malformed]; write_base $d $base
    file copy -force [file join $root tests cases malformed_result.txt] [file join $d column_threshold_tt.txt]
    lassign [run tclsh $check -results $d -stage all -notmet "" -out [file join $d report.txt]] rc out
    expr {$rc == 2 && [llength [split [string trim $out] \n]] == 1 && [string match "*malformed*" $out]
          && ![file exists [file join $d report.txt]] ? "ok" : "rc=$rc: $out"}
}

# ---- the list of figures not yet met: rows ------------------------------------------------------------
proc notmet_case {dir entries} {
    set f [file join $dir notmet.tcl]; set h [open $f w]
    foreach e $entries { puts $h "notmet $e {measured 121 limit 60..120 reason {planted in a test} issue {#18 planted}}" }
    close $h; return $f
}
proc with_figure {dir bc fig v} {
    set f [file join $dir $bc.txt]; set h [open $f]; set t [read $h]; close $h
    set h [open $f w]; puts -nonewline $h [regsub -line "^$fig .*\$" $t "$fig $v"]; close $h
}
t "not-met list: a listed failing figure is NOT MET and passes the check; listed and passing fails; unlisted failing fails; a listed impossible figure fails" {
    set d [file join $tmp check_notmet]; write_base $d $base
    with_figure $d column_threshold_ss thr_r_mv 121
    set nm [notmet_case $d {{threshold ss pre}}]
    lassign [run tclsh $check -results $d -stage all -notmet $nm] rc1 out1
    set line1 [lsearch -inline -regexp [split $out1 \n] {^threshold\s}]
    # the same list once the figure is back inside: the listed entry passes -> FAIL
    with_figure $d column_threshold_ss thr_r_mv 100
    lassign [run tclsh $check -results $d -stage all -notmet $nm] rc2 out2
    set line2 [lsearch -inline -regexp [split $out2 \n] {^threshold\s}]
    # failing, but the list names another corner -> FAIL
    with_figure $d column_threshold_ss thr_r_mv 121
    set nm3 [notmet_case $d {{threshold tt pre}}]
    lassign [run tclsh $check -results $d -stage all -notmet $nm3] rc3 out3
    # listed, but impossible (a bitline swing beyond the supply) -> FAIL as impossible
    with_figure $d column_threshold_ss thr_r_mv 1320.01
    lassign [run tclsh $check -results $d -stage all -notmet $nm] rc4 out4
    set line4 [lsearch -inline -regexp [split $out4 \n] {^threshold\s}]
    expr {$rc1 == 0 && [string match "*NOT MET*" $line1] && [regexp {1 rows NOT MET} $out1] && [regexp {threshold ss pre} $out1]
          && $rc2 == 1 && [string match "*listed as not met, but passes*" $line2]
          && $rc3 == 1 && $rc4 == 1 && [string match "*impossible*" $line4] ? "ok" : "rc1=$rc1 '$line1' rc2=$rc2 '$line2' rc3=$rc3 rc4=$rc4 '$line4'"}
}
t "not-met list: an entry naming no spec row, without a reason, or an item without a check, is one clear error line" {
    set d [file join $tmp check_notmet_bad]; file mkdir $d
    set f [file join $d notmet.tcl]
    set h [open $f w]; puts $h "notmet no_such_row tt pre {measured 1 reason x issue 11}"; close $h
    lassign [run tclsh $check -results $allin -stage all -notmet $f] rc1 out1
    set h [open $f w]; puts $h "notmet threshold tt pre {measured 1 issue 11}"; close $h
    lassign [run tclsh $check -results $allin -stage all -notmet $f] rc2 out2
    set h [open $f w]; puts $h "item trim {what x best y reason z issue {#28 x}}"; close $h
    lassign [run tclsh $check -results $allin -stage all -notmet $f] rc3 out3
    lassign [run tclsh [file join $root flow notmet.tcl] items -list $f] rc4 out4
    expr {$rc1 == 2 && $rc2 == 2 && $rc3 == 2 && $rc4 == 2 && [llength [split [string trim $out1] \n]] == 1 && [string match "*no spec row*" $out1]
          && [string match "*reason*" $out2] && [string match "*field 'check' missing*" $out3] && [llength [split [string trim $out4] \n]] == 1
          ? "ok" : "rc1=$rc1 $out1 | rc2=$rc2 $out2 | rc3=$rc3 $out3 | rc4=$rc4 $out4"}
}

# ---- the list of what is not yet met: items ----------------------------------------------------------
# a planted tree in which every item is met (tests/cases/items_met.txt)
set met [file join $tmp items_met]
file delete -force $met
set h [open [file join $root tests cases items_met.txt]]; set cur ""
foreach line [split [read $h] \n] {
    if {[regexp {^=== (\S+)$} $line -> p]} {
        if {$cur ne ""} { close $cur }
        file mkdir [file dirname [file join $met $p]]; set cur [open [file join $met $p] w]; continue
    }
    if {$cur ne ""} { puts $cur $line }
}
if {$cur ne ""} { close $cur }
close $h
set nmlist [obra::read_notmet [file join $root spec notmet.tcl]]
dict for {id b} [dict get $nmlist items] {
    t "item $id: its check fails on this project today, and passes on a planted tree that meets it (tests/cases/items_met.txt)" [list apply {{root met id} {
        lassign [run tclsh [file join $root flow items.tcl] $id] rc0 out0
        lassign [run tclsh [file join $root flow items.tcl] $id -root $met] rc1 out1
        expr {$rc0 == 1 && $rc1 == 0 ? "ok" : "here: rc=$rc0 $out0 | planted: rc=$rc1 $out1"}
    }} $root $met $id]
}
t "a listed item made to pass fails CI: flow/notmet.tcl items exits 1 on a list whose item's check passes, and on a check that breaks" {
    set d [file join $tmp items_pass]; file mkdir $d
    set f [file join $d notmet.tcl]
    set h [open $f w]; puts $h "item curve {what x best y reason z issue {#31 planted} check {tclsh flow/items.tcl curve -root [list $met]}}"; close $h
    lassign [run tclsh [file join $root flow notmet.tcl] items -list $f] rc1 out1
    set h [open $f w]; puts $h "item curve {what x best y reason z issue {#31 planted} check {tclsh flow/no_such_check.tcl}}"; close $h
    lassign [run tclsh [file join $root flow notmet.tcl] items -list $f] rc2 out2
    expr {$rc1 == 1 && [string match "*item curve: ERROR: its check passes*" $out1] && $rc2 == 1 && [string match "*check is broken*" $out2] ? "ok" : "rc1=$rc1 $out1 | rc2=$rc2 $out2"}
}
t "make release (run, not -n) refuses, naming every entry of spec/notmet.tcl; with a planted one-row list it names that row; with an empty list it goes on to the spec checks" {
    lassign [run make -C $root --no-print-directory release] rc out
    set miss {}
    dict for {k -} [dict get $::nmlist rows] { if {![string match "*row  $k*" $out]} { lappend miss $k } }
    dict for {k -} [dict get $::nmlist items] { if {![string match "*item $k *" $out]} { lappend miss $k } }
    # the planted lists go into copies of the tree (spec/notmet.tcl replaced there), never into the product
    set d [file join $tmp release]; file delete -force $d; file mkdir $d
    set tree [tree_copy [file join $d tree]]
    file copy -force [notmet_case $d {{threshold ss pre}}] [file join $tree spec notmet.tcl]
    lassign [run make -C $tree --no-print-directory release] rc1 out1
    set h [open [file join $tree spec notmet.tcl] w]; puts $h "# empty (a list planted by tests/checker.tcl)"; close $h
    lassign [run make -C $tree --no-print-directory release] rc2 out2
    expr {$rc != 0 && [string match "*release refused*" $out] && ![llength $miss]
          && $rc1 != 0 && [string match "*release refused*holds 1 entries*row  threshold ss pre*" $out1]
          && ![string match "*release refused*" $out2] && [string match "*spec/check.tcl*-title release*" $out2]
          ? "ok" : "rc=$rc missing [join $miss {, }] | rc1=$rc1 [string range $out1 0 300] | rc2=$rc2 [string range $out2 0 300]"}
}
t "the README's status block is the one spec/notmet.tcl gives (flow/notmet.tcl readme -check); a README with an entry less fails" {
    lassign [run tclsh [file join $root flow notmet.tcl] readme -check] rc out
    set h [open [file join $root README.md]]; set r [read $h]; close $h
    set f [file join $tmp README_planted.md]
    set h [open $f w]; puts -nonewline $h [regsub -line {^- `[a-z0-9_]+`: .*\n} $r ""]; close $h
    lassign [run tclsh [file join $root flow notmet.tcl] readme -check -readme $f] rc1 out1
    expr {$rc == 0 && $rc1 == 1 ? "ok" : "rc=$rc $out | planted rc=$rc1 $out1"}
}
