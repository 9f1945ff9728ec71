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
set name array_m1_spacing
lassign [obra::pin_rect $name array16 WL3] x1 y1 x2 y2
set xa [expr {$x1 + 1.0}]; set ya [expr {$y2 + 0.175}]
# the real tile's density count, for comparison (its report, when there is one): the copy's density rules are not judged here
set real [file join $obra::root build array16 drc.txt]
set rdens "no report"
if {[file exists $real] && ![catch {obra::fault_report $real} rr] && [dict exists $rr {array16 drc_density}]} { set rdens [dict get $rr {array16 drc_density}] }
obra::gap_fault $name array16 Metal1 M1.b {Metal1 spacing < *(M1.b)} 8 0 [list [expr {$xa-0.5}] [expr {($y1+$y2)/2}]] [list [expr {$xa+0.5}] [expr {$ya+0.10}]] 0.175 "
box $xa $ya [expr {$xa+1.0}] [expr {$ya+0.20}]
paint metal1
" " (density rules not judged here; the real tile: drc_density $rdens, a listed miss)"
