#!/usr/bin/env tclsh
# guardring.tcl -- guard-ring check of a cell's layout (wraps flow/guardring.py, KLayout Python).
#   tclsh flow/guardring.tcl CELL ?GDS?    check build/CELL/CELL.gds -> build/CELL/guardring.txt
#                                          (or GDS -> guardring.txt in the folder of GDS)
#   tclsh flow/guardring.tcl -selftest CELL
#       check the real layout (must pass), then two copies made with Magic under
#       build/guardring_test/: CELL_noring (all p+ substrate ties erased) and CELL_gap (a 0.5 um
#       gap cut into the ring's left side); both must fail.
# Every MOS active region must lie inside a hole of a closed tie ring: p+ substrate tie on VSS,
# or n+ well tie on VDD (the net is found by extraction up to TopMetal1 and the port labels).
# Exit: 0 pass (selftest: all three outcomes as expected), 1 fail, 2 bad input / tool failure.
source [file join [file dirname [info script]] common.tcl]

proc usage {} { obra::die "usage: guardring.tcl CELL ?GDS? | guardring.tcl -selftest CELL" }
if {![info exists ::env(PYTHON_EXE)]} { obra::die "PYTHON_EXE is not set (the kit tools' python with klayout)" }
set py [file join $obra::root flow guardring.py]

proc obra_read {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# run the check; returns the exit code of guardring.py (0 pass, 1 fail), dies on 2
proc check {gds top report} {
    global py
    if {![file exists $gds]} { obra::die "$gds missing (run: tclsh flow/layout.tcl gds $top)" }
    set rc [catch {exec $::env(PYTHON_EXE) $py $gds --top $top --out $report 2>@1} out opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else { obra::die "guardring.py: $out" }
    }
    if {$code == 2} { obra::die "guardring.py failed on $gds: $out" }
    return $code
}

if {[lindex $argv 0] eq "-selftest"} {
    if {[llength $argv] != 2} usage
    set cell [lindex $argv 1]
    set bld [file join $obra::root build $cell]
    set mag [file join $bld $cell.mag]
    if {![file exists $mag]} { obra::die "$mag missing (run: tclsh flow/layout.tcl gds $cell)" }
    set td [file join $obra::root build guardring_test]
    file mkdir $td
    # mutated copies, written by Magic from the saved layout
    set rc [file join [obra::pdk_root] ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set script [file join $td mutate_$cell.tcl]
    obra::write_atomic $script "cd [list $bld]
load $cell
select top cell
set bb \[box values\]
cd [list $td]
# copy 1: every p+ substrate tie erased
box values \[expr {\[lindex \$bb 0\]-1}\] \[expr {\[lindex \$bb 1\]-1}\] \[expr {\[lindex \$bb 2\]+1}\] \[expr {\[lindex \$bb 3\]+1}\]
erase psc
erase psd
gds write ${cell}_noring.gds
cd [list $bld]
flush $cell
select top cell
cd [list $td]
# copy 2: a 0.5 um gap in the left side of the ring
box values -1 25.20 0.30 25.70
erase psc
erase psd
gds write ${cell}_gap.gds
quit -noprompt
"
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null >& [file join $td mutate_$cell.log]} err]} {
        obra::die "magic failed making the mutated copies: $err"
    }
    set ok 1
    set real [check [file join $bld $cell.gds] $cell [file join $bld guardring.txt]]
    puts "guardring $cell (real layout): [expr {$real ? "FAIL" : "pass"}] (build/$cell/guardring.txt)"
    if {$real != 0} { set ok 0 }
    foreach m {noring gap} {
        set r [check [file join $td ${cell}_$m.gds] $cell [file join $td ${cell}_$m.txt]]
        set nf [lindex [regexp -inline -line {guardring_failures (\d+)} [obra_read [file join $td ${cell}_$m.txt]]] 1]
        puts "guardring $cell copy '$m': [expr {$r ? "FAIL as expected ($nf MOS regions not enclosed)" : "pass (UNEXPECTED)"}] (build/guardring_test/${cell}_$m.txt)"
        if {$r == 0} { set ok 0 }
    }
    exit [expr {$ok ? 0 : 1}]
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
