#!/usr/bin/env tclsh
# lib_check.tcl [LIBDIR] [RESULTS] -- the Liberty views parse (OpenSTA, yosys) and OpenSTA's
# WL<i> -> QB<i> delay of array16_<corner>.lib, with set_input_transition on wl<i> and set_load on
# qb<i> at a grid point of the bench, equals the bench's d_<i>_<j>_ps of column_read_nldm_<corner>.txt
# (WL ports 0..15, corners tt ss ff; grid points: the centre 2_2 = 100 ps / 5 fF and the corner 3_3
# = 300 ps / 20 fF, their index values read from the result file). Prints "ok" and exits 0, or one
# line per finding and exits 1. Used by tests/run.tcl; defaults: views/lib, build/results_post
# (the extracted figures the views are generated from).
source [file join [file dirname [info script]] .. flow common.tcl]
set root $obra::root
set libdir  [file normalize [expr {[llength $argv] > 0 ? [lindex $argv 0] : [file join $root views lib]}]]
set resdir  [file normalize [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root build results_post]}]]
set work [file join $root build tests lib_check]
file delete -force $work; file mkdir $work
set bad {}
foreach tool {sta yosys} { if {[auto_execok $tool] eq ""} { lappend bad "$tool not on PATH" } }
if {[llength $bad]} { puts [join $bad \n]; exit 1 }

# a top that wires WL<i> -> array16 -> QB<i>
set v "module top (\n"
for {set i 0} {$i < 16} {incr i} { lappend io wl$i qb$i }
append v "  [join $io {, }]);\n"
for {set i 0} {$i < 16} {incr i} { append v "  input wl$i; output qb$i;\n" }
append v "  array16 u ("
for {set i 0} {$i < 16} {incr i} { lappend conn ".WL$i\(wl$i)" ".QB$i\(qb$i)" }
append v "[join $conn {, }]);\nendmodule\n"
set h [open [file join $work top.v] w]; puts $h $v; close $h

foreach c {tt ss ff} {
    foreach cell {array16 nsrsa} {
        set lib [file join $libdir ${cell}_$c.lib]
        if {![file exists $lib]} { lappend bad "$lib missing"; continue }
        if {[catch {exec yosys -q -p "read_liberty -lib $lib" 2>@1} out]} {
            lappend bad "yosys cannot read $cell\_$c.lib: [lindex [split $out \n] 0]"
        }
    }
    set lib [file join $libdir array16_$c.lib]
    if {![file exists $lib]} continue
    set nlf [file join $resdir column_read_nldm_$c.txt]
    if {![file exists $nlf]} { lappend bad "$nlf missing"; continue }
    set nl [obra::read_results $nlf]
    foreach pt {2_2 3_3} {
        lassign [split $pt _] gi gj
        foreach k [list tr_idx_${gi}_ps cl_idx_${gj}_ff d_${pt}_ps] {
            if {![dict exists $nl $k]} { lappend bad "$nlf has no $k"; continue 2 }
        }
        set want [dict get $nl d_${pt}_ps]
        set tr [dict get $nl tr_idx_${gi}_ps]; set cl [dict get $nl cl_idx_${gj}_ff]
        set s "read_liberty [list $lib]\nread_verilog [list [file join $work top.v]]\nlink_design top\n"
        append s "set_input_transition $tr \[get_ports wl*\]\nset_load $cl \[get_ports qb*\]\n"
        for {set i 0} {$i < 16} {incr i} {
            append s "puts \"ARC $i\"\nreport_checks -unconstrained -from \[get_ports wl$i\] -to \[get_ports qb$i\] -digits 3\n"
        }
        set scr [file join $work sta_${c}_$pt.tcl]
        set h [open $scr w]; puts $h $s; close $h
        catch {exec sta -no_init -no_splash -exit $scr 2>@1} out
        set h [open [file join $work sta_${c}_$pt.log] w]; puts $h $out; close $h
        if {[regexp -line {^.*Error.*$} $out err]} { lappend bad "sta on array16_$c.lib: $err"; continue }
        set got {}
        foreach blk [lrange [split [regsub -all {ARC } $out \x01] \x01] 1 end] {
            if {[regexp {^(\d+)\n.*?([-0-9.]+)\s+data arrival time} $blk -> i t]} { dict set got $i $t }
        }
        for {set i 0} {$i < 16} {incr i} {
            if {![dict exists $got $i]} { lappend bad "$c: sta found no WL$i -> QB$i path"; continue }
            set t [dict get $got $i]
            if {abs($t - $want) > 0.001} {
                lappend bad "$c: WL$i -> QB$i at $tr ps / $cl fF is $t ps in array16_$c.lib, column_read_nldm_$c.txt d_${pt}_ps says $want ps"
            }
        }
    }
}
if {[llength $bad]} { puts [join $bad \n]; exit 1 }
puts ok
