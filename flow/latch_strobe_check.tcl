#!/usr/bin/env tclsh
# latch_strobe_check.tcl DIR ?CORNER? -- the latch SA with its real strobe (cells/sastrobe) reads the weakest
# cell: at CORNER (default ss) the BL-BLB differential at the strobe, and still 15 % of the strobe delay
# BEFORE it (the margin for strobe variation and tracking), exceed the latch's 3-sigma input offset, and
# the latch decided both reads right. Reads result files only:
#   DIR/column_strobe_weak_CORNER.txt (benches/column_strobe.cir, wk=4, ideal=0)
#   DIR/latchsa_offset_mc_CORNER.txt  (benches/latchsa_offset.cir, 40-sample MC)
# Prints "ok" (exit 0) or what failed (exit 1); a missing or stale result is exit 2.
source [file join [file dirname [info script]] common.tcl]
lassign $argv dir corner
if {$dir eq ""} { obra::die "usage: latch_strobe_check.tcl DIR ?CORNER?" }
if {$corner eq ""} { set corner ss }
set w [file join $dir column_strobe_weak_$corner.txt]
set o [file join $dir latchsa_offset_mc_$corner.txt]
foreach f [list $w $o] {
    if {![file exists $f]} { obra::die "missing result $f" }
    set st [obra::stale_inputs $f]
    if {$st ne ""} { obra::die "stale result $f: $st" }
}
set rw [obra::read_results $w]; set ro [obra::read_results $o]
foreach k {dv_sae_mv dv_marg_mv t_sae_ps latch0_ok latch1_ok} { if {![dict exists $rw $k]} { obra::die "no $k in $w" } }
foreach k {off_3s_mv nsamp} { if {![dict exists $ro $k]} { obra::die "no $k in $o" } }
set off [dict get $ro off_3s_mv]
set bad {}
if {[dict get $ro nsamp] < 40} { lappend bad "offset MC of [dict get $ro nsamp] samples (< 40)" }
if {[dict get $rw dv_sae_mv] <= $off} { lappend bad "differential at the strobe [dict get $rw dv_sae_mv] mV <= 3-sigma offset $off mV" }
if {[dict get $rw dv_marg_mv] <= $off} { lappend bad "differential 15 % before the strobe [dict get $rw dv_marg_mv] mV <= 3-sigma offset $off mV (t_sae [dict get $rw t_sae_ps] ps)" }
if {![dict get $rw latch0_ok] || ![dict get $rw latch1_ok]} { lappend bad "latch decided wrong (latch0_ok [dict get $rw latch0_ok], latch1_ok [dict get $rw latch1_ok])" }
if {[llength $bad]} { puts "$corner: [join $bad {; }]"; exit 1 }
puts ok
