#!/usr/bin/env tclsh
# layout_report.tcl drc|lvs|area CELL... -- gather the per-cell sign-off reports of
# flow/layout.tcl into reports/drc.txt, reports/lvs.txt, reports/areas.txt; for area
# also the layout figures of the spec table (nsrsa area and pitch against two bitcells)
# into build/results and build/results_post (nsrsa_layout_tt.txt).
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] signoff_lib.tcl]
set argv [lassign $argv what]
if {$what ni {drc lvs area} || ![llength $argv]} { obra::die "usage: layout_report.tcl drc|lvs|area CELL..." }
set root $obra::root
set t "# $what sign-off per leaf cell ([clock format [clock seconds] -format %Y-%m-%d -gmt 1]); details in build/<cell>/$what.txt\n"
set bad 0
foreach c $argv {
    set f [file join $root build $c $what.txt]
    if {![file exists $f]} { append t [format "%-10s MISSING (no report: tool failure?)\n" $c]; incr bad; continue }
    set d [obra::read_report $f]
    switch $what {
        drc {
            set rules {}
            set h [open $f]
            foreach line [split [read $h] \n] {
                # the per-rule lines "klayout RULE N" / "magic {WHY} N"
                if {[string index $line 0] ne "#" && [llength $line] == 3 && [lindex $line 0] in {klayout magic}} { lappend rules "[lindex $line 1]=[lindex $line 2]" }
            }
            close $h
            set dn [expr {[dict exists $d drc_density] ? "  density rules failing [dict get $d drc_density] (kit-filled copy)" : ""}]
            set v [obra::drc_verdict $f]
            if {[catch {format "%-10s klayout %3s  magic %3s  total %3s  %s%s\n" $c [dict get $d drc_klayout] [dict get $d drc_magic] [dict get $d drc_errors] [join $rules " "] $dn} line]} {
                set line [format "%-10s BAD REPORT: %s\n" $c [expr {$v eq "ok" ? $line : $v}]]
            }
            append t $line
            if {$v ne "ok"} { incr bad }
        }
        lvs {
            set v [obra::lvs_verdict $f]
            if {[catch {format "%-10s netgen %-8s klayout %-8s property_errors %s\n" $c [dict get $d lvs_netgen] [dict get $d lvs_klayout] [dict get $d property_errors]} line]} {
                set line [format "%-10s BAD REPORT: %s\n" $c [expr {$v eq "ok" ? $line : $v}]]
            }
            append t $line
            if {$v ne "ok"} { incr bad }
        }
        area {
            append t [format "%-10s %7.3f x %7.3f um = %8.3f um2\n" $c [dict get $d width_um] [dict get $d height_um] [dict get $d area_um2]]
        }
    }
}
if {$what eq "area" && "nsrsa" in $argv && "bitcell" in $argv} {
    set sa [obra::read_report [file join $root build nsrsa area.txt]]
    set bc [obra::read_report [file join $root build bitcell area.txt]]
    set err [expr {abs([dict get $sa width_um] - 2*[dict get $bc width_um])}]
    set r "# nsrsa layout figures (build/nsrsa/area.txt, build/bitcell/area.txt)\narea_um2 [dict get $sa area_um2]\npitch_err_um [format %.4f $err]\n"
    foreach d {results results_post} { obra::write_atomic [file join $root build $d nsrsa_layout_tt.txt] $r }
    append t "nsrsa width [dict get $sa width_um] um vs two bitcell columns [expr {2*[dict get $bc width_um]}] um\n"
}
set name [dict get {drc drc.txt lvs lvs.txt area areas.txt} $what]
obra::write_atomic [file join $root reports $name] $t
puts -nonewline $t
exit [expr {$bad ? 1 : 0}]
