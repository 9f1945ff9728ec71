#!/usr/bin/env tclsh
# summary.tcl ?-reports DIR? ?-faults FILE? ?-out FILE? -- the summary of the main job: the spec table
# pre/post-layout, the extra corners, the 40-sample MC rows, layout sign-off, the threshold and access
# reports and the planted faults.
#   -reports DIR  where the reports are read (default reports/: spec_pre_post.txt, spec_xcorners.txt,
#                 drc.txt, lvs.txt, areas.txt, access_3sigma.txt, threshold.txt, threshold_post.txt);
#                 make test's short form reads its copies under build/tests/main
#   -faults FILE  the log of faults/run.tcl (default build/faults.txt, written by make faults)
#   -out FILE     default reports/summary.txt
# The same inputs give the same file: no date, no run time (a fault's seconds are dropped). A missing
# input or an unparsed fault line stops it with one line (exit 2) and writes nothing.
source [file join [file dirname [info script]] common.tcl]
set root $obra::root
set opt [dict create -reports [file join $root reports] -faults [file join $root build faults.txt] \
    -out [file join $root reports summary.txt]]
if {[llength $argv] % 2} { obra::die "usage: summary.tcl ?-reports DIR? ?-faults FILE? ?-out FILE?" }
foreach {k v} $argv {
    if {![dict exists $opt $k]} { obra::die "usage: summary.tcl ?-reports DIR? ?-faults FILE? ?-out FILE? (unknown option '$k')" }
    dict set opt $k [file normalize $v]
}
set rep [dict get $opt -reports]
proc slurp {f} {
    if {![file readable $f]} { obra::die "summary input [obra::relpath $f] is missing (nothing written)" }
    string trimright [obra::read_file $f]
}
set t "OBRA summary (make)\n\n"
append t [slurp [file join $rep spec_pre_post.txt]]\n
append t "\n" [slurp [file join $rep spec_xcorners.txt]]\n\n
foreach c {tt ss ff} {
    foreach {st d} {schematic results extracted results_post} {
        set f [file join $root build $d column_threshold_mc_$c.txt]
        if {![file exists $f]} { obra::die "summary input [obra::relpath $f] is missing (nothing written)" }
        set r [obra::read_results $f]
        append t [format "MC %s %s: %d samples seed %d: column threshold after a write mean %.2f mV sigma %.3f mV, step margin min %.0f ps\n" \
            $c $st [dict get $r nsamp] [dict get $r seed] [dict get $r thr_w_mv] [dict get $r thr_sigma_mv] [dict get $r step_margin_ps]]
    }
}
foreach r {drc.txt lvs.txt areas.txt access_3sigma.txt threshold.txt threshold_post.txt} {
    append t "\n" [slurp [file join $rep $r]] \n
}
# the planted faults: one line each, "NAME: what -> caught|NOT caught|SETUP-ERROR (S s)"; the seconds go
# (a line names its fault: one of faults/*.tcl; a fault may print more than one line)
set names [lmap f [glob -nocomplain -directory [file join $root faults] *.tcl] {file rootname [file tail $f]}]
set lines {}
foreach line [split [slurp [dict get $opt -faults]] \n] {
    if {[regexp {^(\S+): } $line -> n] && $n in $names && $n ne "run"} { lappend lines [regsub { \(\d+(?:\.\d+)? s\)$} $line ""]
    } elseif {[regexp {^FAULT MISSED: (\S+)$} $line -> n] && $n in $names} { lappend lines $line
    } else { obra::die "faults log [obra::relpath [dict get $opt -faults]]: unparsed line '$line' (nothing written)" }
}
if {![llength $lines]} { obra::die "faults log [obra::relpath [dict get $opt -faults]] lists no fault (nothing written)" }
append t "\nplanted faults:\n[join $lines \n]\n"
# no machine path in a committed report: paths under the project print relative to it
obra::write_atomic [dict get $opt -out] [string map [list "$root/" ""] $t]
puts -nonewline $t
