#!/usr/bin/env tclsh
# access_report.tcl DIR OUT -- NSR-SA vs conventional latch SA access time over the
# fixed-seed MC of column_read, side by side. Information only, never a pass mark
# (the paper at 45 nm: 486 ps vs 610 ps, 3-sigma).
source [file join [file dirname [info script]] common.tcl]
lassign $argv dir out
if {$out eq ""} { obra::die "usage: access_report.tcl DIR OUT" }
set t "# WL-to-output access time, mean + 3 sigma over column_read Monte Carlo (information only)\n"
append t [format "%-6s %6s %5s | %12s %12s %12s | %12s %12s %12s\n" corner nsamp seed nsrsa_mean nsrsa_sigma nsrsa_3s latch_mean latch_sigma latch_3s]
foreach c {tt ss ff} {
    set f [file join $dir column_read_mc_$c.txt]
    if {![file exists $f]} { obra::die "access report: [obra::relpath $f] is missing (make mc-access runs it); nothing written" }
    set r [obra::read_results $f]
    append t [format "%-6s %6d %5d | %10.0f ps %10.1f ps %10.0f ps | %10.0f ps %10.1f ps %10.0f ps\n" $c \
        [dict get $r nsamp] [dict get $r seed] \
        [dict get $r t_wl_qb_mean_ps] [dict get $r t_wl_qb_sigma_ps] [dict get $r t_wl_qb_m3s_ps] \
        [dict get $r t_latch_mean_ps] [dict get $r t_latch_sigma_ps] [dict get $r t_latch_m3s_ps]]
}
append t "latch SA strobe: ideal, 0.5 ns after WL 50 % (benches/column_read.cir, 60 fF lines), no strobe circuit, no strobe variation;\n"
append t "with a real strobe (cells/sastrobe) sized for the weakest cell and the latch offset MC: reports/latch_vs_nsrsa.txt (make latch-compare).\n"
obra::write_atomic $out $t
puts -nonewline $t
