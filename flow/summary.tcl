#!/usr/bin/env tclsh
# summary.tcl -- reports/summary.txt: the spec table (pre-layout) and the MC summary.
source [file join [file dirname [info script]] common.tcl]
set root $obra::root
set rc [catch {exec tclsh [file join $root spec check.tcl] -results [file join $root build results] -stage pre} spec]
set t "OBRA summary (make), [clock format [clock seconds] -format %Y-%m-%d -gmt 1]\n\n$spec\n"
foreach c {tt ss ff} {
    set f [file join $root build results nsrsa_mc_$c.txt]
    if {[file exists $f]} {
        set r [obra::read_results $f]
        append t [format "MC %s: %d samples seed %d: threshold mean %.2f mV sigma %.3f mV\n" $c \
            [dict get $r nsamp] [dict get $r seed] [dict get $r thr_mv] [dict get $r thr_sigma_mv]]
    }
}
append t "layout rows (sa_area, sa_pitch) wait for the leaf-cell layouts (issue 5).\n"
obra::write_atomic [file join $root reports summary.txt] $t
puts -nonewline $t
exit $rc
