#!/usr/bin/env tclsh
# xcheck_mc.tcl -- the second measurement (issue 20) of the Monte Carlo spec rows and of the 8T column's
# rows, held pair by pair against the project's figures; prints the pair table (tests/xcheck_pairs.tcl).
# usage: tclsh tests/xcheck_mc.tcl ?XCDIR? ?RESULTS?   (defaults build/xcheck and build/results_post)
# exit 0 when every row passes, 1 on any FAIL, 2 when a result is missing or stale (one line).
#
# The second simulation: benches/xcheck_mc_col6t.cir and xcheck_mc_col8t.cir (a real extracted cell's read
# of a fixed 150 ps, its word-line level bisected, 40 samples, seed 20; the project: column_threshold /
# column8t_threshold, a 100 ps current packet, seed 1), benches/xcheck_8t_col.cir (the 8T column's nominal
# rows: a real 8T cell's full-swing read on RBL, its RWL width bisected, 127 extracted cells of load).
# Rows (project figure <- second figure):
#   threshold_sigma c        thr_sigma_mv <- thr_sigma_mv         sigma (40 vs 40 samples: |ln r| <= ln(2)/2, 97 %)
#   threshold_mc_undef c     n_undef <- n_undef                   count
#   step_margin_mc c         step_margin_ps (min over 40) <- the same: two minima of 40 independent samples
#                            differ by at most 1.82 sigma at 99 % (1e5 simulated pairs of normal samples;
#                            sigma = the second simulation's step_sigma_ps). It catches a factor of 2 at tt and
#                            ff (margins 500-750 ps, sigma 7-12 ps) but not at ss: there the minimum (~50 ps) is
#                            ~2 sigma, and a minimum of 40 itself scatters by 0.48 sigma (10 ps)
#   8t_threshold_sigma tt, 8t_threshold_mc_undef tt      as the 6T rows
#   8t_threshold c           thr_r_mv <- thr_r_mv                 threshold (5 mV)
#   8t_threshold_write c     thr_w_mv <- thr_w_mv                 threshold
#   8t_wl_to_qb c            t_wl_qb_ps <- t_wl_qb_ps             delay (10 %)
#   8t_step_margin c         step_margin_ps <- step_margin_ps     delay
#   8t_noflip_margin c       noflip_margin_mv <- thr_leak_mv - off_sig x in_rms_uv / 1000: the threshold with
#                            the 127 real cells leaking, less the project's frozen offset (off_sig and
#                            in_rms_uv from the header of its column8t_noflip result; its 1-sigma noise
#                            waveform is left out)                threshold
#   8t_noflip c              flips <- 1 if that margin < 0, else 0                          count
# Known disagreements (left failing, issue 20): at ss the 8T thresholds and no-flip margin of a real full-swing
# read are ~14 mV above the project's packet figures. The read lasts 400 ps there (the packet 150 ps) and at
# ss the threshold grows with the read's duration (see benches/xcheck_8t_col.cir: 200 ps at RWL 1.88 V gives
# 100.3 mV; the 8T stack cannot give it faster). The project's no-flip figure is also lowered by its lumped
# m = 126 leakage device's junction capacitance on RBL, counted twice (cbl holds it): at ss that device
# alone takes its threshold from 95.0 to 88.6 mV, while 127 real leaking cells move this bench's by 0.001 mV.
# Facts: both Monte Carlo runs of 40 samples from different seeds, no failed write in the second one's
# samples, the second bench's own checks (the read of 0 flips, the write held, the load's data), the
# protocol the Makefile passes (-param) equal to flow/common.tcl's.
# Corner order where the circuit fixes it, on both sets of figures: 8t_wl_to_qb ss >= tt >= ff (the delay);
# 8t_step_margin and step_margin_mc ff >= tt >= ss (the NSR-SA's delay chain fires last at ss). Documented
# exception: the thresholds, their sigma, the counts and the no-flip margin have no order the circuit fixes
# (VDD x CK / C1 rises with VDD, the access window's slewing rises at the slow corners; they oppose).
source [file join [file dirname [info script]] xcheck_pairs.tcl]
set root $obra::root
lassign $argv xcdir resdir
if {$xcdir eq ""} { set xcdir [file join $root build xcheck] }
if {$resdir eq ""} { set resdir [file join $root build results_post] }
proc P {name} { xcp::res [file join $::resdir $name.txt] }
proc S {name} { xcp::res [file join $::xcdir $name.txt] }
# the "params=" of a result's first line (a dict); the project's and the runner's headers both carry it
proc header_params {f} {
    set h [open $f]; set l [gets $h]; close $h
    if {![regexp {params=(.*)$} $l -> p]} { return {} }
    regsub {\s+time_s=\S+\s*$} $p "" p
    return $p
}
proc fmt {v} { format %.4g $v }

# ---- the 6T column's Monte Carlo rows, tt ss ff ----------------------------------------------------
set mins {}; set mins2 {}
foreach c {tt ss ff} {
    set p [P column_threshold_mc_$c]
    set s [S xcheck_mc_col6t_$c]
    xcp::fact mc_samples_seeds $c fact "n [dict get $p nsamp] seed [dict get $p seed]" "n [dict get $s nsamp] seed [dict get $s seed]" \
        [expr {[dict get $p nsamp] == 40 && [dict get $s nsamp] == 40 && [dict get $p seed] != [dict get $s seed] && [dict get $s n_wfail] == 0}] \
        "40 samples each, independent seeds, no failed write"
    xcp::pair threshold_sigma $c sigma [dict get $p thr_sigma_mv] [dict get $s thr_sigma_mv] mV \
        "means [fmt [dict get $p thr_w_mv]] / [fmt [dict get $s thr_mean_mv]] mV"
    xcp::pair threshold_mc_undef $c count [dict get $p n_undef] [dict get $s n_undef] n
    set pm [dict get $p step_margin_ps]; set sm [dict get $s step_margin_ps]; set sg [dict get $s step_sigma_ps]
    set tol [expr {1.82*$sg}]
    xcp::fact step_margin_mc $c "min of 40" $pm $sm [expr {$sg > 0 && abs($pm - $sm) <= $tol}] \
        "|diff| [fmt [expr {abs($pm - $sm)}]] <= 1.82 x [fmt $sg] = [fmt $tol] ps"
    dict set mins $c $pm; dict set mins2 $c $sm
}
xcp::order "step_margin_mc (project)" fact $mins "ff>=tt>=ss"
xcp::order "step_margin_mc (second)" fact $mins2 "ff>=tt>=ss"

# ---- the 8T column's Monte Carlo rows, tt -------------------------------------------------------------
set p [P column8t_threshold_mc_tt]
set s [S xcheck_mc_col8t_tt]
xcp::fact 8t_mc_samples_seeds tt fact "n [dict get $p nsamp] seed [dict get $p seed]" "n [dict get $s nsamp] seed [dict get $s seed]" \
    [expr {[dict get $p nsamp] == 40 && [dict get $s nsamp] == 40 && [dict get $p seed] != [dict get $s seed] && [dict get $s n_wfail] == 0}] \
    "40 samples each, independent seeds, no failed write"
xcp::pair 8t_threshold_sigma tt sigma [dict get $p thr_sigma_mv] [dict get $s thr_sigma_mv] mV \
    "means [fmt [dict get $p thr_w_mv]] / [fmt [dict get $s thr_mean_mv]] mV"
xcp::pair 8t_threshold_mc_undef tt count [dict get $p n_undef] [dict get $s n_undef] n

# ---- the 8T column's nominal rows, tt ss ff -----------------------------------------------------------
foreach k {wq sm wq2 sm2} { set $k {} }
foreach c {tt ss ff} {
    set p [P column8t_threshold_$c]
    set n [P column8t_noflip_$c]
    set s [S xcheck_8t_col_$c]
    xcp::fact 8t_bench_checks $c fact "read0_ok [dict get $p read0_ok]" \
        "read0_ok [dict get $s read0_ok] write_ok [dict get $s write_ok] load_ok [dict get $s load_ok]" \
        [expr {[dict get $s read0_ok] == 1 && [dict get $s write_ok] == 1 && [dict get $s load_ok] == 1}] \
        "the second bench's read of 0 flips, its write and the load's data held"
    xcp::pair 8t_threshold $c threshold [dict get $p thr_r_mv] [dict get $s thr_r_mv] mV "after a read of 0"
    xcp::pair 8t_threshold_write $c threshold [dict get $p thr_w_mv] [dict get $s thr_w_mv] mV "after a write of the opposite data"
    xcp::pair 8t_wl_to_qb $c delay [dict get $p t_wl_qb_ps] [dict get $s t_wl_qb_ps] ps
    xcp::pair 8t_step_margin $c delay [dict get $p step_margin_ps] [dict get $s step_margin_ps] ps
    set hp [header_params [file join $resdir column8t_noflip_$c.txt]]
    if {![dict exists $hp off_sig] || ![dict exists $hp in_rms_uv]} {
        obra::die "[obra::relpath [file join $resdir column8t_noflip_$c.txt]]: no off_sig / in_rms_uv in its header"
    }
    set off [expr {[dict get $hp off_sig]*[dict get $hp in_rms_uv]/1000.0}]
    set m2 [format %.4f [expr {[dict get $s thr_leak_mv] - $off}]]
    xcp::pair 8t_noflip_margin $c threshold [dict get $n noflip_margin_mv] $m2 mV \
        "[fmt [dict get $s thr_leak_mv]] mV leaking less the [fmt $off] mV offset"
    xcp::pair 8t_noflip $c count [dict get $n flips] [expr {$m2 < 0 ? 1 : 0}] n
    dict set wq $c [dict get $p t_wl_qb_ps]; dict set wq2 $c [dict get $s t_wl_qb_ps]
    dict set sm $c [dict get $p step_margin_ps]; dict set sm2 $c [dict get $s step_margin_ps]
}
xcp::order "8t_wl_to_qb (project)" delay $wq "ss>=tt>=ff"
xcp::order "8t_wl_to_qb (second)" delay $wq2 "ss>=tt>=ff"
xcp::order "8t_step_margin (project)" fact $sm "ff>=tt>=ss"
xcp::order "8t_step_margin (second)" fact $sm2 "ff>=tt>=ss"

# ---- the protocol the Makefile passes equals the project's ------------------------------------------
set bad {}
foreach f [list xcheck_mc_col6t_tt xcheck_mc_col8t_tt xcheck_8t_col_tt] {
    set hp [header_params [file join $xcdir $f.txt]]
    dict for {k v} $obra::protocol {
        if {$k eq "p_ncell"} continue
        if {![dict exists $hp $k] || abs([dict get $hp $k] - $v) > 1e-15} { lappend bad "$f $k" }
    }
}
xcp::fact protocol all fact "flow/common.tcl" "Makefile -param" [expr {![llength $bad]}] \
    [expr {[llength $bad] ? "differs: [join $bad {, }]" : "p_rst p_rw p_pw p_acc p_wl equal"}]

set nf [xcp::print "second simulation: Monte Carlo rows and the 8T column's rows (issue 20)"]
exit [expr {$nf ? 1 : 0}]
