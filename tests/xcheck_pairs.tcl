# xcheck_pairs.tcl -- the pair table of the second simulation (issue 20), shared by
# tests/xcheck_figures.tcl (the spec figures) and tests/xcheck_liberty.tcl (every Liberty entry type).
# A pair is one entry at one corner: the value the project reports (a Liberty entry or a spec figure)
# and what the independent bench (benches/xcheck_*.cir, flow/xcheck.tcl) measured. Tolerances by kind:
#   delay, transition   |ratio - 1| <= 10 %
#   power, capacitance, energy   |ratio - 1| <= 15 %
#   threshold           |difference| <= 5 mV
#   margin              |difference| <= 5 mV (a noise margin, e.g. the read SNM: tests/xcheck_figures.tcl)
#   sigma               |ln(ratio)| <= ln(2)/2 = 0.347, ratio in [0.707, 1.414]: two standard deviations of 40
#                       samples each from independent draws (the Monte Carlo rows, tests/xcheck_mc.tcl; s1/s2 ~
#                       sqrt(F(39,39)), sd of ln(s1/s2) 0.160) pass it with 97 % confidence (4e4 simulated pairs:
#                       3.4 % fall outside), and a true factor of 2 either way passes it with 1.7 %: the bound
#                       splits the distance between agreement and a factor of 2 (the 99 % bound, 0.42, would
#                       let a factor of 2 pass whenever the draws alone put the ratio below 0.76)
#   count               |difference| <= 0 (counts of samples: undefined, flipping)
#   check               the just-inside run passes and the just-outside run fails (values 1 / 0)
#   sense, type         the derived value equals the library's (text)
# A value that is not a number, or of the wrong sign for its kind (a negative delay, transition, power,
# capacitance, energy), fails whatever the other one says.
source [file join [file dirname [info script]] .. flow common.tcl]

namespace eval xcp {
    variable rows {}
    variable tol {delay 0.10 transition 0.10 power 0.15 capacitance 0.15 energy 0.15 threshold 5.0 margin 5.0 sigma 0.347 count 0}
}
# record a numeric pair; returns PASS or FAIL
proc xcp::pair {entry corner kind project second unit {note ""}} {
    variable rows; variable tol
    if {![dict exists $tol $kind]} { error "xcheck pair $entry: unknown kind '$kind'" }
    set st PASS; set ratio ""
    if {![string is double -strict $project] || ![string is double -strict $second]} {
        set st FAIL; set note "not a number [string trim $note]"
    } elseif {$kind eq "count"} {
        if {$project < 0 || $second < 0 || abs($project - $second) > [dict get $tol count]} { set st FAIL }
    } elseif {$kind ni {threshold margin} && ($project < 0 || $second <= 0)} {
        set st FAIL; set note "negative $kind [string trim $note]"
    } elseif {$kind eq "sigma"} {
        set r [expr {$project / double($second)}]
        set ratio [format %.3f $r]
        if {$r <= 0 || abs(log($r)) > [dict get $tol sigma]} { set st FAIL }
    } elseif {$kind in {threshold margin}} {
        set ratio [format %.3f [expr {$second != 0 ? $project / double($second) : 0}]]
        if {abs($project - $second) > [dict get $tol $kind]} { set st FAIL }
    } else {
        set r [expr {$project / double($second)}]
        set ratio [format %.3f $r]
        if {abs($r - 1.0) > [dict get $tol $kind]} { set st FAIL }
    }
    lappend rows [list $entry $corner $kind $project $second $unit $ratio $st $note]
    return $st
}
# record a pass/fail fact (a check's inside/outside pair, a derived sense or type, a corner order)
proc xcp::fact {entry corner kind project second ok {note ""}} {
    variable rows
    lappend rows [list $entry $corner $kind $project $second "" "" [expr {$ok ? "PASS" : "FAIL"}] $note]
    return [expr {$ok ? "PASS" : "FAIL"}]
}
# corner order of a numeric entry: DIR "ss>=tt>=ff" (delays), "ff>=tt>=ss", or "ff,tt>=ss" (ss the smallest), with
# a slack (fraction: a value may fall short of the next corner's by this much)
proc xcp::order {entry kind vals dir {slack 0.0}} {
    lassign [lmap c {ss tt ff} {dict get $vals $c}] s t f
    if {$dir eq "ss>=tt>=ff"} {
        set ok [expr {$s >= $t*(1-$slack) && $t >= $f*(1-$slack)}]
    } elseif {$dir eq "ff,tt>=ss"} {
        set ok [expr {$f >= $s*(1-$slack) && $t >= $s*(1-$slack)}]
    } else {
        set ok [expr {$f >= $t*(1-$slack) && $t >= $s*(1-$slack)}]
    }
    xcp::fact $entry ss/tt/ff order "ss $s tt $t ff $f" $dir $ok
}
# print the table; returns the number of FAIL rows
proc xcp::print {title} {
    variable rows
    puts "== $title: entry, corner, kind, project value, second simulation, unit, ratio, status"
    set nf 0
    foreach r $rows {
        lassign $r e c k p s u ratio st note
        if {$st ne "PASS"} { incr nf }
        puts [format "%-44s %-8s %-11s %12s %12s %-4s %6s %s%s" $e $c $k $p $s $u $ratio $st [expr {$note ne "" ? "  ($note)" : ""}]]
    }
    puts "== $title: [expr {[llength $rows] - $nf}] PASS, $nf FAIL"
    return $nf
}
# the figures of a result file (stale or missing: an error naming it)
proc xcp::res {f} { obra::read_results $f }
