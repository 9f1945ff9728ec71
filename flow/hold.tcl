#!/usr/bin/env tclsh
# hold.tcl HELD OUT -- make test's build step (make HOLD=1) takes a result that make held committed
# (reports/held/<sub>/X.txt, written by flow/freeze.tcl -by held from the main job's own run) instead of
# running its bench: the 40-sample Monte Carlo, the array pattern and the long second simulations, which
# make test cannot run within its budget on two cores. HELD is copied to OUT with one line saying so.
# Stops with one line (exit 2) and writes nothing when HELD is missing, is not a copy freeze.tcl wrote,
# names no source, or is stale (a source it was made from changed since: run make held, which re-runs
# its bench, and commit reports/held).
source [file join [file dirname [info script]] common.tcl]
if {[llength $argv] != 2} { obra::die "usage: hold.tcl HELD OUT" }
lassign $argv held out
set p [obra::relpath $held]
if {![file exists $held]} { obra::die "held result $p missing (make held writes it)" }
set t [obra::read_file $held]
if {![regexp -line {^# committed by flow/freeze\.tcl from (\S+) \(make held\)} $t -> from]} {
    obra::die "$p is not a held result (no line '# committed by flow/freeze.tcl from ... (make held)')"
}
if {![regexp -line {^# input \S+ \S+$} $t]} { obra::die "$p names no source it was made from" }
set bad [obra::stale_inputs $held]
if {$bad ne ""} { obra::die "held result $p is stale: $bad (make held re-runs it; commit reports/held)" }
if {[obra::relpath $out] ne $from} { obra::die "$p was made as $from, not [obra::relpath $out]" }
set lines [split [string trimright $t \n] \n]
set o "[lindex $lines 0]\n# held: copied from $p by flow/hold.tcl (make test does not run this bench; make held does)\n"
append o [join [lrange $lines 1 end] \n] \n
# the held copy carries its samples ('# sample' lines): a .samples file an earlier run of the bench left beside
# OUT is not this result's
file delete -force $out.samples
obra::write_atomic $out $o
