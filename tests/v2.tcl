# v2.tcl -- the version-2 amplifier's report (issue 49, flow/v2_report.tcl): each target's gate shown to fail just past
# its limit on each side, one corner failing while the rest pass, min and max in both orders, a missing or garbled
# input, and the report's verdict on the not-met list (sourced by tests/run.tcl at global scope: t, run, root, tmp).
set v2r [file join $root flow v2_report.tcl]
set v2corners {tt ss ff fs sf ss_cold ff_hot}
# write DIR/<bench>_<corner>.txt with the figures of the dict FIGS
proc v2_res {dir bench corner figs} {
    file mkdir $dir
    set h [open [file join $dir ${bench}_$corner.txt] w]
    puts $h "# $bench corner=$corner mismatch=0 netlist=test params= (tests/v2.tcl)"
    dict for {k v} $figs { puts $h "$k $v" }
    close $h
}
# a results folder whose every target figure is VALUE-like: thresholds 90 mV (6T and 8T), power 30 uW, WL-to-QB 1500
# ps; then the overrides {bench corner figure value ...}
proc v2_case {name over} {
    global tmp v2corners
    set d [file join $tmp v2 $name]; file delete -force $d
    set figs [dict create]
    foreach c $v2corners {
        foreach b {column_threshold column8t_threshold} { dict set figs "$b $c" [dict create thr_r_mv 90 thr_w_mv 90] }
        dict set figs "nsrsa_power_mc $c" [dict create p_m3s_uw 30]
    }
    dict set figs "column_bounce_mc ss" [dict create t_wl_qb_m3s_ps 1500 t_wl_qb_max_ps 1500]
    foreach {b c k v} $over { dict set figs "$b $c" $k $v }
    dict for {bc f} $figs { v2_res $d {*}$bc $f }
    return $d
}
# today's folder: 6T thresholds 80..120 mV (spread 40 mV, so the spread target is 20 mV)
proc v2_today {} {
    global tmp v2corners
    set d [file join $tmp v2 today]; file delete -force $d
    foreach c $v2corners { v2_res $d column_threshold $c [dict create thr_r_mv 100 thr_w_mv 100] }
    v2_res $d column_threshold tt [dict create thr_r_mv 80 thr_w_mv 100]
    v2_res $d column_threshold ss_cold [dict create thr_r_mv 100 thr_w_mv 120]
    return $d
}
# run target T on a case; the exit status
proc v2_target {t dir} {
    global v2r
    lassign [run tclsh $v2r -target $t -results $dir -today [v2_today]] rc out
    return [list $rc $out]
}
t "v2 report targets: every gate met at its limit and not met just past it, on each side, one corner at a time (thr6, thr8: 70/110 mV; spread: half of today's; power 36 uW; WL-to-QB 1800 ps, both terms)" {
    set bad {}
    # {target case-name overrides want-rc}
    set cases {
        thr6 lo_at   {column_threshold ss thr_r_mv 70.0}        0
        thr6 lo_past {column_threshold ss thr_r_mv 69.9}        1
        thr6 hi_at   {column_threshold ff_hot thr_w_mv 110.0}   0
        thr6 hi_past {column_threshold ff_hot thr_w_mv 110.1}   1
        thr8 lo_at   {column8t_threshold fs thr_w_mv 70.0}      0
        thr8 lo_past {column8t_threshold fs thr_w_mv 69.9}      1
        thr8 hi_at   {column8t_threshold ss_cold thr_r_mv 110.0} 0
        thr8 hi_past {column8t_threshold ss_cold thr_r_mv 110.1} 1
        spread at    {column_threshold tt thr_r_mv 80 column_threshold ss_cold thr_w_mv 100}   0
        spread past  {column_threshold tt thr_r_mv 80 column_threshold ss_cold thr_w_mv 100.1} 1
        spread at_rev   {column_threshold tt thr_w_mv 100 column_threshold ff thr_r_mv 80}    0
        spread past_rev {column_threshold tt thr_w_mv 100.1 column_threshold ff thr_r_mv 80}  1
        power at     {nsrsa_power_mc ff_hot p_m3s_uw 36.0}      0
        power past   {nsrsa_power_mc ff_hot p_m3s_uw 36.01}     1
        power past_first {nsrsa_power_mc tt p_m3s_uw 36.01 nsrsa_power_mc ff_hot p_m3s_uw 20} 1
        wlqb at      {column_bounce_mc ss t_wl_qb_m3s_ps 1800 column_bounce_mc ss t_wl_qb_max_ps 1800}   0
        wlqb m3s_past {column_bounce_mc ss t_wl_qb_m3s_ps 1800.1}  1
        wlqb max_past {column_bounce_mc ss t_wl_qb_max_ps 1800.1}  1
    }
    foreach {tg name over want} $cases {
        lassign [v2_target $tg [v2_case ${tg}_$name $over]] rc out
        if {$rc != $want} { lappend bad "$tg $name: rc=$rc, want $want ($out)" }
    }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
t "v2 report targets: the worst figure is named, min for max would be wrong (power greatest at either end, the 6T threshold's least margin low or high)" {
    set bad {}
    lassign [v2_target power [v2_case pw1 {nsrsa_power_mc tt p_m3s_uw 35 nsrsa_power_mc ff_hot p_m3s_uw 10}]] rc out
    if {$rc || ![string match "*greatest 35.00 uW (tt)*" $out]} { lappend bad "power, greatest first: $out" }
    lassign [v2_target power [v2_case pw2 {nsrsa_power_mc tt p_m3s_uw 10 nsrsa_power_mc ff_hot p_m3s_uw 35}]] rc out
    if {$rc || ![string match "*greatest 35.00 uW (ff_hot)*" $out]} { lappend bad "power, greatest last: $out" }
    lassign [v2_target thr6 [v2_case th1 {column_threshold tt thr_r_mv 72 column_threshold ff thr_r_mv 100}]] rc out
    if {$rc || ![string match "*least margin 2.0 mV (tt read 72.0)*" $out]} { lappend bad "thr6, low end: $out" }
    lassign [v2_target thr6 [v2_case th2 {column_threshold tt thr_r_mv 80 column_threshold ff thr_w_mv 108}]] rc out
    if {$rc || ![string match "*least margin 2.0 mV (ff write 108.0)*" $out]} { lappend bad "thr6, high end: $out" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
t "v2 report targets: a missing result is not met (never a pass), a garbled one stops with one line (exit 2), an unknown target stops" {
    set bad {}
    foreach {tg b c} {thr6 column_threshold sf thr8 column8t_threshold tt power nsrsa_power_mc ss wlqb column_bounce_mc ss} {
        set d [v2_case miss_$tg {}]
        file delete [file join $d ${b}_$c.txt]
        lassign [v2_target $tg $d] rc out
        if {$rc != 1 || ![string match "*missing*" $out]} { lappend bad "$tg without $b $c: rc=$rc $out" }
    }
    set d [v2_case garbled {}]
    v2_res $d nsrsa_power_mc ss [dict create p_m3s_uw abc]
    lassign [v2_target power $d] rc out
    if {$rc != 2 || [llength [split [string trim $out] \n]] != 1} { lappend bad "garbled power: rc=$rc $out" }
    set d [v2_case spread_missing_today {}]
    lassign [run tclsh $v2r -target spread -results $d -today [file join $tmp v2 no_such_dir]] rc out
    if {$rc != 1 || ![string match "*missing*" $out]} { lappend bad "spread without today's results: rc=$rc $out" }
    lassign [run tclsh $v2r -target nosuch -results $d] rc out
    if {$rc != 2} { lappend bad "unknown target: rc=$rc $out" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
t "v2 report verdict: a target not met without its item on the list FAILS, a met target listed FAILS, the report as committed passes (planted lists, the run's results)" {
    set bad {}
    set nm [obra::read_file [file join $root spec notmet.tcl]]
    lassign [run tclsh $v2r -results [file join $root build results_v2] -committed [file join $root reports xcorners]] rc0 out0
    if {$rc0} { return "the report on this run fails: [join [lsearch -all -inline -regexp [split $out0 \n] {FAIL}] {; }]" }
    set unmet [regexp -all -inline -line {^(\w+)\s+\|[^|]+\|[^|]+\| NOT MET \(item (v2_\w+) on the list\)} $out0]
    set met [regexp -all -inline -line {^(\w+)\s+\|[^|]+\|[^|]+\| MET$} $out0]
    if {![llength $unmet] && ![llength $met]} { return "no target line parsed in the report" }
    foreach {- tg it} $unmet {
        # the item removed from a copy of the list: the report must fail on it
        set f [file join $tmp v2 notmet_without_$it.tcl]
        if {![regsub "\nitem $it \{.*?\n\}\n" $nm "\n" cut]} { lappend bad "item $it not found in spec/notmet.tcl"; continue }
        set h [open $f w]; puts -nonewline $h $cut; close $h
        lassign [run tclsh $v2r -results [file join $root build results_v2] -committed [file join $root reports xcorners] -notmet $f] rc out
        if {$rc != 1 || ![regexp -line "^$tg .*FAIL \\(not met, and no item $it" $out]} { lappend bad "without item $it: rc=$rc" }
    }
    foreach {- tg} $met {
        set f [file join $tmp v2 notmet_with_v2_$tg.tcl]
        set h [open $f w]
        puts -nonewline $h "$nm\nitem v2_$tg {\n    what \"planted\" best \"planted\" reason \"planted\" issue \"#49\" check {tclsh flow/v2_report.tcl -target $tg}\n}\n"
        close $h
        lassign [run tclsh $v2r -results [file join $root build results_v2] -committed [file join $root reports xcorners] -notmet $f] rc out
        if {$rc != 1 || ![regexp -line "^$tg .*FAIL \\(met, but item v2_$tg" $out]} { lappend bad "met target $tg listed: rc=$rc" }
    }
    # the results folder missing: one line, exit 2
    lassign [run tclsh $v2r -results [file join $tmp v2 no_such_dir]] rc out
    if {$rc != 2 || [llength [split [string trim $out] \n]] != 1} { lappend bad "no results folder: rc=$rc $out" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
