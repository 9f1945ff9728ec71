#!/usr/bin/env tclsh
# notmet_count.tcl ?FILE? -- number of entries on the list of figures not yet met (spec/notmet.tcl);
# make release refuses unless it is 0. A malformed list stops with one line (exit 2).
source [file join [file dirname [info script]] common.tcl]
set f [expr {[llength $argv] ? [lindex $argv 0] : [file join $obra::root spec notmet.tcl]}]
if {![file readable $f]} { obra::die "not-met list $f not found" }
set n 0
proc notmet {id corner stage body} { global n; obra::corner $corner; incr n }
if {[catch {source $f} err]} { obra::die "not-met list $f: $err" }
puts $n
