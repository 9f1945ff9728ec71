#!/usr/bin/env tclsh
# xcheck_figures.tcl ?XCDIR? ?RESULTS? -- the spec figures held against their second, independent
# measurement (issue 20): the project's figures (RESULTS, default build/results_post: the benches on the
# extracted cells) beside what benches/xcheck_fig_*.cir measured (XCDIR, default build/xcheck), one pair
# per figure and corner, with the tolerance of its kind (tests/xcheck_pairs.tcl), the corner order where
# the circuit fixes it, and the checks each second measurement makes of itself. Prints the table;
# exits 1 when any row FAILS.
#   threshold (thr_r_mv, tt ss ff and the extra corners ss_cold ff_hot fs sf), threshold_write (thr_w_mv, the
#     same), supply_lo / supply_hi (thr_w_mv, tt_lv / tt_hv): column_threshold (a current pulse at the
#     extracted cell's read current on the floating BL, bisected in charge) against
#     xcheck_fig_thr (a real extracted cell reading a 0, its word-line pulse bisected), kind threshold;
#   wl_to_qb (t_wl_qb_ps; also at the extra corners), step_margin (step_margin_ps): column_threshold against xcheck_fig_thr's real
#     read of 0 (the WL a 50 ps ramp and QB unloaded in both), kind delay;
#   reset_power (p_reset_uw): nsrsa_power against xcheck_fig_power (the SA's own supply in its column),
#     kind power;
#   read_snm (read_snm_mv): bitcell_butterfly (forced 45-degree lines) against xcheck_fig_snm (Seevinck's
#     noise sources), kind margin;
#   polarity (thr_inj_mv): nsrsa_polarity (flow/no_step.tcl's netlist) against xcheck_fig_pol (the step
#     held off by sources), kind threshold.
# Corner order: WL-to-QB ss >= tt >= ff (the slow corner's weaker cell and slower amplifier); the step
# margin, the reset power and the read SNM ff >= tt >= ss (the delay chain is fastest, the reset
# inverters' crowbar current and the butterfly's lobes largest at the fast, high-supply corner). The
# exceptions: the threshold (the offset step scales with VDD, largest at ff, while the amplifier's slowness
# raises the ss figure: no order fixed by the circuit; the two measurements must rank the corners alike) and
# the polarity (injection alone, a few mV: no order; its sign is the row, both must be > 0).
# The protocol times the threshold deck ran with (its -param values, the result's header) are held
# against the Liberty checks (views/lib/array16_<c>.lib) and the spec's WL-to-QB limit.
source [file join [file dirname [info script]] xcheck_pairs.tcl]
# a missing or stale result fails its rows (the reason in the note), not the whole table
proc obra::die {msg} { error $msg }
set root $obra::root
lassign $argv xcdir resdir
if {$xcdir eq ""} { set xcdir [file join $root build xcheck] }
if {$resdir eq ""} { set resdir [file join $root build results_post] }

# the figures of a result file (cached); an unreadable or stale file gives {} and its reason in ::why
set cache {}
proc figs {f} {
    global cache why
    if {![dict exists $cache $f]} {
        if {[catch {xcp::res $f} d]} {
            dict set why $f [regsub {^error: } $d ""]; set d {}
        }
        dict set cache $f $d
    }
    dict get $cache $f
}
set why {}
# one figure: its value, or "n/a" (the note says why)
proc fig {f key noteVar} {
    global why
    upvar 1 $noteVar note
    set d [figs $f]
    if {[dict exists $d $key]} { return [dict get $d $key] }
    if {[dict exists $why $f]} {
        lappend note [dict get $why $f]
    } else {
        lappend note "[obra::relpath $f] has no $key"
    }
    return n/a
}
proc pfile {bench c} { global resdir; file join $resdir ${bench}_$c.txt }
proc xfile {deck c} { global xcdir; file join $xcdir ${deck}_$c.txt }
# a pair: the project's figure against the second measurement's
proc pr {entry c kind bench pkey deck skey unit} {
    set note {}
    set p [fig [pfile $bench $c] $pkey note]
    set s [fig [xfile $deck $c] $skey note]
    xcp::pair $entry $c $kind $p $s $unit [join $note "; "]
    list $p $s
}
# a self-check of a second measurement: figure keys that must equal 1
proc ok1 {entry c deck keys} {
    set note {}; set ok 1; set vals {}
    foreach k $keys {
        set v [fig [xfile $deck $c] $k note]
        lappend vals $v
        if {$v ne "1"} { set ok 0 }
    }
    xcp::fact $entry $c check [join $keys /] [join $vals /] $ok [join $note "; "]
}
# corner order of both the project's and the second measurement's figures
proc order2 {entry vp vs dir} {
    foreach who {project second} vals [list $vp $vs] {
        if {[catch {xcp::order "$entry ($who)" order $vals $dir} err]} {
            xcp::fact "$entry ($who)" ss/tt/ff order $vals $dir 0 "not numbers"
        }
    }
}
# the rank of ss, tt, ff (descending), or "" when a value is not a number
proc ranks {vals} {
    foreach c {ss tt ff} { if {![string is double -strict [dict get $vals $c]]} { return "" } }
    set l [lsort -real -decreasing -stride 2 -index 1 $vals]
    join [dict keys $l] >
}

# ---- the protocol times of the threshold deck: the Liberty's checks and the spec's WL-to-QB limit ------
# a pin's block of a Liberty text
proc lib_pin {text pin} {
    set i [string first "pin ($pin) \{" $text]
    if {$i < 0} { return "" }
    set j [string first "\n    pin (" $text [expr {$i + 1}]]
    if {$j < 0} { set j [string length $text] }
    string range $text $i $j
}
set spec_rows {}
namespace eval xfspec {
    proc row {name body} { dict set ::spec_rows $name $body }
    proc corner {args} {}
}
if {[catch {namespace eval xfspec [list source [file join $root spec table.tcl]]} err]} { set spec_rows {} }
set p_acc_spec [expr {[dict exists $spec_rows wl_to_qb max] ? [dict get $spec_rows wl_to_qb max] : "n/a"}]
# the extra corners read the Liberty of their base corner (the protocol is one set for every corner)
set xbase {tt tt ss ss ff ff tt_lv tt tt_hv tt ss_cold ss ff_hot ff fs tt sf tt}
foreach c {tt ss ff tt_lv tt_hv ss_cold ff_hot fs sf} {
    set lc [dict get $xbase $c]
    set lib [file join $root views lib array16_$lc.lib]
    set want {}; set note {}
    if {[file readable $lib]} {
        set t [obra::read_file $lib]
        foreach {k pin re} {
            p_rst RST  {min_pulse_width_high : ([0-9.]+)}
            p_rw  RSTB {related_pin : "WL0" ;\s*timing_type : setup_rising ;\s*rise_constraint \(scalar\) \{ values \("([0-9.]+)"\)}
            p_pw  PCB  {related_pin : "WL0" ;\s*timing_type : setup_rising ;\s*rise_constraint \(scalar\) \{ values \("([0-9.]+)"\)}
            p_wl  WL0  {min_pulse_width_high : ([0-9.]+)}
        } {
            if {[regexp $re [lib_pin $t $pin] -> v]} { lappend want [format %.0f $v] } else { lappend want n/a; lappend note "no $k in [obra::relpath $lib]" }
        }
    } else {
        set want {n/a n/a n/a n/a}; lappend note "[obra::relpath $lib] missing"
    }
    lappend want [expr {[string is double -strict $p_acc_spec] ? [format %.0f $p_acc_spec] : "n/a"}]
    # the params the deck ran with: the result's header line
    set got {}
    set xf [xfile xcheck_fig_thr $c]
    set hdr ""
    if {[file readable $xf]} { set hdr [lindex [split [obra::read_file $xf] \n] 0] }
    if {![regexp {params=(.*)$} $hdr -> params] || [catch {dict size $params}]} { set params {}; lappend note "no params in [obra::relpath $xf]" }
    foreach k {p_rst p_rw p_pw p_wl p_acc} {
        if {[dict exists $params $k] && [string is double -strict [dict get $params $k]]} {
            lappend got [format %.0f [expr {[dict get $params $k] * 1e12}]]
        } else { lappend got n/a }
    }
    set ok [expr {$want eq $got && "n/a" ni $got}]
    xcp::fact "protocol p_rst/rw/pw/wl/acc (ps)" $c check [join $want /] [join $got /] $ok [join $note "; "]
}

# ---- the threshold, read after a read of 0 and after a write; the supply rows ----------------------------
foreach {row key} {threshold thr_r_mv threshold_write thr_w_mv} {
    set vp {}; set vs {}
    foreach c {tt ss ff} {
        lassign [pr "$row $key" $c threshold column_threshold $key xcheck_fig_thr $key mV] p s
        dict set vp $c $p; dict set vs $c $s
    }
    set rp [ranks $vp]; set rs [ranks $vs]
    xcp::fact "$row $key: corner rank" ss/tt/ff order $rp $rs [expr {$rp ne "" && $rp eq $rs}] \
        "exception: no order fixed by the circuit (the step scales with VDD, the slow amplifier raises ss): both rank alike"
}
pr "supply_lo thr_w_mv" tt_lv threshold column_threshold thr_w_mv xcheck_fig_thr thr_w_mv mV
pr "supply_hi thr_w_mv" tt_hv threshold column_threshold thr_w_mv xcheck_fig_thr thr_w_mv mV
# the extra corners (held under their base corner's rows by spec/check.tcl -cols)
foreach c {ss_cold ff_hot fs sf} {
    foreach {row key} {threshold thr_r_mv threshold_write thr_w_mv} { pr "$row $key" $c threshold column_threshold $key xcheck_fig_thr $key mV }
    pr "wl_to_qb t_wl_qb_ps" $c delay column_threshold t_wl_qb_ps xcheck_fig_thr t_wl_qb_ps ps
    ok1 "wl_to_qb: the real read of 0 flips" $c xcheck_fig_thr {read0_ok}
}
foreach c {tt ss ff tt_lv tt_hv ss_cold ff_hot fs sf} {
    ok1 "threshold bracket (widest flips, none not)" $c xcheck_fig_thr {flip_hi flip_lo}
    # the bisection's last step in BL drop: fine enough for a 5 mV tolerance
    set note {}
    set keys [expr {$c in {tt_lv tt_hv} ? {res_w_mv} : {res_w_mv res_r_mv}}]
    set vals [lmap k $keys { fig [xfile xcheck_fig_thr $c] $k note }]
    set ok 1
    foreach v $vals { if {![string is double -strict $v] || $v <= 0 || $v > 1.5} { set ok 0 } }
    xcp::fact "threshold resolution (mV, 0 < step <= 1.5)" $c check "<= 1.5" [join $vals /] $ok [join $note "; "]
}

# ---- WL to QB and the step margin (the threshold deck's real read of 0, cycle B) ------------------------
set vp {}; set vs {}; set mp {}; set ms {}
foreach c {tt ss ff} {
    lassign [pr "wl_to_qb t_wl_qb_ps" $c delay column_threshold t_wl_qb_ps xcheck_fig_thr t_wl_qb_ps ps] p s
    dict set vp $c $p; dict set vs $c $s
    ok1 "wl_to_qb: the real read of 0 flips" $c xcheck_fig_thr {read0_ok}
    lassign [pr "step_margin step_margin_ps" $c delay column_threshold step_margin_ps xcheck_fig_thr step_margin_ps ps] p s
    dict set mp $c $p; dict set ms $c $s
}
order2 "wl_to_qb t_wl_qb_ps" $vp $vs ss>=tt>=ff
order2 "step_margin step_margin_ps" $mp $ms ff>=tt>=ss

# ---- reset power --------------------------------------------------------------------------------------
set vp {}; set vs {}
foreach c {tt ss ff} {
    lassign [pr "reset_power p_reset_uw" $c power nsrsa_power p_reset_uw xcheck_fig_power p_reset_uw uW] p s
    dict set vp $c $p; dict set vs $c $s
    # settled: the first half of the window within 2 % of the whole
    set note {}
    set e [fig [xfile xcheck_fig_power $c] p_early_uw note]
    set ok [expr {[string is double -strict $e] && [string is double -strict $s] && $s > 0 && abs($e / $s - 1) <= 0.02}]
    xcp::fact "reset_power: settled (1st half within 2 %)" $c check $e $s $ok [join $note "; "]
}
order2 "reset_power p_reset_uw" $vp $vs ff>=tt>=ss

# ---- read SNM ------------------------------------------------------------------------------------------
set vp {}; set vs {}
foreach c {tt ss ff} {
    lassign [pr "read_snm read_snm_mv" $c margin bitcell_butterfly read_snm_mv xcheck_fig_snm read_snm_mv mV] p s
    dict set vp $c $p; dict set vs $c $s
    set note {}
    set nj [fig [xfile xcheck_fig_snm $c] njump note]
    xcp::fact "read_snm: one jump per sweep" $c check 2 $nj [expr {$nj eq "2"}] [join $note "; "]
}
order2 "read_snm read_snm_mv" $vp $vs ff>=tt>=ss

# ---- polarity ------------------------------------------------------------------------------------------
foreach c {tt ss ff} {
    lassign [pr "polarity thr_inj_mv" $c threshold nsrsa_polarity thr_inj_mv xcheck_fig_pol thr_inj_mv mV] p s
    set ok [expr {[string is double -strict $p] && [string is double -strict $s] && $p > 0 && $s > 0}]
    xcp::fact "polarity: a discharge needed (both > 0)" $c check $p $s $ok "exception to the corner order: the sign is the row"
    ok1 "polarity bracket (widest flips, none not)" $c xcheck_fig_pol {flip_hi flip_lo}
}

# ---- the column load of the threshold deck: one m=127 instance against 127 instances -------------------
set note {}
set f [xfile xcheck_fig_mcol tt]
set dl {}; set ok 1
foreach t {200ps 500ps 1000ps} {
    set e [fig $f bl_e_${t}_mv note]; set m [fig $f bl_m_${t}_mv note]
    if {[string is double -strict $e] && [string is double -strict $m]} {
        lappend dl [format %.3f [expr {$e - $m}]]
        if {abs($e - $m) > 0.1} { set ok 0 }
    } else { lappend dl n/a; set ok 0 }
}
foreach k {q_first_mv q_last_mv} {
    set q [fig $f $k note]
    if {![string is double -strict $q] || $q < 1100} { set ok 0; lappend note "$k $q: an off cell lost its data" }
}
xcp::fact "column load: m=127 vs 127 cells (dBL mV)" tt check "|d| <= 0.1" [join $dl /] $ok [join $note "; "]

set nf [xcp::print "second measurement of the spec figures (issue 20)"]
exit [expr {$nf ? 1 : 0}]
