#!/usr/bin/env tclsh
# held_short.tcl -- a held result reproduced in part by its short form (issue 47).
#
# make test copies the results make cannot afford on two cores from reports/held/ (flow/hold.tcl) and, in the
# same run, simulates a short form of each (make print-HELD_SHORT: build/short/<sub>/<name>, the same bench,
# corner, netlists and parameters; fewer Monte Carlo samples, or a shorter stimulus). This script holds the
# short run against the held one:
#   a Monte Carlo result (mismatch=1): the same seed, so the short run draws the first N samples of the held
#     run (ngspice: setseed, one reset, then each sample's analyses and a reset: the draws of sample k depend
#     only on the seed and on k; measured bit-identical here, 8 of 40 at tt). Each of its N samples must agree
#     with the held sample of the same index, field by field, within TOL_COUNTS counts of the bench's own
#     resolution (the table below). The held copy carries its samples as "# sample I ..." lines
#     (flow/freeze.tcl -by held), the short run in its .samples file (flow/bench.tcl, flow/xcheck.tcl).
#   the array pattern: the words both read have the same verdict (flow/pattern_lib.tcl).
#   a second-simulation Liberty bench (xcheck_lib_*): each figure the short form prints agrees with the held
#     figure of the same name within the tolerance of its class (the table below).
# The headers must name the same bench, corner, netlist stage and mismatch, and the same parameters but for
# the short form's own (nmc: fewer samples; short: the shorter stimulus).
#
# usage: tclsh flow/held_short.tcl SHORT HELD
#   prints one line (what was compared, the largest difference in counts of the resolution); exit 0 when
#   they agree, 1 when they do not (the line names the first sample, word or figure that differs), 2 with
#   one line on bad input: a missing, stale or malformed file, no samples, a header that does not parse,
#   a bench this table does not know, a sample line that does not parse.
source [file join [file dirname [info script]] held_lib.tcl]

namespace eval hs {
    # the agreement: this many counts of a field's resolution
    variable TOL_COUNTS 3
    # resolution of a crossing time interpolated in a transient (a figure printed to 0.01 ps): 1 ps, and of a
    # node voltage read at an instant or as a peak: 0.1 mV (both far above ngspice's own noise between two runs
    # of the same deck, which on this machine is none: the runs are bit-identical)
    variable RES_CROSS_PS 1.0
    variable RES_VOLT_MV 0.1
    # Per bench (the first word of the result's header): the fields of a "SAMPLE i ..." line, in order, as
    # {name unit resolution}; a resolution "fine" is the column benches' fine search: its last halving,
    # 24 mV / 2^nfine of the discharge packet (nfine from the result's params; 0.375 mV at the MC's nfine 6;
    # on BL one such step is 0.375 mV x the BL-drop-to-packet ratio, 1.3 at tt: a single decision flipped at
    # the last halving moves a sample by one BL step, inside 3 counts); "exact" a flag or state.
    # Samples written as "name value" pairs (latchsa_offset, column_strobe, xcheck_mc_*) are read by name.
    variable fields {
        column_threshold   {{thr_w mV fine} {thr_r mV fine} {step_margin ps cross}}
        column8t_threshold {{thr_w mV fine} {thr_r mV fine} {step_margin ps cross}}
        column_qbvalid     {{t_hold ns cross} {qb_peak mV volt}}
        column_bounce      {{tq ps cross}}
        latchsa_offset     {{off_mv mV offbis}}
        column_strobe      {{t_wl_qb_ps ps cross} {t_latch_ps ps cross} {dv_sae_mv mV volt} {t_sae_ps ps cross} {ok - exact}}
        xcheck_mc_col6t    {{thr_mv mV xcthr} {wl_v V xcwl} {step_ps ps cross} {state - exact}}
        xcheck_mc_col8t    {{thr_mv mV xcthr} {wl_v V xcwl} {step_ps ps cross} {state - exact}}
    }
    # samples a bench prints per nmc (default 1): column_bounce draws sixteen columns per nmc, one sample each
    variable per_nmc {column_bounce 16}
    # the parameters a short form may change: nmc (fewer samples), short (the shorter stimulus)
    variable own {nmc short}
    # the second simulation's Liberty benches (xcheck_lib_pins, xcheck_lib_tile): tolerance of a figure's class,
    # rel (a fraction of the held figure) or abs (in the figure's unit): 3 % for a capacitance (2.7 x the largest
    # difference seen, c_we_ff; a factor of 2 fails), 1 % for a static power (equal in every run; the tt/ss
    # ratio is 2.3), 2 ps for a delay or transition (equal in every run; the smallest is 75 ps, a swapped
    # rise and fall transition differs by 97 ps or more), flags exact
    variable lib_tol {cap {rel 0.03} power {rel 0.01} time {abs 2.0} flag {abs 0}}
}
# the class of a Liberty-bench figure: cap, power, time, flag; skip for the transient's own point count; "" unknown
proc hs::lib_class {k} {
    if {[regexp {^c_\w+_ff$} $k]} { return cap }
    if {[regexp {^p_\w+_uw$} $k]} { return power }
    if {[regexp {^(wl_tin|rq_tin|sae_tin|pcb_tin)_\d+$|^(wlqb_d|wlqb_tr|rq_d|rq_tf|sq_d|sq_tr|pq_d|pq_tf)_\d+_\d+$} $k]} { return time }
    if {[regexp {^(read_ok|wlfall_hold|rstbrise_hold|noflip)_\d+$|^(pcbrise_hold|write_ok|read_ok_e)$} $k]} { return flag }
    if {$k eq "n_points"} { return skip }
    return ""
}

# the result's header: dict kind bench corner stage mismatch params
proc hs::header {f} {
    set l [lindex [split [obra::read_file $f] \n] 0]
    if {[regexp {^# xcheck (\S+) corner=(\S+) net=(\S+) mismatch=([01]) params=(.*)$} $l -> b c n m p]} {
        set kind xcheck
    } elseif {[regexp {^# (\w+) corner=(\S+) mismatch=([01]) netlist=(\S+) params=(.*)$} $l -> b c m n p]} {
        set kind bench
    } else { obra::die "[obra::relpath $f]: first line is not a result header ('$l')" }
    regsub {\s+time_s=\S+\s*$} $p "" p
    if {[catch {dict size $p}]} { obra::die "[obra::relpath $f]: params in its header are not name/value pairs" }
    # the stage: pre / post (a netlist given after the stage, pre+FILE, keeps it)
    regsub {\+.*$} $n "" n
    return [dict create kind $kind bench [file rootname $b] corner $c stage $n mismatch $m params $p]
}
# the resolution of FIELD (a table entry {name unit res}) in a result with params P
proc hs::res {entry p f} {
    lassign $entry name unit res
    switch -- $res {
        fine {
            if {![dict exists $p nfine]} { obra::die "[obra::relpath $f]: no nfine among its params (the fine search's resolution)" }
            return [expr {24.0/(2**[dict get $p nfine])}]
        }
        cross { return [expr {$unit eq "ns" ? $hs::RES_CROSS_PS/1000.0 : $hs::RES_CROSS_PS}] }
        volt  { return $hs::RES_VOLT_MV }
        offbis { return [expr {300.0/4096}] }
        xcwl - xcthr {
            # the second simulation's MC: the word-line level is bisected, its last step 2 x arel x VDD / 2^nfine
            # (4.5 mV at 1.2 V with arel 0.06, nfine 5); the threshold is the BL drop read at that level, which one
            # such step moves by about 0.7 mV (0.16 mV per mV of level, samples 0 and 1 at tt): taken as 1 mV
            foreach k {arel nfine} { if {![dict exists $p $k]} { obra::die "[obra::relpath $f]: no $k among its params (the level search's resolution)" } }
            if {$res eq "xcthr"} { return 1.0 }
            return [expr {2.0*[dict get $p arel]*[dict get [obra::corner $::hs_corner] vdd]/(2**[dict get $p nfine])}]
        }
        exact { return 0 }
    }
    obra::die "held_short.tcl: unknown resolution '$res'"
}
# the samples of a result: list of {index {name value ...}}; the held copy's own "# sample" lines, the short
# run's .samples file (obra::result_samples); a short run without samples stops, a held copy without them holds 0
proc hs::samples {f bench held} {
    variable fields
    lassign [obra::result_samples $f] src lines
    if {$src eq "" && !$held} { obra::die "[obra::relpath $f]: no per-sample file [obra::relpath $f.samples]" }
    set src [obra::relpath [expr {$src eq "" ? $f : $src}]]
    if {![dict exists $fields $bench]} { obra::die "held_short.tcl: no sample fields known for bench $bench ([obra::relpath $f])" }
    set names [lmap e [dict get $fields $bench] {lindex $e 0}]
    set out {}
    foreach l $lines {
        set t [regexp -all -inline {\S+} $l]
        set i [lindex $t 0]
        if {![string is integer -strict $i]} { obra::die "$src: sample line '$l' has no index" }
        set v [lrange $t 1 end]
        set d {}
        if {[llength $v] == 2*[llength $names] && [lsort [dict keys $v]] eq [lsort $names]} {
            set d $v
        } elseif {[llength $v] == [llength $names]} {
            foreach n $names x $v { dict set d $n $x }
        } else { obra::die "$src: sample line '$l' does not hold the fields [join $names {, }]" }
        dict for {n x} $d { if {![string is double -strict $x]} { obra::die "$src: sample $i field $n '$x' is not a number" } }
        lappend out [list $i $d]
    }
    return $out
}
proc hs::fail {msg} { puts $msg; exit 1 }

if {[llength $argv] != 2} { obra::die "usage: held_short.tcl SHORT HELD" }
lassign $argv short held
foreach f [list $short $held] {
    if {![file exists $f]} { obra::die "[obra::relpath $f] is missing" }
    set bad [obra::stale_inputs $f]
    if {$bad ne ""} { obra::die "stale [obra::relpath $f]: $bad" }
}
set hs [hs::header $short]; set hh [hs::header $held]
set what "[obra::relpath $short] against [obra::relpath $held]"
foreach k {kind bench corner stage mismatch} {
    if {[dict get $hs $k] ne [dict get $hh $k]} { hs::fail "$what: $k [dict get $hs $k] against [dict get $hh $k] (not the same run in part)" }
}
set ps [dict get $hs params]; set ph [dict get $hh params]
foreach k [lsort -unique [concat [dict keys $ps] [dict keys $ph]]] {
    if {$k in $hs::own} continue
    set a [expr {[dict exists $ps $k] ? [dict get $ps $k] : "(none)"}]
    set b [expr {[dict exists $ph $k] ? [dict get $ph $k] : "(none)"}]
    if {$a ne $b && !([string is double -strict $a] && [string is double -strict $b] && $a == $b)} {
        hs::fail "$what: parameter $k is $a in the short run, $b in the held one"
    }
}
# a short form is shorter: fewer samples of a Monte Carlo run, else its own stimulus (short)
proc hs::own {p k} { expr {[dict exists $p $k] ? [dict get $p $k] : "-"} }
set nsh [hs::own $ph nmc]
if {[string is double -strict $nsh] && $nsh > 0} {
    set shorter [expr {[string is double -strict [hs::own $ps nmc]] && [hs::own $ps nmc] < $nsh}]
} else { set shorter [expr {[hs::own $ps short] ne [hs::own $ph short]}] }
if {!$shorter} {
    hs::fail "$what: the short run is not shorter than the held one (nmc [hs::own $ps nmc], short [hs::own $ps short] against nmc $nsh, short [hs::own $ph short])"
}
set bench [dict get $hs bench]
set hs_corner [dict get $hs corner]
set rs [obra::read_results $short]; set rh [obra::read_results $held]
if {[dict get $hs mismatch]} {
    # ---- Monte Carlo: the short run's samples are the held run's first ones
    foreach k {nmc seed} { if {![dict exists $ps $k] || ![dict exists $ph $k]} { obra::die "$what: no $k among the params" } }
    set ns [dict get $ps nmc]; set nh [dict get $ph nmc]
    if {$ns < 1} { hs::fail "$what: the short run draws $ns samples" }
    set ss [hs::samples $short $bench 0]; set sh [hs::samples $held $bench 1]
    set per [expr {[dict exists $hs::per_nmc $bench] ? [dict get $hs::per_nmc $bench] : 1}]
    if {[llength $ss] != $ns*$per} { obra::die "$what: the short run printed [llength $ss] samples for nmc $ns ([expr {$ns*$per}] expected)" }
    if {[llength $sh] != $nh*$per} { obra::die "$what: the held copy carries [llength $sh] samples for nmc $nh ([expr {$nh*$per}] expected; flow/freeze.tcl -by held writes them)" }
    set ns [expr {$ns*$per}]; set nh [expr {$nh*$per}]
    set held_by [dict create]
    foreach s $sh { dict set held_by [lindex $s 0] [lindex $s 1] }
    set worst {}
    foreach e [dict get $hs::fields $bench] { dict set worst [lindex $e 0] 0.0 }
    foreach s $ss {
        lassign $s i d
        if {![dict exists $held_by $i]} { hs::fail "$what: sample $i is not among the held samples" }
        set dh [dict get $held_by $i]
        foreach e [dict get $hs::fields $bench] {
            lassign $e n unit
            set r [hs::res $e $ps $short]
            set a [dict get $d $n]; set b [dict get $dh $n]
            set diff [expr {abs($a - $b)}]
            set tol [expr {$hs::TOL_COUNTS*$r}]
            if {$diff > $tol} {
                hs::fail "$what: sample $i $n $a against $b $unit: differs by [format %.6g $diff] $unit > $hs::TOL_COUNTS counts of [format %.6g $r] $unit"
            }
            set c [expr {$r > 0 ? $diff/$r : ($diff > 0 ? 1e9 : 0)}]
            if {$c > [dict get $worst $n]} { dict set worst $n $c }
        }
    }
    set wt [join [lmap {n c} $worst {format "%s %.3g" $n $c}] ", "]
    puts "ok  $what: $ns samples (seed [dict get $ps seed]) agree with the held run's first $ns of $nh; largest difference in counts of the resolution (tolerance $hs::TOL_COUNTS): $wt"
    exit 0
}
if {$bench eq "array_pattern"} {
    source [file join [file dirname [info script]] pattern_lib.tcl]
    set ws [obra::pattern_words $rs]
    set v [obra::pattern_compare $ws [obra::pattern_words $rh]]
    if {$v ne "ok"} { hs::fail "$what: $v" }
    puts "ok  $what: the words read by both ([join [dict keys $ws] {, }]) have the same verdict"
    exit 0
}
if {[dict get $hs kind] eq "xcheck" && [string match xcheck_lib_* $bench]} {
    # ---- a second-simulation Liberty bench: each figure of the short form against the held figure of the same
    # name, within its class's tolerance (measured short against full at tt/ss/ff: capacitances within 1.1 %,
    # c_we_ff, whose write drivers under D2..D15 meet WE with their floating node not discharged in the short
    # form, every other capacitance, time, power and flag equal)
    set nf 0; set worst {}
    dict for {k a} $rs {
        set cls [hs::lib_class $k]
        if {$cls eq "skip"} continue
        if {$cls eq ""} { obra::die "$what: figure $k has no tolerance class (flow/held_short.tcl hs::lib_class)" }
        if {![dict exists $rh $k]} { hs::fail "$what: figure $k of the short form is not in the held result" }
        set b [dict get $rh $k]
        lassign [dict get $hs::lib_tol $cls] kind tol
        set d [expr {$kind eq "rel" ? ($b == 0 ? ($a == 0 ? 0 : 1e9) : abs($a - $b)/abs($b)) : abs($a - $b)}]
        if {$d > $tol} { hs::fail "$what: $k $a against $b: [expr {$kind eq "rel" ? "[format %.3g [expr {100*$d}]] % > [expr {100*$tol}] %" : "differs by [format %.3g $d] > $tol"}] ($cls)" }
        if {![dict exists $worst $cls] || $d > [dict get $worst $cls]} { dict set worst $cls $d }
        incr nf
    }
    if {$nf < 10} { obra::die "$what: the short form printed $nf comparable figures" }
    puts "ok  $what: $nf figures agree with the held ones of the same name; largest difference per class: [join [lmap {c d} $worst {format "%s %.3g%s" $c [expr {[lindex [dict get $hs::lib_tol $c] 0] eq "rel" ? 100*$d : $d}] [expr {[lindex [dict get $hs::lib_tol $c] 0] eq "rel" ? " %" : ""}]}] {, }]"
    exit 0
}
obra::die "held_short.tcl: no comparison known for a nominal $bench result ([obra::relpath $short])"
