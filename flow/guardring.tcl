#!/usr/bin/env tclsh
# guardring.tcl -- guard-ring check of a cell's layout (wraps flow/guardring.py, KLayout Python).
#   tclsh flow/guardring.tcl CELL ?GDS?    check build/CELL/CELL.gds -> build/CELL/guardring.txt
#                                          (or GDS -> guardring.txt in the folder of GDS)
# (a copy missing one side of the NSR-SA's ring: the planted fault faults/nsrsa_no_guardring.tcl; every
# real cell and the tile: make test)
# Every MOS active region must lie inside a hole of a closed tie ring: p+ substrate tie on VSS,
# or n+ well tie on VDD (the net is found by extraction up to TopMetal1 and the port labels).
# Exit: 0 pass, 1 fail, 2 bad input / tool failure.
source [file join [file dirname [info script]] common.tcl]

proc usage {} { obra::die "usage: guardring.tcl CELL ?GDS?" }
if {![info exists ::env(PYTHON_EXE)]} { obra::die "PYTHON_EXE is not set (the kit tools' python with klayout)" }
set py [file join $obra::root flow guardring.py]

# run the check; returns the exit code of guardring.py (0 pass, 1 fail), dies on 2
proc check {gds top report} {
    global py
    if {![file exists $gds]} { obra::die "$gds missing (run: tclsh flow/layout.tcl gds $top)" }
    file delete -force $report
    set rc [catch {exec $::env(PYTHON_EXE) $py $gds --top $top --out $report 2>@1} out opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else { obra::die "guardring.py: [lindex [split $out \n] 0]" }
    }
    # a verdict only from a whole report: its count lines, and failures > 0 exactly when it says FAIL
    if {$code ni {0 1}} { file delete -force $report; obra::die "guardring.py failed on $gds (exit $code): [lindex [split [string trim $out] \n] end]" }
    set t [expr {[file exists $report] ? [obra::read_file $report] : ""}]
    if {![regexp -line {^\S+ guardring_mos_regions (\d+)$} $t -> nr] || ![regexp -line {^\S+ guardring_failures (\d+)$} $t -> nf]
        || ($nf > 0) != ($code == 1) || $nr == 0} {
        file delete -force $report; obra::die "guardring.py on $gds: no readable verdict in its report (exit $code)"
    }
    return $code
}

if {[llength $argv] < 1 || [llength $argv] > 2} usage
set cell [lindex $argv 0]
set bld [file join $obra::root build $cell]
set gds [expr {[llength $argv] == 2 ? [lindex $argv 1] : [file join $bld $cell.gds]}]
# the report goes to build/CELL, or next to a GDS given explicitly (e.g. a planted fault's copy)
set out [expr {[llength $argv] == 2 ? [file join [file dirname [file normalize $gds]] guardring.txt] : [file join $bld guardring.txt]}]
file mkdir [file dirname $out]
set r [check $gds $cell $out]
puts "guardring $cell: [expr {$r ? "FAIL" : "pass"}] ($out)"
exit $r
