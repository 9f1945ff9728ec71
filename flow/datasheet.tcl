#!/usr/bin/env tclsh
# datasheet.tcl -- views/datasheet.md = views/datasheet.in.md + the measured tables
# (spec check pre/post, Monte Carlo, access times, layout areas), copied, never typed.
source [file join [file dirname [info script]] common.tcl]
set root $obra::root
proc slurp {f} { if {![file exists $f]} { return "(not measured yet: $f)" }; set h [open $f]; set t [read $h]; close $h; return [string trimright $t] }
set t [slurp [file join $root views datasheet.in.md]]
append t "\n\n## Specification table (schematic / extracted)\n\n```\n"
catch {exec tclsh [file join $root spec check.tcl] -results [file join $root build results] \
    -post [file join $root build results_post] -stage all -title "pre / post-layout"} spec
append t [string trimright $spec] "\n```\n"
append t "\n## Extra corners: fs / sf (1.20 V, 27 °C) under the typical rows, ss_cold (1.08 V, −40 °C) under the ss rows, ff_hot (1.32 V, 125 °C) under the ff rows\n\n```\n[slurp [file join $root reports spec_xcorners.txt]]\n```\n"
append t "\n## Threshold: the column read (spec) beside the amplifier alone with BL driven (schematic, then extracted)\n\n```\n[slurp [file join $root reports threshold.txt]]\n\n[slurp [file join $root reports threshold_post.txt]]\n```\n"
append t "\n## Threshold Monte Carlo (500 samples per corner)\n\n```\n[slurp [file join $root reports nsrsa_mc500.txt]]\n```\n"
append t "\n## Access time, NSR-SA vs latch SA (information)\n\n```\n[slurp [file join $root reports access_3sigma.txt]]\n```\n"
append t "\n## NSR-SA vs latch SA with its real strobe (information; reports/latch_vs_nsrsa.txt)\n\n```\n[slurp [file join $root reports latch_vs_nsrsa.txt]]\n```\n"
append t "\n## 8T read-port column (reports/column8t.txt)\n\n```\n[slurp [file join $root reports column8t.txt]]\n```\n"
append t "\n## Layout\n\n```\n[slurp [file join $root reports areas.txt]]\n[slurp [file join $root reports drc.txt]]\n[slurp [file join $root reports lvs.txt]]\n```\n"
# no machine path in the committed datasheet: paths under the project print relative to it
obra::write_atomic [file join $root views datasheet.md] [string map [list "$root/" ""] $t]
puts "views/datasheet.md written"
