#!/usr/bin/env tclsh
# mc_report.tcl DIR OUT -- mean, sigma, min, max of the threshold per corner from
# DIR/nsrsa_mc_<corner>.txt, written to OUT with seed and sample count.
source [file join [file dirname [info script]] common.tcl]
lassign $argv dir out
if {$out eq ""} { obra::die "usage: mc_report.tcl DIR OUT" }
set t "# NSR-SA flip threshold, Monte Carlo (mos_<corner>_mismatch + cap mismatch)\n"
append t [format "%-6s %6s %6s %10s %10s %10s %10s %7s\n" corner nsamp seed mean_mV sigma_mV min_mV max_mV undef]
foreach c {tt ss ff} {
    set r [obra::read_results [file join $dir nsrsa_mc_$c.txt]]
    append t [format "%-6s %6d %6d %10.2f %10.3f %10.2f %10.2f %7d\n" $c [dict get $r nsamp] [dict get $r seed] \
        [dict get $r thr_mv] [dict get $r thr_sigma_mv] [dict get $r thr_min_mv] [dict get $r thr_max_mv] [dict get $r n_undef]]
}
obra::write_atomic $out $t
puts -nonewline $t
