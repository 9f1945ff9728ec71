#!/usr/bin/env tclsh
# tests/mainjob_check.tcl ?-makefile FILE? ?-stamps DIR? -- every step of the main job is exercised by make test.
# Lists the prerequisites of `all` from make's own database (make -pq all: what `make` runs), and the build
# step's targets (TEST_TARGETS, as make expands them). A step is exercised
# when the build step runs it, or when its short form short-<step> is a target of the Makefile and ran in
# this make test: DIR/short-<step>.ok, written by its last recipe line (make test-main-short, default DIR
# build/tests/main). Prints "ok" and one line per step (how it is exercised), or the steps that are not
# (exit 1). A Makefile that make cannot read, no `all` rule, an empty list or a missing stamp folder is a
# failure (exit 2), never a pass.
source [file join [file dirname [info script]] .. flow common.tcl]
set root $obra::root
set opt [dict create -makefile [file join $root Makefile] -stamps [file join $root build tests main]]
if {[llength $argv] % 2} { obra::die "usage: mainjob_check.tcl ?-makefile FILE? ?-stamps DIR?" }
foreach {k v} $argv {
    if {![dict exists $opt $k]} { obra::die "usage: mainjob_check.tcl ?-makefile FILE? ?-stamps DIR? (unknown option '$k')" }
    dict set opt $k [file normalize $v]
}
set mk [dict get $opt -makefile]
if {![file readable $mk]} { obra::die "Makefile [obra::relpath $mk] not found" }
set stamps [dict get $opt -stamps]
if {![file isdirectory $stamps]} { obra::die "no stamps folder [obra::relpath $stamps] (make test-main-short did not run)" }
# make's database (nothing is run: -q, and -p prints the rules it read)
set rc [catch {exec make -C $root -f $mk --no-print-directory -pq all 2>@1} db opts]
if {$rc && [lindex [dict get $opts -errorcode] 0] eq "CHILDSTATUS" && [lindex [dict get $opts -errorcode] 2] > 1} {
    obra::die "make -pq all on [obra::relpath $mk] failed: [lindex [split [string trim $db] \n] end]"
}
set targets {}
foreach line [split $db \n] {
    if {[regexp {^([A-Za-z0-9_./%-]+):(?:[^=]|$)} $line -> t]} { dict set targets $t 1 }
}
set allrule [lsearch -all -inline -regexp [split $db \n] {^all:( |$)}]
if {[llength $allrule] != 1} { obra::die "[obra::relpath $mk]: [llength $allrule] 'all' rules in make's database (want 1)" }
set main [lrange [lindex $allrule 0] 1 end]
if {![llength $main]} { obra::die "[obra::relpath $mk]: the rule 'all' has no prerequisites" }
set rc [catch {exec make -C $root -f $mk --no-print-directory -s print-TEST_TARGETS 2>@1} tt]
if {$rc || ![llength $tt]} { obra::die "[obra::relpath $mk]: make print-TEST_TARGETS failed or empty: [string trim $tt]" }
set bad {}; set how {}
foreach p $main {
    if {$p in $tt} { lappend how "$p: build step"; continue }
    if {![dict exists $targets short-$p]} { lappend bad "$p: no short form (no target short-$p)"; continue }
    if {![file exists [file join $stamps short-$p.ok]]} { lappend bad "$p: short-$p did not run in this make test (no [obra::relpath [file join $stamps short-$p.ok]])"; continue }
    lappend how "$p: short-$p"
}
if {[llength $bad]} { puts "steps of the main job make test does not exercise: [join $bad {; }]"; exit 1 }
puts "ok"
puts [join $how \n]
