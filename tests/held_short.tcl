#!/usr/bin/env tclsh
# tests/held_short.tcl ?-makefile FILE? -- every result make test holds (make print-HELD) has a short form that
# make test simulates (issue 47). For each held result build/<sub>/<name>:
#   its short form build/short/<sub>/<name> is named by make print-HELD_SHORT, which the build step runs
#   (held-short among make print-TEST_TARGETS), and make -n -B runs a simulator on it (flow/bench.tcl or
#   flow/xcheck.tcl ... -out that file; never flow/hold.tcl, even with HOLD=1);
#   the short form is in build/ now, simulated in this run (a bench's or the runner's own header, no "# held:"
#   line), fresh, and agrees with the held result (flow/held_short.tcl: the same samples, the same words).
# Prints one line per held result (how its short form did), then "ok"; or the held results without a short form
# that make test simulates and agrees with (exit 1). A Makefile make cannot read, an empty list or a make that
# fails is exit 2, never a pass.
source [file join [file dirname [info script]] .. flow common.tcl]
set root $obra::root
set mk [file join $root Makefile]
if {[llength $argv] == 2 && [lindex $argv 0] eq "-makefile"} { set mk [file normalize [lindex $argv 1]] } elseif {[llength $argv]} {
    obra::die "usage: held_short.tcl ?-makefile FILE?"
}
if {![file readable $mk]} { obra::die "Makefile [obra::relpath $mk] not found" }
proc mkvar {name} {
    global root mk
    if {[catch {exec make -C $root -f $mk --no-print-directory -s print-$name 2>@1} out]} {
        obra::die "make print-$name on [obra::relpath $mk] failed: [lindex [split [string trim $out] \n] end]"
    }
    return [string trim $out]
}
set held [mkvar HELD]
set short [mkvar HELD_SHORT]
set tt [mkvar TEST_TARGETS]
if {[llength $held] < 10} { obra::die "make print-HELD names [llength $held] results (want the held set)" }
if {"held-short" ni $tt} { puts "the build step (TEST_TARGETS) does not run held-short: no short form is simulated by make test"; exit 1 }
# the short form of each held result: the same name under build/short
set want {}
foreach h $held {
    if {![regexp {^build/(results|results_post|results_v2|xcheck)/([^/]+\.txt)$} $h -> sub name]} { obra::die "held entry $h is not a result" }
    lappend want $h build/short/$sub/$name
}
# one dry run for all of them (-k: a short form without a rule is reported and the others still listed)
set rc [catch {exec make -C $root -f $mk --no-print-directory -n -k -B HOLD=1 {*}[dict values $want] 2>@1} dry]
set dry [split $dry \n]
set bad {}; set how {}
foreach {h s} $want {
    if {$s ni $short} { lappend bad "$h: no short form ($s is not in make print-HELD_SHORT)"; continue }
    set re [string map {. \\.} $s]
    set norule [lsearch -inline -regexp $dry "No rule to make target '$re'"]
    if {$norule ne ""} { lappend bad "$h: no short form make can run ([string trim $norule])"; continue }
    if {[lsearch -regexp $dry "(flow/bench\\.tcl|flow/xcheck\\.tcl) .*-out ${re}(\\s|$)"] < 0} { lappend bad "$h: make -n runs no simulator on $s"; continue }
    if {[lsearch -regexp $dry "flow/hold\\.tcl \\S+ ${re}(\\s|$)"] >= 0} { lappend bad "$h: $s is copied, not simulated"; continue }
    set f [file join $root $s]
    if {![file exists $f]} { lappend bad "$h: $s was not made in this run"; continue }
    set t [obra::read_file $f]
    if {[regexp -line {^# held:} $t] || ![regexp {^# (\S+ corner=\S+ .*time_s=|xcheck \S+ corner=)} $t]} { lappend bad "$h: $s is not a simulator's own result"; continue }
    lassign [obra::run tclsh [file join $root flow held_short.tcl] $f [file join $root $h]] rc out
    if {$rc} { lappend bad "$h: [string trim $out]"; continue }
    lappend how [string trim $out]
}
if {[llength $bad]} { puts "held results without a short form make test simulates and agrees with: [join $bad {; }]"; exit 1 }
puts [join $how \n]
puts ok
