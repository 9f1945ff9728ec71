#!/usr/bin/env tclsh
# latch_report.tcl OUT -- the NSR-SA against the conventional latch SA strobed by a real timing circuit
# (cells/sastrobe), information only, never a spec row (issue 13 item 4). Reads result files only:
#   build/results{,_post}/latchsa_offset_mc_C.txt     the latch's input offset (40-sample MC)
#   build/results{,_post}/column_strobe_weak_C.txt    the weakest cell, real strobe (the sizing check)
#   build/results{,_post}/column_strobe_ideal_C.txt   the same with the ideal strobe 0.5 ns after WL
#   build/results_post/column_strobe_mc_C.txt         40-sample MC of both amplifiers, extracted cells
#   build/results/bitcell_iread{,_mc}_C.txt           how weak the weakest cell is (read-current MC)
#   build/results_post/column_threshold_C.txt         the NSR-SA's extracted column threshold (for the closing remark)
# Stops with one line on a missing or stale result (an input changed after it was written).
source [file join [file dirname [info script]] common.tcl]
set root $obra::root
# -corners / -mccorners / -ireadcorners: the corners of the nominal tables, of the MC tables and of the
# read-current tables (make: all seven, tt ss ff ss_cold, ss ss_cold; make test's short form: ss alone)
set usage "usage: latch_report.tcl OUT ?-corners LIST? ?-mccorners LIST? ?-ireadcorners LIST?"
set argv [lassign $argv out]
if {$out eq "" || [string index $out 0] eq "-" || [llength $argv] % 2} { obra::die $usage }
set corners {tt ss ff ss_cold ff_hot fs sf}
set mccorners {tt ss ff ss_cold}
set ireadcorners {ss ss_cold}
foreach {k v} $argv {
    switch -- $k {
        -corners { set corners $v } -mccorners { set mccorners $v } -ireadcorners { set ireadcorners $v }
        default { obra::die "$usage (unknown option '$k')" }
    }
}
foreach c [concat $corners $mccorners $ireadcorners] { obra::corner $c }
set pre [file join $root build results]
set post [file join $root build results_post]
proc res {f} {
    if {![file exists $f]} { obra::die "missing result [obra::relpath $f] (make latch-compare)" }
    set st [obra::stale_inputs $f]
    if {$st ne ""} { obra::die "stale result [obra::relpath $f]: $st" }
    return [obra::read_results $f]
}
proc g {d k} { if {[dict exists $d $k]} { return [dict get $d $k] }; obra::die "figure $k missing" }
set p_rst [dict get $obra::protocol p_rst]; set p_rw [dict get $obra::protocol p_rw]; set p_pw [dict get $obra::protocol p_pw]

set t "# NSR-SA vs conventional latch SA with a real strobe (information only, never a spec row)\n"
append t "# made by: make latch-compare (flow/latch_report.tcl); 40-sample MC, seed 1; extracted = the cells' own\n"
append t "# extractions (nsrsa, bitcell, precharge, wdrv, latchsa); the strobe cell sastrobe has NO layout: its\n"
append t "# schematic is used in the extracted runs too. Column: benches/column_strobe.cir (protocol timing, the\n"
append t "# extracted bitline load, 127 leaking cells of the worst data for each read).\n\n"

# 1. latch offset
append t "1. Latch SA input-referred offset (benches/latchsa_offset.cir, 40 samples, mV; 3s = |mean| + 3 sigma)\n"
append t [format "%-8s | %8s %8s %8s | %8s %8s %8s\n" corner sch_mean sch_sig sch_3s ext_mean ext_sig ext_3s]
foreach c $corners {
    set a [res [file join $pre latchsa_offset_mc_$c.txt]]; set b [res [file join $post latchsa_offset_mc_$c.txt]]
    append t [format "%-8s | %8.1f %8.1f %8.1f | %8.1f %8.1f %8.1f\n" $c [g $a off_mean_mv] [g $a off_sigma_mv] [g $a off_3s_mv] \
        [g $b off_mean_mv] [g $b off_sigma_mv] [g $b off_3s_mv]]
}

# 2. weakest cell
append t "\n2. The weakest cell (benches/bitcell_iread.cir): access and pull-down of the read path both at +4 sigma of V_T\n"
append t [format "%-8s | %10s %10s | %10s %10s | %s\n" corner I_nom_uA I_weak_uA MC_mean MC_sigma "weak cell in sigmas of I_read (400 samples)"]
foreach c $ireadcorners {
    set a [res [file join $pre bitcell_iread_$c.txt]]; set b [res [file join $pre bitcell_iread_mc_$c.txt]]
    set k [expr {([g $b i_mean_ua] - [g $a i_wk_ua])/[g $b i_sigma_ua]}]
    append t [format "%-8s | %10.1f %10.1f | %10.1f %10.2f | %.1f sigma\n" $c [g $a i_nom_ua] [g $a i_wk_ua] [g $b i_mean_ua] [g $b i_sigma_ua] $k]
}

# 3. sizing
append t "\n3. Strobe sizing: the weakest cell read with the real strobe (sastrobe), nominal devices elsewhere.\n"
append t "   t_sae: WL 50 % -> SAE 50 %; t_req: WL 50 % -> the differential reaching the latch's 3-sigma offset;\n"
append t "   dv_sae: BL-BLB differential at the strobe (the smaller of read 0 and read 1); dv_early: the differential\n"
append t "   if the strobe came 15 % of t_sae early (the margin for strobe variation and tracking); margin = dv_early - 3s.\n"
foreach {lab dir} [list schematic $pre extracted $post] {
    append t "   $lab:\n"
    append t [format "%-8s | %7s %7s %7s | %7s %7s %7s %7s | %s\n" corner t_sae t_req slack dv_sae dv_early off_3s margin ok]
    foreach c $corners {
        set w [res [file join $dir column_strobe_weak_$c.txt]]; set o [res [file join $dir latchsa_offset_mc_$c.txt]]
        set m [expr {[g $w dv_marg_mv] - [g $o off_3s_mv]}]
        append t [format "%-8s | %5.0fps %5.0fps %5.0fps | %5.1fmV %5.1fmV %5.1fmV %5.1fmV | %s\n" $c [g $w t_sae_ps] [g $w t_req_ps] \
            [g $w slack_ps] [g $w dv_sae_mv] [g $w dv_marg_mv] [g $o off_3s_mv] $m [expr {[g $w marg_ok] && [g $w latch0_ok] && [g $w latch1_ok] ? "yes" : "NO"}]]
    }
}
append t "   For comparison, the ideal strobe 0.5 ns after WL 50 % (as benches/column_read.cir), weakest cell, extracted:\n"
append t [format "%-8s | %9s %11s | %s\n" corner dv_sae t_latch(WL->Q) "vs the extracted 3-sigma offset"]
foreach c $corners {
    set w [res [file join $post column_strobe_ideal_$c.txt]]; set o [res [file join $post latchsa_offset_mc_$c.txt]]
    append t [format "%-8s | %7.1fmV %9.0fps | %s\n" $c [g $w dv_sae_mv] [g $w t_latch_ps] \
        [expr {[g $w dv_sae_mv] > [g $o off_3s_mv] ? "above" : "BELOW: the ideal 0.5 ns strobe is too early for the weakest cell"}]]
}

# 4. comparison
append t "\n4. WL-to-output, 40-sample MC on the extracted cells (plain cell, mismatch in every device: cell, NSR-SA,\n"
append t "   latch, strobe chain). NSR-SA: WL 50 % -> QB 50 % (read 0); latch SA: WL 50 % -> Q 50 % (read 1), strobed by\n"
append t "   sastrobe. m3s = mean + 3 sigma. Ratio = NSR-SA / latch (> 1: the NSR-SA is slower).\n"
append t [format "%-8s | %7s %6s %7s | %7s %6s %7s | %5s | %7s %6s %s\n" corner nsr_mean nsr_sig nsr_m3s lat_mean lat_sig lat_m3s ratio t_sae sae_sig "dv_sae mean-3s  fails"]
set rows {}
foreach c $mccorners {
    set r [res [file join $post column_strobe_mc_$c.txt]]
    set ratio [expr {[g $r t_wl_qb_m3s_ps]/[g $r t_latch_m3s_ps]}]
    dict set rows $c [list [g $r t_wl_qb_m3s_ps] [g $r t_latch_m3s_ps]]
    append t [format "%-8s | %5.0fps %4.1fps %5.0fps | %5.0fps %4.1fps %5.0fps | %5.2f | %5.0fps %4.1fps %7.1f mV  %d/%d\n" $c \
        [g $r t_wl_qb_mean_ps] [g $r t_wl_qb_sigma_ps] [g $r t_wl_qb_m3s_ps] [g $r t_latch_mean_ps] [g $r t_latch_sigma_ps] [g $r t_latch_m3s_ps] \
        $ratio [g $r t_sae_mean_ps] [g $r t_sae_sigma_ps] [g $r dv_sae_m3s_mv] [expr {int([g $r mc_nfail])}] [expr {int([g $r nsamp])}]]
}
append t "   Strobe variation: 3 sigma of t_sae / t_sae ="
set vmax 0
foreach c $mccorners {
    set r [res [file join $post column_strobe_mc_$c.txt]]
    set v [expr {300.0*[g $r t_sae_sigma_ps]/[g $r t_sae_mean_ps]}]
    if {$v > $vmax} { set vmax $v }
    append t [format " %.1f %% (%s)" $v $c]
}
append t [format ";\n   the 15 %% margin holds it (at most %.1f %%) and %.1f %% for tracking.\n" $vmax [expr {15.0 - $vmax}]]

# 5. cycle
append t "\n5. Cycle time = the lead before WL + WL-to-output (m3s above). NSR-SA: reset p_rst = [format %.1f [expr {$p_rst*1e9}]] ns from the\n"
append t "   precharge start + RSTB-to-WL p_rw = [format %.1f [expr {$p_rw*1e9}]] ns (obra::protocol), charged to it. Latch SA: the bitline restore after a\n"
append t "   full-swing write (t_pc: precharge start -> BL within 50 mV of VDD and |BL-BLB| < 5 mV, extracted column,\n"
append t "   nominal; the column's BL also carries the NSR-SA's C1) + the precharge turn-off before WL p_pw = [format %.1f [expr {$p_pw*1e9}]] ns.\n"
append t [format "%-8s | %9s %9s | %9s %9s | %5s\n" corner nsr_lead nsr_cycle lat_lead lat_cycle ratio]
foreach c $mccorners {
    set w [res [file join $post column_strobe_weak_$c.txt]]
    lassign [dict get $rows $c] tn tl
    set ln [expr {($p_rst + $p_rw)*1e12}]; set ll [expr {[g $w t_pc_ps] + $p_pw*1e12}]
    append t [format "%-8s | %7.2fns %7.2fns | %7.2fns %7.2fns | %5.2f\n" $c [expr {$ln/1000}] [expr {($ln+$tn)/1000}] [expr {$ll/1000}] [expr {($ll+$tl)/1000}] \
        [expr {($ln+$tn)/($ll+$tl)}]]
}
set ra {}; set rc {}
foreach c $mccorners {
    set w [res [file join $post column_strobe_weak_$c.txt]]
    lassign [dict get $rows $c] tn tl
    lappend ra [expr {$tn/$tl}]
    lappend rc [expr {(($p_rst + $p_rw)*1e12 + $tn)/([g $w t_pc_ps] + $p_pw*1e12 + $tl)}]
}
set ra [lsort -real $ra]; set rc [lsort -real $rc]
append t "\nResult: with the strobe margin carried, the latch SA is still the faster: the NSR-SA's WL-to-output (mean + 3 sigma)\n"
append t [format "is %.2f-%.2fx the latch's, its cycle %.2f-%.2fx (%s, extracted). The paper (45 nm) found the\n" \
    [lindex $ra 0] [lindex $ra end] [lindex $rc 0] [lindex $rc end] [join $mccorners /]]
append t "reverse: NSR-SA 486 ps vs conventional SA 610 ps at 3 sigma (1.26x faster), because there the conventional SA's strobe\n"
set th {}; set of {}; set rs {}
foreach c $mccorners {
    set r [res [file join $post column_strobe_mc_$c.txt]]
    lappend rs [expr {[g $r t_latch_mean_ps] - [g $r t_sae_mean_ps]}]
    lappend th [g [res [file join $post column_threshold_$c.txt]] thr_max_mv]
    lappend of [g [res [file join $post latchsa_offset_mc_$c.txt]] off_3s_mv]
}
set th [lsort -real $th]; set of [lsort -real $of]; set rs [lsort -real $rs]
append t "margin cost more than the NSR-SA's threshold. Here the NSR-SA needs [format %.0f-%.0f [lindex $th 0] [lindex $th end]] mV of BL discharge (column\n"
append t "threshold, extracted, build/results_post/column_threshold_*.txt) and then regenerates slowly at ss/ss_cold inside\n"
append t "its own timing, while the latch needs its 3-sigma offset ([format %.0f-%.0f [lindex $of 0] [lindex $of end]] mV extracted) with 15 % timing margin\n"
append t "on its strobe, and then resolves in [format %.0f-%.0f [lindex $rs 0] [lindex $rs end]] ps (SAE to Q, MC means); the NSR-SA's 10 ns reset lead dominates its cycle.\n"
obra::write_atomic $out $t
puts -nonewline $t
