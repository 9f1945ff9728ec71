#!/usr/bin/env tclsh
# bitcell8t_report.tcl ?OUT? -- the 8T cell's figures (issue 14) from the results of
# benches/bitcell8t_read.cir and bitcell8t_disturb.cir (build/results = schematic, build/results_post
# = extracted) at every corner, its layout sign-off (build/bitcell8t/{drc,lvs,area}.txt) and its area
# beside the 6T cell's (build/bitcell/area.txt) -> OUT (default reports/bitcell8t.txt). No date, so
# that an unchanged build rewrites the same file. A missing result stops with one line (exit 2).
source [file join [file dirname [info script]] common.tcl]
set root $obra::root
set out [expr {[llength $argv] ? [lindex $argv 0] : [file join $root reports bitcell8t.txt]}]
set corners {tt ss ff fs sf ss_cold ff_hot}
proc res {sub bench c} {
    set f [file join $::root build $sub ${bench}_$c.txt]
    if {![file exists $f]} { obra::die "no result $f (run: make 8t)" }
    set bad [obra::stale_inputs $f]
    if {$bad ne ""} { obra::die "stale result $f: $bad (run: make 8t)" }
    return [obra::read_results $f]
}
proc fig {d k {fmt %.3g}} {
    if {![dict exists $d $k]} { obra::die "no figure $k" }
    format $fmt [dict get $d $k]
}
set t "# bitcell8t: 8T cell = the 6T core of cells/bitcell + read stack RBL-(RWL)-RN-(QB)-VSS, 0.40/0.13 each\n"
append t "# written by flow/bitcell8t_report.tcl (make 8t) from build/results (pre) and build/results_post (post)\n\n"
# ---- layout
set a8 [obra::read_report [file join $root build bitcell8t area.txt]]
set a6 [obra::read_report [file join $root build bitcell area.txt]]
if {![dict exists $a8 area_um2] || ![dict exists $a6 area_um2]} { obra::die "build/bitcell8t/area.txt or build/bitcell/area.txt missing (run: make pex)" }
append t "## Layout (abutment box: the tiling pitch)\n"
append t [format "%-10s %6.3f x %6.3f um = %7.3f um2\n" bitcell [dict get $a6 width_um] [dict get $a6 height_um] [dict get $a6 area_um2]]
append t [format "%-10s %6.3f x %6.3f um = %7.3f um2  (%.2fx the 6T; same width: the NSR-SA and the periphery keep their pitch)\n" \
    bitcell8t [dict get $a8 width_um] [dict get $a8 height_um] [dict get $a8 area_um2] [expr {[dict get $a8 area_um2]/[dict get $a6 area_um2]}]]
set d [obra::read_report [file join $root build bitcell8t drc.txt]]
set l [obra::read_report [file join $root build bitcell8t lvs.txt]]
if {![dict exists $d drc_errors] || ![dict exists $l lvs_netgen]} { obra::die "build/bitcell8t/drc.txt or lvs.txt missing (run: make drc lvs)" }
append t "DRC: KLayout full deck (--no_density) [dict get $d drc_klayout], Magic drc(full) [dict get $d drc_magic]\n"
append t "LVS: netgen [dict get $l lvs_netgen], KLayout [dict get $l lvs_klayout], property errors [dict get $l property_errors]\n\n"
# ---- read port
append t "## Read port (benches/bitcell8t_read.cir; currents in uA but leak127 in nA; pre / post-layout)\n"
append t "# i_read: RBL = RWL = VDD, the cell storing 0 on the BL side; 6T: its BL read current (WL = BL = VDD)\n"
append t "# leak127 (nA!): RBL leakage of 127 unselected cells (RWL = 0), worst data (QB = VDD); ratio = i_read / leak127\n"
append t [format "%-8s %-17s %-17s %-21s %-17s\n" corner i_read i_read_6T "leak127 (nA)" ratio]
foreach c $corners {
    set p [res results bitcell8t_read $c]; set q [res results_post bitcell8t_read $c]
    append t [format "%-8s %-17s %-17s %-21s %-17s\n" $c \
        "[fig $p i_read_ua %.1f] / [fig $q i_read_ua %.1f]" "[fig $p i_read6t_ua %.1f] / [fig $q i_read6t_ua %.1f]" \
        "[format %.3g [expr {1000*[dict get $p i_leak127_ua]}]] / [format %.3g [expr {1000*[dict get $q i_leak127_ua]}]]" "[fig $p ratio %.3g] / [fig $q ratio %.3g]"]
}
foreach sub {results results_post} stg {pre post} {
    set ird [dict get [res $sub bitcell8t_read ss] i_read_ua]; set ilk [dict get [res $sub bitcell8t_read ff_hot] i_leak127_ua]
    append t [format "worst pairing, %-4s: i_read(ss) %.1f uA / leak127(ff_hot) %.3g uA = %.0f (make test holds > 10)\n" $stg $ird $ilk [expr {$ird/$ilk}]]
}
# ---- read disturb
append t "\n## Read disturb (benches/bitcell8t_disturb.cir; mV; pre / post-layout)\n"
append t "# hold SNM with RWL = 0 and with RWL = VDD (RBL = VDD): equal, so the read SNM of the 8T core is its hold SNM\n"
append t "# dq_high: largest move of Q/QB while RWL is high and RBL discharges; dq_trip: largest move toward the\n"
append t "#   trip point, RWL edges included; dq_max: largest move, edges included (QB kicked above VDD by RN's step)\n"
append t "# 6T: Q of the 6T cell during its read (WL = BL = VDD), the disturbance the port removes\n"
append t [format "%-8s %-15s %-15s %-13s %-13s %-13s %-15s\n" corner hold_snm "hold_snm(RWL=1)" dq_high dq_trip dq_max "6T read bump"]
foreach c $corners {
    set p [res results bitcell8t_disturb $c]; set q [res results_post bitcell8t_disturb $c]
    append t [format "%-8s %-15s %-15s %-13s %-13s %-13s %-15s\n" $c \
        "[fig $p hold_snm_mv %.1f] / [fig $q hold_snm_mv %.1f]" "[fig $p hold_snm_rwl_mv %.1f] / [fig $q hold_snm_rwl_mv %.1f]" \
        "[fig $p dq_high_mv %.1f] / [fig $q dq_high_mv %.1f]" "[fig $p dq_trip_mv %.1f] / [fig $q dq_trip_mv %.1f]" \
        "[fig $p dq_max_mv %.1f] / [fig $q dq_max_mv %.1f]" "[fig $p dq6t_mv %.0f] / [fig $q dq6t_mv %.0f]"]
}
obra::write_atomic $out $t
puts -nonewline $t
