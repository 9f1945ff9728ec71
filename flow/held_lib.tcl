# held_lib.tcl -- the per-sample lines of a Monte Carlo result, for flow/freeze.tcl (make held) and
# flow/held_short.tcl (make test) and tests/use.tcl: kept out of common.tcl, which every bench result names as an input.
# (common.tcl once, as flow/signoff_lib.tcl does: a caller that has it, tests/run.tcl with its own obra::die, keeps it)
if {[info procs ::obra::die] eq ""} { source [file join [file dirname [file normalize [info script]]] common.tcl] }

# The samples of result F, as {SOURCE LINES}: a held copy's own "# sample I ..." lines (flow/freeze.tcl -by held
# writes them; SOURCE is F), else the lines of the F.samples file its runner wrote beside it (flow/bench.tcl,
# flow/xcheck.tcl; SOURCE is that file; its "#" and blank lines left out), else {"" {}}. A line is what follows
# SAMPLE in the run's log: the index, then the fields.
proc obra::result_samples {f} {
    set own {}
    foreach l [split [obra::read_file $f] \n] { if {[regexp {^# sample (.*)$} $l -> r]} { lappend own $r } }
    if {[llength $own]} { return [list $f $own] }
    if {![file exists $f.samples]} { return [list "" {}] }
    list $f.samples [lsearch -all -inline -not -regexp [split [obra::read_file $f.samples] \n] {^(#.*|\s*)$}]
}
