#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault, not a design change): the NSR-SA's p+ guard ring with ONE side missing.
# Copy of build/nsrsa/nsrsa.mag with the p+ tie (psd, psc) of the ring's BOTTOM side erased
# (box x -0.20..5.72, y 15.40..15.77: the side y 15.46-15.76 with the bottom ends of the left and
# right sides). Magic's psc is a contact that carries metal1, so the erase also cuts holes into
# the VSS metal1 strap over that side: the strap (x -0.15..5.67, y 15.46..15.76) is painted
# back as metal1 without contacts. The left, right and top sides, the inner VSS tap strip and the
# n-taps stay. The ring (x -0.15..5.67, y 15.46..26.21) is split in two holes by the inner strip,
# so the erase opens the lower hole only: the MOS regions there are no longer enclosed, those
# above the strip still are. Written to build/faults/nsrsa_no_guardring/.
# flow/guardring.tcl on the copy must FAIL. Also runs the KLayout DRC (full deck) on the copy and
# states whether the latch-up rules (LU.*) fire and which rules do: informational, the verdict is
# the guard-ring check's.
# Exit 0 = caught, 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name nsrsa_no_guardring
set dir [obra::fault_copy $name nsrsa {
box -0.20 15.40 5.72 15.77
erase psc
erase psd
box -0.15 15.46 5.67 15.76
paint metal1
}]
set gds [file join $dir nsrsa.gds]
lassign [obra::fault_run $name [file join $obra::root flow guardring.tcl] nsrsa $gds] gcode gout
set gr [obra::read_file [file join $dir guardring.txt]]
set nf [lindex [regexp -inline -line {guardring_failures (\d+)} $gr] 1]
set nm [lindex [regexp -inline -line {guardring_mos_regions (\d+)} $gr] 1]
lassign [obra::fault_run $name [file join $obra::root flow layout.tcl] drc nsrsa -dir $dir] code out
set r [obra::fault_report [file join $dir drc.txt]]
set lu {}; set kl {}
dict for {k v} $r {
    if {[lindex $k 0] ne "klayout"} continue
    lappend kl "[lindex $k 1] $v"
    if {[string match LU* [lindex $k 1]]} { lappend lu "[lindex $k 1] $v" }
}
set msg "bottom side of the p+ ring erased: guardring.tcl [expr {$gcode ? "FAIL ($nf of $nm MOS regions not enclosed)" : "pass"}]; KLayout LU rules: [expr {[llength $lu] ? [join $lu {, }] : {none fire}}] (KLayout DRC total [dict get $r {nsrsa drc_klayout}], Magic [dict get $r {nsrsa drc_magic}][expr {[llength $kl] ? ": [join $kl {, }]" : ""}])"
obra::fault_done $name [expr {$gcode == 1 && $nf > 0 ? 0 : 1}] $msg
