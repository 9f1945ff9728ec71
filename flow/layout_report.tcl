#!/usr/bin/env tclsh
# layout_report.tcl drc|lvs|area ?-out FILE? CELL... -- gather the per-cell sign-off reports of
# flow/layout.tcl into reports/drc.txt, reports/lvs.txt, reports/areas.txt (make reports), or into
# FILE (make drc|lvs|pex and make test: under build/, so that they never rewrite the committed ones); for area
# also the layout figures of the spec table (nsrsa area and pitch against two bitcells)
# into build/results and build/results_post (nsrsa_layout_tt.txt):
#   area_um2            the SA's area: the larger of area_drawn_um2 and area_row_share_um2
#   area_box_um2        its abutment box (prBoundary 189/0 = FIXED_BBOX = LEF SIZE; the tiling pitch)
#   area_drawn_um2      its drawn extent over every layer (the p+ ring overhangs the box)
#   area_row_share_um2  its share of the tile's SA row: in build/array16/array16.gds, for each row of
#                       nsrsa placements, the drawn extent of the row / its placements (the larger row);
#                       left out, and said so, when array16 is not among the CELLs
#   pitch_err_um        |width of the abutment box - 2 x the bitcell's|
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] signoff_lib.tcl]
source [file join [file dirname [info script]] boundary_lib.tcl]
source [file join [file dirname [info script]] notmet_lib.tcl]
set argv [lassign $argv what]
set root $obra::root
set names {drc drc.txt lvs lvs.txt area areas.txt}
set out [expr {[dict exists $names $what] ? [file join $root reports [dict get $names $what]] : ""}]
if {[lindex $argv 0] eq "-out"} { set out [lindex $argv 1]; set argv [lrange $argv 2 end] }
if {$out eq "" || ![llength $argv]} { obra::die "usage: layout_report.tcl drc|lvs|area ?-out FILE? CELL..." }
set t "# $what sign-off per leaf cell; details in build/<cell>/$what.txt\n"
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
            # a failure on the tile's density minima alone, listed on spec/notmet.tcl: printed, not a failure of the report
            set item [obra::drc_density_miss $c $v]
            if {$item ne "" && [obra::notmet_item_listed $item]} {
                set dn "$dn, not met: spec/notmet.tcl item $item"
                set v ok
            }
            if {[catch {format "%-10s klayout %3s  magic %3s  total %3s  %s%s\n" $c [dict get $d drc_klayout] [dict get $d drc_magic] [dict get $d drc_errors] [join $rules " "] $dn} line]} {
                set line [format "%-10s BAD REPORT: %s\n" $c [expr {$v eq "ok" ? $line : $v}]]
            }
            append t $line
            if {$v ne "ok"} { incr bad }
        }
        lvs {
            set v [obra::lvs_verdict $f]
            if {[catch {format "%-10s netgen %-8s klayout %-8s property_errors %s  port_order %s\n" $c [dict get $d lvs_netgen] [dict get $d lvs_klayout] [dict get $d property_errors] [dict get $d lvs_ports]} line]} {
                set line [format "%-10s BAD REPORT: %s\n" $c [expr {$v eq "ok" ? $line : $v}]]
            }
            append t $line
            if {$v ne "ok"} { incr bad }
        }
        area {
            if {![dict exists $d area_drawn_um2]} { append t [format "%-10s OLD REPORT (no drawn extent: run tclsh flow/layout.tcl area %s)\n" $c $c]; incr bad; continue }
            append t [format "%-10s box %7.3f x %7.3f um = %8.3f um2   drawn %7.3f x %7.3f um = %8.3f um2\n" $c [dict get $d width_um] [dict get $d height_um] [dict get $d area_um2] \
                          [dict get $d drawn_width_um] [dict get $d drawn_height_um] [dict get $d area_drawn_um2]]
        }
    }
}
if {$what eq "area" && "nsrsa" in $argv && "bitcell" in $argv} {
    set sa [obra::read_report [file join $root build nsrsa area.txt]]
    set bc [obra::read_report [file join $root build bitcell area.txt]]
    if {![dict exists $sa area_drawn_um2] || ![dict exists $bc width_um]} { obra::die "build/nsrsa/area.txt or build/bitcell/area.txt missing or old (run: make pex)" }
    set err [expr {abs([dict get $sa width_um] - 2*[dict get $bc width_um])}]
    set abox [dict get $sa area_um2]; set adrawn [dict get $sa area_drawn_um2]
    set tile [file join $root build array16 array16.gds]
    set src "build/nsrsa/area.txt, build/bitcell/area.txt"
    if {"array16" in $argv && [file exists $tile]} {
        # the share of the tile's SA rows: nsrsa placements grouped by the row their abutment box sits in
        set m [obra::gds_measure $tile]
        set byrow [dict create]
        foreach p [dict get $m insts] {
            lassign $p parent child - box drawn
            if {$parent eq "array16" && $child eq "nsrsa"} { dict lappend byrow [format "%.3f %.3f" [lindex $box 1] [lindex $box 3]] $drawn }
        }
        if {![dict size $byrow]} { obra::die "build/array16/array16.gds places no nsrsa" }
        set share 0
        foreach k [lsort -real -index 0 [dict keys $byrow]] {
            set ds [dict get $byrow $k]
            set u [obra::box_union $ds]
            set s [expr {[obra::box_w $u] * [obra::box_h $u] / [llength $ds]}]
            append t [format "nsrsa row y %s..%s um of array16: %d placements, drawn extent %.3f x %.3f um, %.3f um2 each\n" \
                          [lindex $k 0] [lindex $k 1] [llength $ds] [obra::box_w $u] [obra::box_h $u] $s]
            set share [expr {max($share, $s)}]
        }
        set area [expr {max($adrawn, $share)}]
        set how "max(area_drawn_um2, area_row_share_um2)"
        append src ", build/array16/array16.gds"
    } else {
        set share ""
        set area $adrawn
        set how "area_drawn_um2 (array16 not among the cells reported: no SA row share)"
    }
    set figs [list area_um2 [format %.3f $area] area_box_um2 [format %.3f $abox] area_drawn_um2 [format %.3f $adrawn]]
    if {$share ne ""} { lappend figs area_row_share_um2 [format %.3f $share] }
    lappend figs pitch_err_um [format %.4f $err]
    set r "# nsrsa layout figures ($src)\n# area_um2 = $how\n"
    foreach {k v} $figs { append r "$k $v\n" }
    foreach d {results results_post} { obra::write_atomic [file join $root build $d nsrsa_layout_tt.txt] $r }
    append t "nsrsa area_um2 = $how\n"
    foreach {k v} $figs { append t "nsrsa $k $v\n" }
    append t "nsrsa width [dict get $sa width_um] um vs two bitcell columns [expr {2*[dict get $bc width_um]}] um\n"
}
obra::write_atomic $out $t
puts -nonewline $t
exit [expr {$bad ? 1 : 0}]
