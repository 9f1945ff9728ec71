#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault, not a design change): a metal1 stub 0.175 um beside the WL3 word-line
# extension of the 16x16 array tile, one 5 nm grid step inside M1.b (metal1 space 0.18 um).
# Copy of build/array16/array16.mag (position read from the WL3 pin label: the stub is 1.0 x 0.20
# um, from 1.0 um right of the label's left end, its bottom edge 0.175 um above the wire's top
# edge) written to build/faults/array_m1_spacing/. The gap is measured on layer Metal1 8/0 of the
# copy's GDS (flow/gap.py; not 0.175 = setup error).
# DRC of the copy (flow/layout.tcl drc array16 -dir: the kit deck WITH its density rules on the
# kit-filled copy + Magic drc(full)) must report KLayout M1.b, no other geometric KLayout rule,
# and no Magic rule but Magic's own metal1 spacing rule (M1.b). The density rules are left out
# of the verdict (they are global figures of the filled tile, and the real tile fails some
# already: the `# density` and drc_density lines of build/array16/drc.txt); the line states the
# copy's drc_density count.
# needs: the array16 layout (build/array16, made by make drc)
# Exit 0 = caught, 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. flow signoff_lib.tcl]   ;# obra::is_density_rule
set name array_m1_spacing
lassign [obra::pin_rect $name array16 WL3] x1 y1 x2 y2
set xa [expr {$x1 + 1.0}]; set ya [expr {$y2 + 0.175}]
set dir [obra::fault_copy $name array16 "
box $xa $ya [expr {$xa+1.0}] [expr {$ya+0.20}]
paint metal1
"]
set gap [obra::fault_gap $name [file join $dir array16.gds] 8 0 [list [expr {$xa-0.5}] [expr {($y1+$y2)/2}]] [list [expr {$xa+0.5}] [expr {$ya+0.10}]]]
if {$gap != 0.175} { obra::fault_setup_error $name "the edit made a Metal1 gap of $gap um, not 0.175" }
lassign [obra::fault_run $name [file join $obra::root flow layout.tcl] drc array16 -dir $dir] code out
set r [obra::fault_report [file join $dir drc.txt]]
set nb [expr {[dict exists $r {klayout M1.b}] ? [dict get $r {klayout M1.b}] : 0}]
set kother {}; set mb 0; set mother {}
dict for {k v} $r {
    if {[lindex $k 0] eq "klayout" && $k ne {klayout M1.b} && ![obra::is_density_rule [lindex $k 1]]} { lappend kother "[lindex $k 1] $v" }
    if {[lindex $k 0] eq "magic"} {
        if {[string match {Metal1 spacing < *(M1.b)} [lindex $k 1]]} { incr mb $v } else { lappend mother "{[lindex $k 1]} $v" }
    }
}
set dens [expr {[dict exists $r {array16 drc_density}] ? [dict get $r {array16 drc_density}] : "none"}]
# the real tile's density count, for comparison (its report, when there is one)
set real [file join $obra::root build array16 drc.txt]
set rdens "no report"
if {[file exists $real] && ![catch {obra::fault_report $real} rr] && [dict exists $rr {array16 drc_density}]} { set rdens [dict get $rr {array16 drc_density}] }
set msg "Metal1 gap in the copy $gap um; KLayout M1.b $nb, other geometric KLayout rules: [expr {[llength $kother] ? [join $kother {, }] : {none}}]; Magic M1.b $mb, other Magic rules: [expr {[llength $mother] ? [join $mother {, }] : {none}}] (density rules not judged here: drc_density $dens in the copy, $rdens in build/array16/drc.txt)"
obra::fault_done $name [expr {$code == 1 && $nb > 0 && $mb > 0 && ![llength $kother] && ![llength $mother] ? 0 : 1}] $msg
