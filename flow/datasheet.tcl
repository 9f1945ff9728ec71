#!/usr/bin/env tclsh
# datasheet.tcl ?-results DIR? ?-post DIR? ?-out FILE? -- views/datasheet.md = views/datasheet.in.md +
# the measured tables, copied, never typed:
#   the spec table pre / post-layout: spec/check.tcl -stage all over build/results and build/results_post
#     (-results / -post for other folders; `make views` builds them: sim and mc-spec, schematic and
#     extracted, and pex for the layout rows)
#   the reports `make` commits: reports/spec_xcorners.txt, threshold.txt, threshold_post.txt,
#     nsrsa_mc500.txt, access_3sigma.txt, latch_vs_nsrsa.txt, column8t.txt, areas.txt, drc.txt, lvs.txt
# A missing input (the template, a report, a figure the spec check finds MISSING, a stale result)
# stops with one line (exit 2) and leaves the datasheet as it was; -out FILE writes FILE instead.
source [file join [file dirname [info script]] common.tcl]
set root $obra::root
set opt [dict create -results [file join $root build results] -post [file join $root build results_post] \
    -out [file join $root views datasheet.md]]
if {[llength $argv] % 2} { obra::die "usage: datasheet.tcl ?-results DIR? ?-post DIR? ?-out FILE?" }
foreach {k v} $argv {
    if {![dict exists $opt $k]} { obra::die "usage: datasheet.tcl ?-results DIR? ?-post DIR? ?-out FILE? (unknown option '$k')" }
    dict set opt $k [file normalize $v]
}
proc slurp {rel} {
    set f [file join $::root $rel]
    if {![file readable $f]} { obra::die "datasheet input $rel is missing (make writes it; nothing written)" }
    string trimright [obra::read_file $f]
}
set t [slurp views/datasheet.in.md]
lassign [obra::run tclsh [file join $root spec check.tcl] -results [dict get $opt -results] \
    -post [dict get $opt -post] -stage all -title "pre / post-layout"] rc spec
set spec [string trimright $spec]
if {$rc ni {0 1}} {
    obra::die "spec check failed (exit $rc): [lindex [split [string trim $spec] \n] end] (nothing written)"
}
set miss [lsearch -all -inline [split $spec \n] *MISSING*]
if {[llength $miss]} {
    regexp {^\S+} [lindex $miss 0] first
    obra::die "spec check: [llength $miss] rows with a MISSING figure (first: $first): make views builds them (nothing written)"
}
# the corners with the MiM corner each is paired with: the corner rows of the spec table, copied
set xc {}
namespace eval dscorners { proc row {args} {}; proc corner {name body} { lappend ::xc $name $body } }
if {[catch {namespace eval dscorners [list source [file join $root spec table.tcl]]} err]} { obra::die "spec/table.tcl: $err (nothing written)" }
set ct "| corner | MOS models | MiM capacitors | temperature | supply |\n|---|---|---|---|---|\n"
foreach {n b} $xc { append ct "| $n | [dict get $b mos] | [dict get $b cap] | [dict get $b temp] °C | [dict get $b vdd] V |\n" }
append t "\n\n## Corners (the corner rows of spec/table.tcl)\n\nThe slow MOS corner runs with the worst-case MiM (`cap_wcs`: the largest C1, CK, C2), the fast one with the best-case MiM (`cap_bcs`), every other with the typical MiM; the benches and the independent second simulation (`flow/xcheck.tcl`) read these pairs.\n\n$ct"
append t "\n\n## Specification table (schematic / extracted)\n\n```\n$spec\n```\n"
append t "\n## Extra corners: fs / sf (1.20 V, 27 °C) under the typical rows, ss_cold (1.08 V, −40 °C) under the ss rows, ff_hot (1.32 V, 125 °C) under the ff rows\n\n```\n[slurp reports/spec_xcorners.txt]\n```\n"
append t "\n## Threshold: the column read (spec) beside the amplifier alone with BL driven (schematic, then extracted)\n\n```\n[slurp reports/threshold.txt]\n\n[slurp reports/threshold_post.txt]\n```\n"
append t "\n## Threshold Monte Carlo (500 samples per corner)\n\n```\n[slurp reports/nsrsa_mc500.txt]\n```\n"
append t "\n## Access time, NSR-SA vs latch SA (information)\n\n```\n[slurp reports/access_3sigma.txt]\n```\n"
append t "\n## NSR-SA vs latch SA with its real strobe (information; reports/latch_vs_nsrsa.txt)\n\n```\n[slurp reports/latch_vs_nsrsa.txt]\n```\n"
append t "\n## 8T read-port column (reports/column8t.txt)\n\n```\n[slurp reports/column8t.txt]\n```\n"
append t "\n## Layout\n\n```\n[slurp reports/areas.txt]\n[slurp reports/drc.txt]\n[slurp reports/lvs.txt]\n```\n"
# no machine path in the committed datasheet: paths under the project print relative to it
set out [dict get $opt -out]
obra::write_atomic $out [string map [list "$root/" ""] $t]
puts "datasheet: [obra::relpath $out] written"
