#!/usr/bin/env tclsh
# items.tcl ID ?-root DIR? -- the check of one item of the list of figures not yet met (spec/notmet.tcl
# "item ID {... check {tclsh flow/items.tcl ID}}"): prints "ID: <the figure or state today>" and exits
# 1 while the item is unbuilt or unmet, 0 once it is met (flow/notmet.tcl then fails CI until the entry
# is taken off the list). Exit 2: unknown item or bad input.
# -root DIR reads the files below DIR instead of the project (tests plant a tree that meets each item,
# so that every check is seen to pass as well as to fail).
# What each item needs to be met is written beside its check; the issue that builds it may sharpen the
# check, never loosen it.
source [file join [file dirname [info script]] ext_lib.tcl]
source [file join [file dirname [info script]] signoff_lib.tcl]
source [file join [file dirname [info script]] lef_lib.tcl]
if {[llength $argv] != 1 && [llength $argv] != 3} { obra::die "usage: items.tcl ID ?-root DIR?" }
set id [lindex $argv 0]
set root $obra::root
if {[llength $argv] == 3} {
    if {[lindex $argv 1] ne "-root"} { obra::die "usage: items.tcl ID ?-root DIR?" }
    set root [file normalize [lindex $argv 2]]
    if {![file isdirectory $root]} { obra::die "no folder [lindex $argv 2]" }
}
proc p {args} { global root; file join $root {*}$args }
proc rel {f} { global root; string range $f [string length $root/] end }
# a result file's figures, "" when it is missing or stale (an input changed since it was written)
proc res {f} {
    if {![file exists $f] || [obra::stale_inputs $f] ne ""} { return "" }
    obra::read_results $f
}
# DRC / LVS reports of flow/layout.tcl judged clean (the judges of make test); "" or what is wrong
proc signoff {cell} {
    set bad {}
    foreach v [list [obra::drc_verdict [p build $cell drc.txt]] [obra::lvs_verdict [p build $cell lvs.txt]]] { if {$v ne "ok"} { lappend bad $v } }
    join $bad ", "
}

switch -- $id {
    trim {
        # met: the column-read threshold per trim code at tt, ss and ff, schematic and extracted
        # (build/results{,_post}/column_trim_<c>.txt: ncode >= 2, thr_code<k>_mv monotonic in k)
        set got {}; set bad {}
        foreach d {results results_post} {
            foreach c {tt ss ff} {
                set r [res [p build $d column_trim_$c.txt]]
                if {$r eq ""} { lappend bad "$d/column_trim_$c.txt missing or stale"; continue }
                set n [expr {[dict exists $r ncode] ? int([dict get $r ncode]) : 0}]
                set v {}
                for {set k 0} {$k < $n} {incr k} { if {[dict exists $r thr_code${k}_mv]} { lappend v [dict get $r thr_code${k}_mv] } }
                if {$n < 2 || [llength $v] != $n} { lappend bad "$d $c: $n codes"; continue }
                set up 1; set dn 1
                foreach a [lrange $v 0 end-1] b [lrange $v 1 end] { if {$b <= $a} { set up 0 }; if {$b >= $a} { set dn 0 } }
                if {!$up && !$dn} { lappend bad "$d $c: not monotonic ($v)" } else { lappend got "$d $c [format %.1f [lindex $v 0]]..[format %.1f [lindex $v end]] mV" }
            }
        }
        set ports [expr {[file exists [p cells nsrsa nsrsa.spice]] ? [lsearch -all -inline -regexp [obra::subckt_ports [p cells nsrsa nsrsa.spice] nsrsa] {^TRIM}] : {}}]
        set fig [expr {[llength $bad] ? "not built: nsrsa trim ports {$ports}; [lindex $bad 0][expr {[llength $bad] > 1 ? " (+[expr {[llength $bad]-1}] more)" : ""}]" : "threshold per code: [join $got {; }]"}]
        set met [expr {![llength $bad]}]
    }
    injector {
        # met: the injector cell cells/blinj (a MiM from the injection node onto BL) signed off
        # (DRC 0, LVS match, no property error) and the rejection per corner after extraction
        # (build/results_post/column_inject_<c>.txt: reject_pos_mv and reject_neg_mv > 0, tt/ss/ff)
        set bad {}
        if {![file exists [p cells blinj blinj_layout.tcl]]} { lappend bad "no cells/blinj/blinj_layout.tcl" } else {
            set s [signoff blinj]; if {$s ne ""} { lappend bad "blinj: $s" }
        }
        set got {}
        foreach c {tt ss ff} {
            set r [res [p build results_post column_inject_$c.txt]]
            if {$r eq "" || ![dict exists $r reject_pos_mv] || ![dict exists $r reject_neg_mv]} { lappend bad "no rejection result at $c"; continue }
            if {[dict get $r reject_pos_mv] <= 0 || [dict get $r reject_neg_mv] <= 0} { lappend bad "$c: rejection [dict get $r reject_pos_mv] / [dict get $r reject_neg_mv] mV" }
            lappend got "$c +[dict get $r reject_pos_mv]/-[dict get $r reject_neg_mv] mV"
        }
        set met [expr {![llength $bad]}]
        set fig [expr {$met ? "rejection [join $got {; }]" : "not built: [join $bad {; }]"}]
    }
    curve {
        # met: reports/curve.txt (make curve): points "corner code t_wl_qb_ps reject_mv thr_mv", at least
        # two trim codes at each of tt, ss and ff, every figure a number, times and rejections >= 0
        set f [p reports curve.txt]
        set n [dict create tt 0 ss 0 ff 0]; set bad {}
        if {![file exists $f]} { lappend bad "no reports/curve.txt" } else {
            foreach line [split [obra::read_file $f] \n] {
                if {[string trim $line] eq "" || [string index [string trim $line] 0] eq "#"} continue
                lassign $line c code t rej thr
                if {[llength $line] != 5 || ![string is double -strict $t] || ![string is double -strict $rej] || ![string is double -strict $thr] || $t < 0 || $rej < 0} { lappend bad "bad point '$line'"; continue }
                if {[dict exists $n $c]} { dict incr n $c }
            }
            dict for {c k} $n { if {$k < 2} { lappend bad "$c: $k points" } }
        }
        set met [expr {![llength $bad]}]
        set fig [expr {$met ? "points per corner: $n" : "not built: [join $bad {; }]"}]
    }
    array8t {
        # met: cells/array8t (16 x 16 8T cells, RBL precharge, an nsrsa per RBL) signed off and its
        # checkerboard + inverse pattern with 0 errors at tt/ss/ff, schematic and extracted
        set bad {}
        if {![file exists [p cells array8t array8t_layout.tcl]]} { lappend bad "no cells/array8t/array8t_layout.tcl" } else {
            set s [signoff array8t]; if {$s ne ""} { lappend bad "array8t: $s" }
        }
        foreach d {results results_post} {
            foreach c {tt ss ff} {
                set r [res [p build $d array8t_pattern_$c.txt]]
                if {$r eq "" || ![dict exists $r errors] || ![dict exists $r bits_read]} { lappend bad "no $d/array8t_pattern_$c.txt"; continue }
                if {[dict get $r errors] != 0 || [dict get $r bits_read] < 64} { lappend bad "$d $c: [dict get $r errors] errors of [dict get $r bits_read] bits" }
            }
        }
        set met [expr {![llength $bad]}]
        set fig [expr {$met ? "signed off, pattern 0 errors at tt/ss/ff pre and post" : "not built: [lindex $bad 0][expr {[llength $bad] > 1 ? " (+[expr {[llength $bad]-1}] more)" : ""}]"}]
    }
    mim_centroid {
        # met (brief item 4: "C1/C2 as cap_cmim, each drawn common-centroid with dummies"), from the
        # nsrsa's extraction: CK's centroid within 0.01 um of C1's in x and y; dummy units (both plates on
        # one net) beside the C1/CK array on all four sides, and beside C2 on all four sides
        set ext [p build nsrsa lvs_ext nsrsa.ext]
        if {![file exists $ext]} {
            set met 0; set fig "no extraction [rel $ext] (make lvs)"
        } else {
            set g [dict create]
            foreach u [obra::mim_units $ext] { lassign $u grp x y; dict lappend g $grp [list $x $y] }
            # the sides of the box of PTS on which some dummy stands (outside the box, facing it)
            set sides {{pts dum} {
                set xs [lmap q $pts {lindex $q 0}]; set ys [lmap q $pts {lindex $q 1}]
                set x1 [tcl::mathfunc::min {*}$xs]; set x2 [tcl::mathfunc::max {*}$xs]
                set y1 [tcl::mathfunc::min {*}$ys]; set y2 [tcl::mathfunc::max {*}$ys]
                set s {}
                foreach q $dum {
                    lassign $q x y
                    set inx [expr {$x >= $x1 - 1e-6 && $x <= $x2 + 1e-6}]; set iny [expr {$y >= $y1 - 1e-6 && $y <= $y2 + 1e-6}]
                    if {$iny && $x < $x1} { lappend s left }; if {$iny && $x > $x2} { lappend s right }
                    if {$inx && $y < $y1} { lappend s bottom }; if {$inx && $y > $y2} { lappend s top }
                }
                lsort -unique $s }}
            set dum [expr {[dict exists $g dummy] ? [dict get $g dummy] : {}}]
            set bad {}
            if {![dict exists $g C1] || ![dict exists $g CK] || ![dict exists $g C2]} {
                set met 0; set fig "C1, CK or C2 missing in [rel $ext]"
            } else {
                lassign [obra::centroid [dict get $g C1]] x1 y1; lassign [obra::centroid [dict get $g CK]] xk yk
                set dx [expr {$xk - $x1}]; set dy [expr {$yk - $y1}]
                if {abs($dx) > 0.01 || abs($dy) > 0.01} { lappend bad "CK centroid [format {(%+.3f, %+.3f)} $dx $dy] um from C1's" }
                set s1 [apply $sides [concat [dict get $g C1] [dict get $g CK]] $dum]
                set s2 [apply $sides [dict get $g C2] $dum]
                if {[llength $s1] < 4} { lappend bad "C1/CK dummies on [expr {[llength $s1] ? [join $s1 {, }] : "no side"}] ([llength $dum] dummy units)" }
                if {[llength $s2] < 4} { lappend bad "C2 dummies on [expr {[llength $s2] ? [join $s2 {, }] : "no side"}]" }
                set met [expr {![llength $bad]}]
                set fig [expr {$met ? [format "CK - C1 centroid (%+.3f, %+.3f) um, dummies on every side of C1/CK and of C2" $dx $dy] : [join $bad "; "]}]
            }
        }
    }
    tile_density {
        # met: the array tile (kit-filled) passes the deck's density rules and every geometric rule
        # (build/array16/drc.txt of a run WITH density: drc_density 0, drc_errors 0)
        set f [p build array16 drc.txt]
        if {![file exists $f]} { set met 0; set fig "no build/array16/drc.txt (make drc)" } else {
            set t [obra::read_file $f]; set d [obra::read_report $f]
            if {![regexp {WITH density rules} $t] || ![dict exists $d drc_density]} {
                set met 0; set fig "the tile's DRC ran without the density rules"
            } else {
                set fails {}
                foreach {- r v l} [regexp -all -inline -line {^# density (\S+): ([0-9.]+)\D[^(]*\(limit ([0-9.]+)} $t] { lappend fails "$r $v % (min $l)" }
                set met [expr {[dict get $d drc_density] == 0 && [dict get $d drc_errors] == 0}]
                set fig [expr {$met ? "density and geometric rules clean on the filled tile" : "[dict get $d drc_density] density rules fail: [join $fails {, }]"}]
            }
        }
    }
    routable {
        # met: no signal pin of the array16 LEF only on Metal1 (below the router's Metal2-Metal5) and an
        # OpenROAD route of a top with the macro: build/route/array16_route.txt with overflow 0 and
        # drc_violations 0
        set f [p views lef array16.lef]
        set bad {}
        if {![file exists $f]} { lappend bad "no views/lef/array16.lef" } else {
            set n 0; set m1 0
            dict for {pin v} [dict get [obra::lef_read [obra::read_file $f]] pins] {
                if {$pin in {VDD VSS}} continue
                incr n
                if {[lsort -unique [lmap r [lindex $v 2] {lindex $r 0}]] eq "Metal1"} { incr m1 }
            }
            if {$m1} { lappend bad "$m1 of $n signal pins only on Metal1" }
        }
        set r [res [p build route array16_route.txt]]
        if {$r eq "" || ![dict exists $r overflow] || ![dict exists $r drc_violations]} { lappend bad "no route (build/route/array16_route.txt)" } \
        elseif {[dict get $r overflow] != 0 || [dict get $r drc_violations] != 0} { lappend bad "route: overflow [dict get $r overflow], [dict get $r drc_violations] violations" }
        set met [expr {![llength $bad]}]
        set fig [expr {$met ? "pins on the routing layers, routed with 0 overflow and 0 violations" : [join $bad "; "]}]
    }
    fault_c1_sigma {
        # met (brief: "C1 opened in the layout pushes the threshold sigma over its limit"): the planted
        # fault's spec check (build/faults/nsrsa_c1_open/spec.txt, spec/check.tcl on the faulty cell's
        # results) FAILS row threshold_sigma on a figure (not MISSING) while the row threshold has one
        # (the amplifier still reads: part of C1 lost, not all of it)
        set f [p build faults nsrsa_c1_open spec.txt]
        if {![file exists $f]} {
            set r [res [p build faults nsrsa_c1_open nsrsa_threshold_tt.txt]]
            set thr [expr {$r ne "" && [dict exists $r thr_mv] ? [dict get $r thr_mv] : "-"}]
            set met 0; set fig "the fault opens all of C1 and holds a typed 60..120 mV, no sigma (threshold thr_mv $thr[expr {$thr ne "-" && $thr >= 1000 ? ": no flip" : ""}]); no spec check of the fault"
        } else {
            set t [obra::read_file $f]
            set ls [lsearch -inline -regexp [split $t \n] {^threshold_sigma\s}]
            set lt [lsearch -inline -regexp [split $t \n] {^threshold\s}]
            set met [expr {[string match "*FAIL*" $ls] && ![string match "*MISSING*" $ls] && $lt ne "" && ![string match "*MISSING*" $lt]}]
            set fig [expr {$met ? "caught by the sigma row: [regsub -all {\s+} $ls { }]" : "sigma row on the fault: [expr {$ls eq "" ? "absent" : [regsub -all {\s+} $ls { }]}]"}]
        }
    }
    fault_density {
        # met (issue 39): the planted fault faults/tile_density_one_layer.tcl exists and its copy's DRC
        # report (build/faults/tile_density_one_layer/drc.txt, the tile's DRC step WITH density rules)
        # has exactly one density rule failing, every geometric rule clean (drc_errors 0) and the DRC
        # verdict failing on it
        set fs [p faults tile_density_one_layer.tcl]
        set f [p build faults tile_density_one_layer drc.txt]
        if {![file exists $fs]} {
            set met 0; set fig "no faults/tile_density_one_layer.tcl: the real tile is under six density minima (item tile_density), so no filled copy has one layer alone just under its minimum"
        } elseif {![file exists $f]} {
            set met 0; set fig "faults/tile_density_one_layer.tcl has not run (no [rel $f])"
        } else {
            set d [obra::read_report $f]; set dr {}
            foreach line [split [obra::read_file $f] \n] {
                if {[llength $line] == 3 && [lindex $line 0] eq "klayout" && [obra::is_density_rule [lindex $line 1]]} { lappend dr [lindex $line 1] }
            }
            set v [obra::drc_verdict $f]
            set met [expr {[llength $dr] == 1 && [dict exists $d drc_errors] && [dict get $d drc_errors] == 0 && $v ne "ok"}]
            set fig "density rules failing on the copy: [expr {[llength $dr] ? [join $dr {, }] : "none"}]; DRC verdict: $v"
        }
    }
    xcheck_use {
        # met (issue 21, the rule that every reported figure is cross-checked): the second bench family
        # (flow/xcheck.tcl, benches/xcheck_*.cir) measures the figures of the read as used at tt, ss and ff:
        # build/xcheck/xcheck_fig_use_<c>.txt, fresh, with bounce_mv (the tile's supply bounce), t_wl_qb_ps
        # (WL-to-QB at the farthest cell, driven word line, loaded QB), thr_bnc_mv (the threshold under the
        # bounce), t_hold_ns (a read of 1 held, 126 cells leaking) and p_m3s_uw (the reset power's MC mean +
        # 3 sigma)
        set bad {}; set got {}
        foreach c {tt ss ff} {
            set r [res [p build xcheck xcheck_fig_use_$c.txt]]
            if {$r eq ""} { lappend bad "no fresh build/xcheck/xcheck_fig_use_$c.txt"; continue }
            foreach k {bounce_mv t_wl_qb_ps thr_bnc_mv t_hold_ns p_m3s_uw} {
                if {![dict exists $r $k]} { lappend bad "$c: no $k" } else { lappend got "$c $k [dict get $r $k]" }
            }
        }
        set met [expr {![llength $bad]}]
        set fig [expr {$met ? "cross-checked: [join $got {; }]" : "not built: [join [lrange $bad 0 2] {; }]"}]
    }
    xcheck_8t_mc {
        # met (issue 47 held the 8T sigma rows at tt, ss and ff; the rule that every reported figure is
        # cross-checked): the second simulation's 8T Monte Carlo (benches/xcheck_mc_col8t.cir, 40 samples) at
        # ss and ff as at tt: build/xcheck/xcheck_mc_col8t_<c>.txt, fresh, with thr_sigma_mv, n_undef, n_wfail
        # and nsamp 40 (tests/xcheck_mc.tcl then pairs them)
        set bad {}; set got {}
        foreach c {ss ff} {
            set r [res [p build xcheck xcheck_mc_col8t_$c.txt]]
            if {$r eq ""} { lappend bad "no fresh build/xcheck/xcheck_mc_col8t_$c.txt"; continue }
            foreach k {thr_sigma_mv n_undef n_wfail nsamp} {
                if {![dict exists $r $k]} { lappend bad "$c: no $k" } else { lappend got "$c $k [dict get $r $k]" }
            }
            if {[dict exists $r nsamp] && [dict get $r nsamp] != 40} { lappend bad "$c: nsamp [dict get $r nsamp], want 40" }
        }
        set met [expr {![llength $bad]}]
        set fig [expr {$met ? "cross-checked: [join $got {; }]" : "measured once at ss and ff: [join [lrange $bad 0 2] {; }]"}]
    }
    v2_thr6 - v2_thr8 - v2_spread - v2_power - v2_wlqb {
        # met: issue 49's target of that name on the version-2 amplifier (flow/v2_report.tcl -target, its results
        # build/results_v2 and today's build/results_post below the root): thr6 / thr8 every 6T / 8T threshold row
        # inside 70..110 mV at the seven corners; spread the 6T rows' spread at most half of today's; power
        # reset_power_mc at most 36 uW at the seven corners; wlqb wl_to_qb_mc at ss (mean + 3 sigma and the worst
        # column) at most 1800 ps; a result make test does not run is read from the committed reports/xcorners
        set tg [string range $id 3 end]
        set rc [catch {exec tclsh [file join $obra::root flow v2_report.tcl] -target $tg -results [p build results_v2] -today [p build results_post] \
            -committed [p reports xcorners] 2>@1} out opts]
        regsub {\s*child process exited abnormally\s*$} $out "" out
        set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
        if {$rc && ([lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS" || $code != 1)} { obra::die "$id: flow/v2_report.tcl -target $tg could not run: $out" }
        set met [expr {$code == 0}]
        regsub {^v2 target \S+: } [string trim $out] "" fig
    }
    v2_fault_bias_open {
        # met (issue 49's third planted fault, "a bias line opened in a copy, caught"): the version-2 amplifier has a
        # bias input (a port of cells/nsrsa2/nsrsa2.spice named BIAS*, VB* or IB*) and faults/nsrsa2_bias_open.tcl plants it
        set f [p cells nsrsa2 nsrsa2.spice]
        set ports [expr {[file exists $f] ? [obra::subckt_ports $f nsrsa2] : {}}]
        set bias [lsearch -all -inline -nocase -regexp $ports {^(bias|vb|ib)}]
        set ft [file exists [p faults nsrsa2_bias_open.tcl]]
        set met [expr {[llength $bias] > 0 && $ft}]
        set fig "nsrsa2 ports [join $ports { }]: [expr {[llength $bias] ? "bias input [join $bias ,]" : "no bias input"}]; faults/nsrsa2_bias_open.tcl [expr {$ft ? "present" : "absent"}]"
    }
    default { obra::die "unknown item '$id' (flow/items.tcl)" }
}
puts "$id: $fig"
exit [expr {$met ? 0 : 1}]
