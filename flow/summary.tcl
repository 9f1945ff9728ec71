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
    set f [file join $root build results nsrsa_mc_$c.txt]
    if {[file exists $f]} {
        set r [obra::read_results $f]
        append t [format "MC %s: %d samples seed %d: threshold mean %.2f mV sigma %.3f mV\n" $c \
            [dict get $r nsamp] [dict get $r seed] [dict get $r thr_mv] [dict get $r thr_sigma_mv]]
    }
}
foreach r {drc.txt lvs.txt areas.txt access_3sigma.txt nsrsa_threshold_floating_post.txt} {
    set f [file join $root reports $r]
    if {[file exists $f]} { set h [open $f]; append t "\n" [read $h]; close $h }
}
# the faults were run by `make faults` (a prerequisite of `make`); their log is read, not re-run
set ff [file join $root build faults.txt]
if {[file exists $ff]} { set h [open $ff]; append t "\nplanted faults:\n" [read $h]; close $h } \
else { append t "\nplanted faults: not run (make faults)\n" }
obra::write_atomic [file join $root reports summary.txt] $t
puts -nonewline $t
