#!/usr/bin/env tclsh
# gradient.tcl ?EXT? ?G? -- common-centroid check of the NSR-SA's MiM array and the threshold shift a
# linear gradient of the MiM capacitance per area would cause. Reads the cap_cmim devices of the
# extracted layout (build/nsrsa/lvs_ext/nsrsa.ext: position and terminal nets), groups them by nets
# (C1 = A/BL, CK = A/D, C2 = X/B, dummies = A/A) and prints each group's centroid. With
# C(x, y) = C0 (1 + G.r), the threshold ~ VDD CK/C1 moves by the fraction G.(r_CK - r_C1); G defaults
# to 1 % per 100 um in x and in y (an assumed worst case: a few 0.1 %/mm is typical of a dielectric
# across a wafer). Exit 2 on a missing file or a group with no unit.
source [file join [file dirname [info script]] ext_lib.tcl]
lassign $argv ext g
if {$ext eq ""} { set ext [file join $obra::root build nsrsa lvs_ext nsrsa.ext] }
if {$g eq ""} { set g 1e-4 }
set units {}
foreach u [obra::mim_units $ext] {
    lassign $u grp x y
    if {$grp eq "dummy"} { set grp dummies }
    dict lappend units $grp [list $x $y]
}
set t "# NSR-SA MiM array: centroids (um) from [obra::relpath $ext]; gradient G = [expr {$g*100}] % per um in x and y\n"
set cen {}
foreach grp {C1 CK C2 dummies} {
    if {![dict exists $units $grp]} { obra::die "$ext: no $grp unit" }
    set pts [dict get $units $grp]
    dict set cen $grp [obra::centroid $pts]
    append t [format "%-8s %2d units, centroid (%.3f, %.3f)\n" $grp [llength $pts] {*}[dict get $cen $grp]]
}
lassign [dict get $cen CK] xk yk; lassign [dict get $cen C1] x1 y1
set frac [expr {$g*(abs($xk - $x1) + abs($yk - $y1))}]
set thr [file join $obra::root build results_post column_threshold_tt.txt]
set th [expr {[file exists $thr] ? [dict get [obra::read_results $thr] thr_w_mv] : 100.0}]
append t [format "CK - C1 centroid offset (%.3f, %.3f) um: threshold moves by %.3f %% = %.3f mV of %.1f mV (tt, extracted)\n" \
    [expr {$xk - $x1}] [expr {$yk - $y1}] [expr {100*$frac}] [expr {$frac*$th}] $th]
puts -nonewline $t
