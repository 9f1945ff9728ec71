#!/usr/bin/env tclsh
# summary.tcl -- reports/summary.txt: spec table pre/post-layout, extra corners, MC, layout sign-off, faults.
source [file join [file dirname [info script]] common.tcl]
set root $obra::root
proc sh {args} { catch {exec {*}$args 2>@1} out; return $out }
set t "OBRA summary (make), [clock format [clock seconds] -format %Y-%m-%d -gmt 1]\n\n"
set post [file join $root build results_post]
if {[file isdirectory $post]} {
    append t [sh tclsh [file join $root spec check.tcl] -results [file join $root build results] -post $post -stage all -title "pre / post-layout"]\n
} else {
    append t [sh tclsh [file join $root spec check.tcl] -results [file join $root build results] -stage pre]\n
}
set xc [file join $root build spec_xcorners.txt]
if {[file exists $xc]} { set h [open $xc]; append t "\n" [read $h]; close $h }
append t "\n"
foreach c {tt ss ff} {
    foreach {st d} {schematic results extracted results_post} {
        set f [file join $root build $d column_threshold_mc_$c.txt]
        if {[file exists $f]} {
            set r [obra::read_results $f]
            append t [format "MC %s %s: %d samples seed %d: column threshold after a write mean %.2f mV sigma %.3f mV, step margin min %.0f ps\n" \
                $c $st [dict get $r nsamp] [dict get $r seed] [dict get $r thr_w_mv] [dict get $r thr_sigma_mv] [dict get $r step_margin_ps]]
        }
    }
}
foreach r {drc.txt lvs.txt areas.txt access_3sigma.txt threshold.txt threshold_post.txt} {
    set f [file join $root reports $r]
    if {[file exists $f]} { set h [open $f]; append t "\n" [read $h]; close $h }
}
# the faults were run by `make faults` (a prerequisite of `make`); their log is read, not re-run
set ff [file join $root build faults.txt]
if {[file exists $ff]} { set h [open $ff]; append t "\nplanted faults:\n" [read $h]; close $h } \
else { append t "\nplanted faults: not run (make faults)\n" }
# no machine path in a committed report: paths under the project print relative to it
obra::write_atomic [file join $root reports summary.txt] [string map [list "$root/" ""] $t]
puts -nonewline $t
