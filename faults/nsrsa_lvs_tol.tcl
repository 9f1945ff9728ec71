#!/usr/bin/env tclsh
# Planted layout fault at the edge of the LVS size tolerance: M8 (output-inverter NMOS Y -> QB,
# schematic W/L 0.70/0.13) drawn 10 nm wider, W 0.71 um (+1.43 %).
# The tolerance the LVS setup uses for the MOS devices:
#   netgen  $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl, for sg13_lv_nmos/pmos:
#           property ... tolerance {l 0.01} {w 0.01}, i.e. 1 % on W and L, the difference taken
#           relative to the mean of the two values (netgen prints delta=1.42% for 0.71 vs 0.70).
#   KLayout libs.tech/klayout/tech/lvs: the MOS classes (mos4 in rule_decks/mos_extraction.lvs) get
#           no equal_parameters (the deck sets tolerances only for inductors and diodes in
#           rule_decks/custom_devices.lvs), so KLayout's default compare applies: the primary
#           parameters W and L with a relative tolerance of 1e-6, i.e. exact.
# Magic's grid is 5 nm. The smallest on-grid width step of the 0.70 um device past 1 % is 10 nm
# (1.43 %); 5 nm (0.71 %) lies inside. No NSR-SA device has an on-grid W or L step closer above
# 1 % (W 0.30 +5 nm 1.67 %, W 0.60 +10 nm 1.67 %, L 0.25 +5 nm 2 %, L 1.0 +15 nm 1.5 %; L 0.35 of
# MD3/MD4 +5 nm is also 1.43 %). A step of exactly 1 % of the schematic value passes netgen: MR2
# drawn W 0.505 against 0.50 (tried once by hand) is 0.995 % of the mean, netgen match.
# The edit: the n-diffusion of M8 (gate x 3.015-3.145, y 19.66-20.36 in build/nsrsa/nsrsa.mag) with
# its source and drain regions (x 2.11-3.75) extended up by DW, the gate poly by the same so its end
# cap stays 0.18: the copy is DRC-clean (KLayout and Magic 0) and differs from the layout only in
# M8's W. Written to build/faults/nsrsa_lvs_tol/; LVS of the copy (flow/layout.tcl lvs -dir) must
# give a netgen property error (W 0.71u vs 0.7u).
#   tclsh faults/nsrsa_lvs_tol.tcl       the fault (DW 10 nm); exit 0 = caught, 1 = missed, 3 = setup error
#   tclsh faults/nsrsa_lvs_tol.tcl 5     the just-inside change (DW 5 nm, build/faults/nsrsa_lvs_tol_5nm/),
#                                        for the record: netgen passes it (-> "NOT caught", exit 1)
# Measured (netgen 1.5.321, KLayout 0.30.8):
#   DW 10 nm: netgen "match uniquely with property errors" (w 7.1e-07 vs 7e-07, delta=1.42%,
#             cutoff=1%) -> mismatch, 1 property error; KLayout "Netlists don't match" (M8 paired,
#             parameters differ). Caught.
#   DW  5 nm: netgen's output identical to the clean layout's (match, no property error); KLayout
#             "Netlists don't match" (W 0.705 vs 0.7, exact compare).
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name nsrsa_lvs_tol
set dw 10
if {[llength $argv] > 1 || ([llength $argv] == 1 && ![regexp {^(5|10|15|20)$} [lindex $argv 0]])} {
    obra::die "usage: nsrsa_lvs_tol.tcl ?DW_NM? (DW_NM 5, 10, 15 or 20: a multiple of the 5 nm grid; default 10)"
}
if {[llength $argv]} { set dw [lindex $argv 0] }
if {$dw != 10} { append name _${dw}nm }
set top [format %.3f [expr {20.36 + $dw/1000.0}]]
set ptop [format %.3f [expr {20.54 + $dw/1000.0}]]
set dir [obra::fault_copy $name nsrsa "
box 2.11 20.36 3.75 $top
paint ndiff
box 3.015 20.54 3.145 $ptop
paint poly
"]
lassign [obra::fault_run $name [file join $obra::root flow layout.tcl] lvs nsrsa -dir $dir] code out
set r [obra::fault_report [file join $dir lvs.txt]]
set np [dict get $r {nsrsa property_errors}]
set ng [dict get $r {nsrsa lvs_netgen}]; set kl [dict get $r {nsrsa lvs_klayout}]
# the extracted M8 and netgen's property line(s), for the record
set w8 ?
regexp -line {^X\S* QB Y VSS VSS sg13_lv_nmos .* w=(\S+)u } [obra::read_file [file join $dir nsrsa_lvs.spice]] -> w8
# the edit must have widened M8 and only M8 (a moved layout would plant nothing)
set want [expr {0.70 + $dw/1000.0}]
if {![string is double -strict $w8] || abs($w8 - $want) > 1e-6} {
    obra::fault_setup_error $name "M8 (QB Y VSS) extracted w=$w8 um, the edit should give $want (has the layout moved?)"
}
set pl [lindex [regexp -all -inline -line {^.*\(delta=.*$} [obra::read_file [file join $dir netgen.out]]] 0]
set msg "M8 +$dw nm (extracted w=${w8}u); LVS of the copy: netgen $ng, property errors $np[expr {$pl ne {} ? " ([string trim [regsub -all {\s+} $pl { }]])" : {}}], klayout $kl"
obra::fault_done $name [expr {$np > 0 && $ng eq "mismatch" ? 0 : 1}] $msg
