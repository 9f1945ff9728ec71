#!/usr/bin/env tclsh
# xcheck_liberty.tcl ?LIBDIR? ?XCDIR? ?-rows FILE? -- every Liberty entry type of views/lib (array16_<c>.lib, nsrsa_<c>.lib,
# c = tt ss ff) held against the second, independent simulation (issue 20: benches/xcheck_lib_*.cir, run by
# flow/xcheck.tcl into build/xcheck). Prints the pair table (xcp::print) and exits 1 on any FAIL.
#   tclsh tests/xcheck_liberty.tcl -params LIBDIR CORNER DECK   prints the -param arguments of a deck, read from the
#       Liberty file (protocol checks, table indices): the Makefile passes them (XC_ARGS_xcheck_lib_*)
# The Liberty files are parsed here (a tokenizer and a recursive reader of groups and attributes), tables are read by
# their templates and interpolated (bilinear, linear beyond the ends, as a timing tool does) at the transition the
# second simulation MEASURED at the pin and the load it put on the output. Sampled points: the centre (index 2 of each
# index) and the corner (1,1) (benches/xcheck_lib_col.cir says why); nsrsa.lib's table at its centre load and its
# smallest, at the transitions two real drivers make (benches/xcheck_lib_nsrsa.cir). Every pin's arcs are held, not only the first: a row prints the worst of its
# family (every WL<i> -> QB<j>, every QB<j>, every Q<k>, every WL<i>) and names the pin.
# Entries and the simulation each is held against (deck: figures):
#   WL<i> -> QB<j> cell_rise / rise_transition   col: d_wlqb_<p>, tr_wlqb_<p> at wl_tin_<p> (every i, j; p = c, k);
#                                                tile: wlqb_d_0_<j>, wlqb_tr_0_<j> (every QB<j> at its tile position, c)
#   RSTB -> QB<j> cell_fall / fall_transition    col: d_rqb_<p>, tf_rqb_<p> at rstb_tin_<p>; tile: rq_d_0_<j>, rq_tf_0_<j>
#   SAE -> Q<k> cell_rise / rise_transition      col: d_sq_<p>_<k>, tr_sq_<p>_<k> at sae_tin_<p> (a latch copy per Q<k>,
#                                                loaded by that pin's wiring in the tile, -qwire)
#   PCB -> Q<k> cell_fall / fall_transition      col: d_pq_<p>_<k>, tf_pq_<p>_<k> at pcb_tin_<p>
#   nsrsa BL -> QB cell_rise / rise_transition   nsrsa: d_blqb_<p>, tr_blqb_<p> at bl_tin_<p> (p = c: load index 2, a
#                                                1 um inverter driving BL; k: load index 1, a 4 um inverter)
#   timing_type / timing_sense of every arc      col, nsrsa, checks: the output edge each input edge produced, the other
#                                                edge moving nothing, and the input that alone returns QB low
#   every timing check but one                   checks: the library's value is the one simulated, the read right just
#                                                inside; just outside and further: information (how pessimistic);
#                                                the side that breaks (setup, hold, min_pulse_width). Not here: the QB
#                                                hold check (RST setup_rising to WL<i> of -e_tqv, issue 48), held by
#                                                the qb_valid rows and tests/verilog_hold.tcl; its second simulation
#                                                is on spec/notmet.tcl (item xcheck_use)
#   capacitance of every input pin, BL<j>, BLB<j> pins: c_<pin>_ff; nsrsa: c_rst_ff, c_rstb_ff, c_bl_ff
#   leakage_power per state, cell_leakage_power  pins: p_rst_uw, p_rel_uw; nsrsa: p_rst_uw
#   internal_power of WL<i> (!WE read, WE write)  tile: e_read_fj, e_write_fj
#   corner order ss >= tt >= ff                  delays and transitions of the library and of the simulation; the
#                                                exceptions are stated where they are checked
# A deck's parameters (the result's params=) must be the library's: a library whose protocol or index differs from
# what was simulated fails (re-run make xcheck).
source [file join [file dirname [info script]] xcheck_pairs.tcl]
set root $obra::root
set corners {tt ss ff}

# ---- Liberty reader ---------------------------------------------------------------------------------------------
# item: {A name value} simple attribute, {C name args} complex attribute, {G type args items} group
proc lib_parse {path} {
    set h [open $path]; set text [read $h]; close $h
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set ::ltok [regexp -all -inline {"[^"]*"|[(){}:;,]|[^\s(){}:;,"]+} $text]
    set ::lpos 0
    set items [lib_items $path]
    if {[llength $items] != 1 || [lindex $items 0 0] ne "G"} { error "$path: not one library group" }
    return [lindex $items 0]
}
proc lib_items {path} {
    set items {}
    set n [llength $::ltok]
    while {$::lpos < $n} {
        set t [lindex $::ltok $::lpos]
        if {$t eq "\}"} { incr ::lpos; return $items }
        if {$t eq ";"} { incr ::lpos; continue }
        set name $t; incr ::lpos
        set t [lindex $::ltok $::lpos]
        if {$t eq ":"} {
            incr ::lpos; set v {}
            while {$::lpos < $n && [lindex $::ltok $::lpos] ni {; \}}} { lappend v [lindex $::ltok $::lpos]; incr ::lpos }
            if {[lindex $::ltok $::lpos] eq ";"} { incr ::lpos }
            lappend items [list A $name [string trim [join $v " "] \"]]
        } elseif {$t eq "("} {
            incr ::lpos; set args {}
            while {$::lpos < $n && [lindex $::ltok $::lpos] ne ")"} {
                set a [lindex $::ltok $::lpos]; incr ::lpos
                if {$a ne ","} { lappend args [string trim $a \"] }
            }
            incr ::lpos
            if {[lindex $::ltok $::lpos] eq "\{"} {
                incr ::lpos
                lappend items [list G $name $args [lib_items $path]]
            } else {
                lappend items [list C $name $args]
            }
        } else {
            error "$path: cannot read near token [expr {$::lpos}] '$name $t'"
        }
    }
    return $items
}
proc g_items {g} { lindex $g 3 }
proc g_attr {g name} {
    foreach it [g_items $g] { if {[lindex $it 0] eq "A" && [lindex $it 1] eq $name} { return [lindex $it 2] } }
    return ""
}
proc g_groups {g type} {
    set r {}
    foreach it [g_items $g] { if {[lindex $it 0] eq "G" && [lindex $it 1] eq $type} { lappend r $it } }
    return $r
}
proc g_cattr {g name} {
    foreach it [g_items $g] { if {[lindex $it 0] eq "C" && [lindex $it 1] eq $name} { return [lindex $it 2] } }
    return ""
}
# numbers of a values()/index() argument list: "a, b", "c, d" -> rows
proc rows_of {args_} {
    set rows {}
    foreach a $args_ { lappend rows [lmap x [split $a ","] {string trim $x}] }
    return $rows
}
# the library: templates, cells, pins (one load per file, kept)
proc lib_load {path} {
    if {[info exists ::libcache($path)]} { return $::libcache($path) }
    if {![file readable $path]} { error "Liberty file [obra::relpath $path] is missing" }
    set L [lib_parse $path]
    set d [dict create tmpl {} cells {}]
    foreach t [g_groups $L lu_table_template] {
        set tn [lindex $t 2 0]
        set e [dict create var1 [g_attr $t variable_1] var2 [g_attr $t variable_2] idx1 {} idx2 {}]
        foreach k {1 2} { set a [g_cattr $t index_$k]; if {$a ne ""} { dict set e idx$k [lindex [rows_of $a] 0] } }
        dict set d tmpl $tn $e
    }
    foreach c [g_groups $L cell] {
        set cn [lindex $c 2 0]
        set pins {}
        foreach p [g_groups $c pin] { dict set pins [lindex $p 2 0] $p }
        dict set d cells $cn [dict create group $c pins $pins]
    }
    set ::libcache($path) $d
    return $d
}
proc lib_pin {lib cell pin} {
    if {![dict exists $lib cells $cell pins $pin]} { return "" }
    dict get $lib cells $cell pins $pin
}
# the timing groups of PIN related to REL (optionally of TYPE)
proc lib_timings {lib cell pin rel {type ""}} {
    set p [lib_pin $lib $cell $pin]
    if {$p eq ""} { return {} }
    set r {}
    foreach t [g_groups $p timing] {
        if {[g_attr $t related_pin] ne $rel} continue
        if {$type ne "" && [g_attr $t timing_type] ne $type} continue
        lappend r $t
    }
    return $r
}
# a table of a timing group: {template rows} or ""
proc lib_table {tg kind} {
    foreach g [g_groups $tg $kind] {
        set v [g_cattr $g values]
        if {$v eq ""} continue
        return [list [lindex $g 2 0] [rows_of $v]]
    }
    return ""
}
# interpolate a table at input transition TIN (ps) and output load CL (fF), by its template's variables
proc lib_interp {lib tab tin cl} {
    lassign $tab tn rows
    if {$tn eq "scalar"} { return [lindex $rows 0 0] }
    if {![dict exists $lib tmpl $tn]} { return "" }
    set T [dict get $lib tmpl $tn]
    set vals {}
    foreach k {1 2} {
        set var [dict get $T var$k]
        if {$var eq ""} continue
        lappend vals [expr {$var eq "input_net_transition" ? $tin : ($var eq "total_output_net_capacitance" ? $cl : "")}]
    }
    if {[llength $vals] == 1} {
        return [interp1 [dict get $T idx1] [lindex $rows 0] [lindex $vals 0]]
    }
    set i1 [dict get $T idx1]; set i2 [dict get $T idx2]
    set col {}
    foreach r $rows { lappend col [interp1 $i2 $r [lindex $vals 1]] }
    return [interp1 $i1 $col [lindex $vals 0]]
}
proc interp1 {idx ys x} {
    set n [llength $idx]
    if {$n != [llength $ys] || $n < 1 || $x eq ""} { return "" }
    if {$n == 1} { return [lindex $ys 0] }
    set k 0
    while {$k < $n - 2 && $x > [lindex $idx [expr {$k+1}]]} { incr k }
    set x0 [lindex $idx $k]; set x1 [lindex $idx [expr {$k+1}]]
    set y0 [lindex $ys $k]; set y1 [lindex $ys [expr {$k+1}]]
    expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}
}
proc libpath {dir cell c} { file join $dir ${cell}_$c.lib }

# ---- -params: the deck arguments from the Liberty file -----------------------------------------------------------
proc lib_protocol {lib} {
    set r {}
    set p [lib_pin $lib array16 RST]; if {$p ne ""} { dict set r p_rst [g_attr $p min_pulse_width_high] }
    set t [lindex [lib_timings $lib array16 RSTB WL0 setup_rising] 0]
    if {$t ne ""} { dict set r p_rw [lindex [lib_table $t rise_constraint] 1 0 0] }
    set t [lindex [lib_timings $lib array16 PCB WL0 setup_rising] 0]
    if {$t ne ""} { dict set r p_pw [lindex [lib_table $t rise_constraint] 1 0 0] }
    set p [lib_pin $lib array16 WL0]; if {$p ne ""} { dict set r p_wl [g_attr $p min_pulse_width_high] }
    set t [lindex [lib_timings $lib array16 QB0 WL0] 0]
    if {$t ne ""} {
        set tn [lindex [lib_table $t cell_rise] 0]
        if {[dict exists $lib tmpl $tn]} {
            set T [dict get $lib tmpl $tn]
            dict set r tr_k [lindex [dict get $T idx1] 0]; dict set r tr_c [lindex [dict get $T idx1] 1]
            dict set r cl_k [lindex [dict get $T idx2] 0]; dict set r cl_c [lindex [dict get $T idx2] 1]
        }
    }
    return $r
}
# -qwire PEX: the -param cwq<k> of the column deck: every top-level capacitor on Q<k> of subckt array16 in the
# extracted tile (F), read here (not from the flow's tile_pins.txt)
if {[lindex $argv 0] eq "-qwire"} {
    set f [lindex $argv 1]
    if {[catch {open $f} h]} { puts stderr "xcheck_liberty -qwire: $f: $h"; exit 2 }
    set in 0; set w {}
    while {[gets $h line] >= 0} {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> sc]} { set in [expr {$sc eq "array16"}]; continue }
        if {[regexp -nocase {^\.ends} $line]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+([-0-9.eE]+)([fpa]?)} $line -> a b v u]} continue
        # whole zeptofarads: an exact sum, whatever order Magic listed the capacitors in
        set v [expr {round($v * [dict get {f 1e6 p 1e9 a 1e3 "" 1e21} $u])}]
        foreach n [lsort -unique [list $a $b]] { if {[regexp {^Q([0-7])$} $n -> k]} { dict set w $k [expr {([dict exists $w $k] ? [dict get $w $k] : 0) + $v}] } }
    }
    close $h
    if {[dict size $w] != 8} { puts stderr "xcheck_liberty -qwire: $f: capacitors on [dict size $w] of the 8 Q pins"; exit 2 }
    puts [join [lmap k {0 1 2 3 4 5 6 7} {string cat "-param cwq$k=" [format %.5g [expr {[dict get $w $k]*1e-21}]]}] " "]
    exit 0
}
if {[lindex $argv 0] eq "-params"} {
    lassign $argv - dir c deck
    if {[catch {
        set lib [lib_load [libpath $dir array16 $c]]
        set pr [lib_protocol $lib]
        set keys {p_rst p_rw p_pw p_wl tr_c tr_k cl_c cl_k}
        if {$deck eq "nsrsa"} {
            set ns [lib_load [libpath $dir nsrsa $c]]
            set t [lindex [lib_timings $ns nsrsa QB BL] 0]
            set tn [lindex [lib_table $t cell_rise] 0]
            set idx [dict get $ns tmpl $tn idx2]
            dict set pr cl_c [lindex $idx 1]; dict set pr cl_k [lindex $idx 0]
            set keys {p_rst p_rw cl_c cl_k}
        } elseif {$deck eq "checks"} {
            set keys {p_rst p_rw p_pw p_wl tr_c}
        }
        set out {}
        foreach k $keys {
            if {![dict exists $pr $k] || ![string is double -strict [dict get $pr $k]]} { error "no $k in the library" }
            set s [expr {[string match cl_* $k] ? 1e-15 : 1e-12}]
            lappend out -param $k=[format %.6g [expr {[dict get $pr $k] * $s}]]
        }
        puts [join $out " "]
    } err]} {
        puts stderr "xcheck_liberty -params $dir $c $deck: $err"; exit 2
    }
    exit 0
}

# ---- the pair table -----------------------------------------------------------------------------------------------
# -rows FILE: also write every row as a Tcl list {entry corner kind project second unit ratio status note}
set rowsfile ""
set pos {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    if {[lindex $argv $i] eq "-rows"} { incr i; set rowsfile [lindex $argv $i] } else { lappend pos [lindex $argv $i] }
}
set libdir [file normalize [expr {[llength $pos] > 0 ? [lindex $pos 0] : [file join $root views lib]}]]
set xcdir  [file normalize [expr {[llength $pos] > 1 ? [lindex $pos 1] : [file join $root build xcheck]}]]
proc res {deck c} { xcp::res [file join $::xcdir xcheck_lib_${deck}_$c.txt] }
# the params= of a result header (values in s, F)
proc res_params {deck c} {
    set h [open [file join $::xcdir xcheck_lib_${deck}_$c.txt]]; set head [gets $h]; close $h
    if {![regexp {params=(.*)$} $head -> p]} { return {} }
    return $p
}
proc f3 {x} { if {[string is double -strict $x]} { format %.3f $x } else { return $x } }
proc fnum {d k} { if {[dict exists $d $k]} { dict get $d $k } else { return "none" } }
# the worst of a list of {label project second}: the one farthest from ratio 1 (a missing value first)
proc worst {cands} {
    set best ""; set bd -1
    foreach c $cands {
        lassign $c lab p s
        if {![string is double -strict $p] || ![string is double -strict $s] || $s == 0} { return $c }
        set d [expr {abs($p / double($s) - 1.0)}]
        if {$d > $bd} { set bd $d; set best $c }
    }
    return $best
}
proc pair_worst {entry c kind unit cands {note ""}} {
    lassign [worst $cands] lab p s
    if {[string is double -strict $p]} { set p [f3 $p] }
    if {[string is double -strict $s]} { set s [f3 $s] }
    xcp::pair $entry $c $kind $p $s $unit [string trim "worst of [llength $cands]: $lab $note"]
}
set pt_lab {c (2,2) k (1,1)}
# library value of arc (rel -> pin) table KIND at (tin, cl), "none" if the arc or table is missing
proc arcval {lib cell pin rel kind tin cl} {
    set tg [lindex [lib_timings $lib $cell $pin $rel] 0]
    if {$tg eq ""} { return "none(no arc)" }
    set tab [lib_table $tg $kind]
    if {$tab eq ""} { return "none(no $kind)" }
    set v [lib_interp $lib $tab $tin $cl]
    expr {$v eq "" ? "none" : $v}
}
# derived edges of the library's arc: {in_edge out_edge}
proc lib_edges {tg} {
    set ty [g_attr $tg timing_type]; set se [g_attr $tg timing_sense]
    set out ""
    if {[lib_table $tg cell_rise] ne ""} { set out rise }
    if {[lib_table $tg cell_fall] ne ""} { set out [expr {$out eq "" ? "fall" : "both"}] }
    switch -- $ty {
        combinational_rise { if {$out ne "rise"} { set out "$out/type rise" } }
        combinational_fall { if {$out ne "fall"} { set out "$out/type fall" } }
        rising_edge { return [list rise $out] }
        falling_edge { return [list fall $out] }
    }
    set in ""
    if {$se eq "positive_unate"} { set in $out } elseif {$se eq "negative_unate"} {
        set in [expr {$out eq "rise" ? "fall" : ($out eq "fall" ? "rise" : ($out eq "both" ? "both" : "?"))}]
    } else { set in "non-unate" }
    list $in $out
}
# every arc of a family ({pin related_pin} pairs) against derived edges: fact
proc sense_fact {entry c lib cell arcs derived ok_sim note} {
    set bad {}
    foreach a $arcs {
        lassign $a p rel
        set tg [lindex [lib_timings $lib $cell $p $rel] 0]
        if {$tg eq ""} { lappend bad "$rel->$p missing"; continue }
        set e [lib_edges $tg]
        if {$e ne $derived} { lappend bad "$rel->$p: [g_attr $tg timing_type]/[g_attr $tg timing_sense] = in [lindex $e 0] out [lindex $e 1]" }
    }
    lassign [lindex $arcs 0] p rel
    set tg [lindex [lib_timings $lib $cell $p $rel] 0]
    set libtxt none
    if {$tg ne ""} {
        set se [g_attr $tg timing_sense]
        set libtxt "[g_attr $tg timing_type]/[expr {$se eq "" ? "-" : $se}]"
    }
    set ok [expr {$ok_sim && ![llength $bad]}]
    set n [expr {$ok_sim ? "" : "the simulation did not show it: "}]
    if {[llength $bad]} {
        set what "[llength $bad] of [llength $arcs] differ, first [lindex $bad 0]"
    } else {
        set what "all [llength $arcs] arcs"
    }
    xcp::fact $entry $c sense/type $libtxt "in [lindex $derived 0] -> out [lindex $derived 1]" $ok [string trim "$n$what; $note"]
}
proc arcs_of {pins rels} { set r {}; foreach rel $rels { foreach p $pins { lappend r [list $p $rel] } }; return $r }
set QB {}; for {set j 0} {$j < 16} {incr j} { lappend QB QB$j }
set QQ {}; for {set k 0} {$k < 8} {incr k} { lappend QQ Q$k }
set WL {}; for {set i 0} {$i < 16} {incr i} { lappend WL WL$i }

set orderv {}
foreach c $corners {
    if {[catch {
        set lib [lib_load [libpath $libdir array16 $c]]
        set ns  [lib_load [libpath $libdir nsrsa $c]]
    } err]} { xcp::fact "Liberty files" $c read "" "" 0 $err; continue }
    set col [res col $c]; set tile [res tile $c]; set pins [res pins $c]; set chk [res checks $c]; set nsr [res nsrsa $c]
    # the decks ran at this library's protocol and grid
    set pr [lib_protocol $lib]
    set bad {}
    foreach deck {col tile checks nsrsa} {
        set hp [res_params $deck $c]
        foreach k {p_rst p_rw p_pw p_wl tr_c tr_k cl_c cl_k} {
            if {![dict exists $hp $k]} continue
            if {$deck eq "nsrsa" && $k in {cl_c cl_k}} continue
            set s [expr {[string match cl_* $k] ? 1e15 : 1e12}]
            set sim [expr {[dict get $hp $k] * $s}]
            set lv [expr {[dict exists $pr $k] ? [dict get $pr $k] : "none"}]
            if {![string is double -strict $lv] || abs($lv - $sim) > 1e-3 * max(1.0, abs($sim))} { lappend bad "$deck $k: library $lv, simulated $sim" }
        }
    }
    # nsrsa.lib's own load index (2 and 1)
    set hp [res_params nsrsa $c]
    set t [lindex [lib_timings $ns nsrsa QB BL] 0]
    set tn [expr {$t eq "" ? "" : [lindex [lib_table $t cell_rise] 0]}]
    set idx [expr {[dict exists $ns tmpl $tn idx2] ? [dict get $ns tmpl $tn idx2] : {}}]
    foreach {k n} {cl_c 1 cl_k 0} {
        set lv [lindex $idx $n]
        set sim [expr {[dict exists $hp $k] ? [dict get $hp $k] * 1e15 : "none"}]
        if {![string is double -strict $lv] || ![string is double -strict $sim] || abs($lv - $sim) > 1e-3 * max(1.0, abs($sim))} { lappend bad "nsrsa $k: library $lv, simulated $sim" }
    }
    xcp::fact "decks ran at the library's protocol and grid" $c params "" "" [expr {![llength $bad]}] \
        [expr {[llength $bad] ? "[join $bad {; }] (make xcheck)" : "p_rst p_rw p_pw p_wl, grid index 1 and 2"}]
    set clv [dict create c [expr {[dict get [res_params col $c] cl_c] * 1e15}] k [expr {[dict get [res_params col $c] cl_k] * 1e15}]]
    # ---- read arcs: every pin, both points, against the 128-cell column of extracted cells
    foreach p {c k} {
        set lab [dict get $pt_lab $p]; set cl [dict get $clv $p]
        foreach {kind fig tfig unit} {cell_rise d_wlqb tr_wlqb ps} {
            set tin [dict get $col wl_tin_$p]
            set dc {}; set tc {}
            foreach i $WL { foreach j $QB {
                lappend dc [list "$i->$j" [arcval $lib array16 $j $i cell_rise $tin $cl] [fnum $col d_wlqb_$p]]
                lappend tc [list "$i->$j" [arcval $lib array16 $j $i rise_transition $tin $cl] [fnum $col tr_wlqb_$p]]
            } }
            pair_worst "array16 WL<i>->QB<j> cell_rise $lab" $c delay ps $dc "(WL $tin ps)"
            pair_worst "array16 WL<i>->QB<j> rise_transition $lab" $c transition ps $tc
            dict set orderv lib_wlqb_$p $c [lindex [worst $dc] 1]; dict set orderv sim_wlqb_$p $c [dict get $col d_wlqb_$p]
            dict set orderv lib_wlqbtr_$p $c [lindex [worst $tc] 1]; dict set orderv sim_wlqbtr_$p $c [dict get $col tr_wlqb_$p]
        }
        foreach {rel pinset kd kt fd ft tinfig nm} {
            RSTB QB cell_fall fall_transition d_rqb tf_rqb rstb_tin "RSTB->QB<j>"
            SAE QQ cell_rise rise_transition d_sq tr_sq sae_tin "SAE->Q<k>"
            PCB QQ cell_fall fall_transition d_pq tf_pq pcb_tin "PCB->Q<k>"
        } {
            set tin [dict get $col ${tinfig}_$p]
            set dc {}; set tc {}
            foreach j [set $pinset] {
                # a Q<k> against the latch copy loaded as Q<k> is in the tile (its wiring)
                set sfx [expr {$pinset eq "QQ" ? "_${p}_[string range $j 1 end]" : "_$p"}]
                lappend dc [list "$rel->$j" [arcval $lib array16 $j $rel $kd $tin $cl] [fnum $col ${fd}$sfx]]
                lappend tc [list "$rel->$j" [arcval $lib array16 $j $rel $kt $tin $cl] [fnum $col ${ft}$sfx]]
            }
            pair_worst "array16 $nm $kd $lab" $c delay ps $dc "($rel $tin ps)"
            pair_worst "array16 $nm $kt $lab" $c transition ps $tc
            dict set orderv lib_${fd}_$p $c [lindex [worst $dc] 1]; dict set orderv sim_${fd}_$p $c [dict get $col ${fd}_$p]
        }
    }
    # ---- the same arcs at each output pin's real position on the extracted tile (centre point): QB<j> (its wiring is
    #      0.2 fF). Not Q<k>: its wiring is mostly coupling to the neighbouring Q tracks (Q6: 12.5 of 15.2 fF to Q5 and
    #      Q7), which the tile's word of 1s lifts together with it; the library holds the worst word (neighbours quiet),
    #      which the column deck's per-pin latch copies simulate
    set cl [dict get $clv c]
    foreach {nm rel pinset kd kt fd ft tinfig} {
        "WL0->QB<j>" WL0 QB cell_rise rise_transition wlqb_d_0 wlqb_tr_0 wl_tin_0
        "RSTB->QB<j>" RSTB QB cell_fall fall_transition rq_d_0 rq_tf_0 rq_tin_0
    } {
        set tin [dict get $tile $tinfig]
        set dc {}; set tc {}; set n 0
        foreach j [set $pinset] {
            set jn [string range $j [expr {[string index $j 1] eq "B" ? 2 : 1}] end]
            lappend dc [list "$rel->$j" [arcval $lib array16 $j $rel $kd $tin $cl] [fnum $tile ${fd}_$jn]]
            lappend tc [list "$rel->$j" [arcval $lib array16 $j $rel $kt $tin $cl] [fnum $tile ${ft}_$jn]]
        }
        pair_worst "array16 $nm $kd (2,2) tile position" $c delay ps $dc "($rel $tin ps)"
        pair_worst "array16 $nm $kt (2,2) tile position" $c transition ps $tc
    }
    set okt [expr {[dict get $tile read_ok_0] && [dict get $tile noflip_c] && [dict get $tile write_ok] && [dict get $tile read_ok_e]}]
    set okc [expr {[dict get $col ok_c] && [dict get $col ok_k]}]
    xcp::fact "second simulation reads right (tile, column)" $c check "" "tile $okt column $okc" [expr {$okt && $okc}] \
        "reads of 0 flip every QB, reads of 1 flip none, the write flips row 0"
    # ---- nsrsa.lib BL -> QB (BL transition x QB load): the centre load with a 1 um driver, the smallest load with a
    #      4 um driver, each read at the BL transition the driver made
    set np [res_params nsrsa $c]
    foreach {p lab} {c "centre" k "corner"} {
        set clp [expr {[dict get $np cl_$p] * 1e15}]
        set tin [fnum $nsr bl_tin_$p]
        pair_worst "nsrsa BL->QB cell_rise $lab (from BL 50 %)" $c delay ps \
            [list [list BL->QB [arcval $ns nsrsa QB BL cell_rise $tin $clp] [fnum $nsr d_blqb_$p]]] "(BL [format %.1f $tin] ps, QB load $clp fF)"
        pair_worst "nsrsa BL->QB rise_transition $lab" $c transition ps \
            [list [list BL->QB [arcval $ns nsrsa QB BL rise_transition $tin $clp] [fnum $nsr tr_blqb_$p]]]
        set tinr [fnum $nsr bl_tinr_$p]
        pair_worst "nsrsa BL->QB cell_fall $lab (BL rising back)" $c delay ps \
            [list [list BL->QB [arcval $ns nsrsa QB BL cell_fall $tinr $clp] [fnum $nsr d_blqbf_$p]]] "(BL [expr {[string is double -strict $tinr] ? [format %.1f $tinr] : $tinr}] ps)"
        pair_worst "nsrsa BL->QB fall_transition $lab" $c transition ps \
            [list [list BL->QB [arcval $ns nsrsa QB BL fall_transition $tinr $clp] [fnum $nsr tf_blqbf_$p]]]
        dict set orderv lib_nstr_$p $c [arcval $ns nsrsa QB BL rise_transition $tin $clp]; dict set orderv sim_nstr_$p $c [fnum $nsr tr_blqb_$p]
        dict set orderv lib_nsd_$p $c [arcval $ns nsrsa QB BL cell_rise $tin $clp]; dict set orderv sim_nsd_$p $c [fnum $nsr d_blqb_$p]
    }
    # ---- timing_type / timing_sense, derived by moving each input both ways
    set h [expr {[dict get $col wlrise_qbrise_c] && [dict get $col wlfall_qbhold_c] && [dict get $col wlrise_qbrise_k] && [dict get $col wlfall_qbhold_k]}]
    sense_fact "array16 WL<i>->QB<j> type/sense" $c $lib array16 [arcs_of $QB $WL] {rise rise} $h "WL rising raised QB, falling moved nothing"
    set h [expr {[dict get $col rstbfall_qbfall_c] && [dict get $col rstbrise_qbhold_c] && [dict get $chk attr_rstb_alone_qbfall]
                 && ![dict get $chk attr_rst_alone_qbfall] && ![dict get $chk attr_pcb_alone_qbfall]}]
    sense_fact "array16 RSTB->QB<j> type/sense" $c $lib array16 [arcs_of $QB RSTB] {fall fall} $h "RSTB falling alone lowered QB (RST alone, PCB alone did not), rising moved nothing"
    set h [expr {[dict get $col saerise_qrise_c] && [dict get $col saefall_qhold_c]}]
    set tr [expr {[dict get $col q_nostrobe_c] ? "; Q also followed BLB without a strobe (SAE low: the latch is transparent)" : ""}]
    sense_fact "array16 SAE->Q<k> type/sense" $c $lib array16 [arcs_of $QQ SAE] {rise rise} $h "SAE rising raised Q, falling moved nothing$tr"
    set h [expr {[dict get $col pcbfall_qfall_c] && [dict get $col pcbrise_qhold_c]}]
    sense_fact "array16 PCB->Q<k> type/sense" $c $lib array16 [arcs_of $QQ PCB] {fall fall} $h "PCB falling lowered Q, rising moved nothing"
    set h [expr {[dict get $nsr bl_qb_neg_c] && [dict get $nsr blrise_qbfall_c] && [dict get $nsr bl_qb_neg_k] && [dict get $nsr blrise_qbfall_k]}]
    sense_fact "nsrsa BL->QB type/sense" $c $ns nsrsa {{QB BL}} {both both} $h "BL falling raised QB, BL rising back lowered it (the released amplifier does not hold)"
    # ---- timing checks: the library's value simulated just inside (right), outside and further (information)
    set cp [res_params checks $c]
    # value 0 just inside, 1 just outside, then further outside; setup and hold: the last value is the other side
    foreach {name pin rel type attr fig meas side} {
        rstb_setup RSTB WL setup_rising rise_constraint p_rw rw later
        pcb_setup PCB WL setup_rising rise_constraint p_pw pw later
        rstb_hold RSTB RST hold_rising rise_constraint p_rst hold earlier
        rst_width RST - min_pulse_width_high - p_rst rsth shorter
        rstb_width RSTB - min_pulse_width_low - p_rst rstbl shorter
        wl_width WL - min_pulse_width_high - p_wl wlh shorter
    } {
        set nv 0
        while {[dict exists $chk chk_${name}_${nv}_ok]} { incr nv }
        if {$nv < 3} { xcp::fact "array16 $name" $c check "" "" 0 "the checks deck has $nv values for it"; continue }
        set simv [expr {[dict get $cp $fig] * 1e12}]
        # the library's values: every WL<i> where the check names one
        set lv {}
        if {$rel eq "WL"} {
            foreach i $WL {
                set tg [lindex [lib_timings $lib array16 $pin $i $type] 0]
                lappend lv [list "$pin->$i" [expr {$tg eq "" ? "none" : [lindex [lib_table $tg $attr] 1 0 0]}]]
            }
        } elseif {$rel ne "-"} {
            set tg [lindex [lib_timings $lib array16 $pin $rel $type] 0]
            lappend lv [list "$pin->$rel" [expr {$tg eq "" ? "none" : [lindex [lib_table $tg $attr] 1 0 0]}]]
        } elseif {$pin eq "WL"} {
            foreach i $WL { set g [lib_pin $lib array16 $i]; lappend lv [list $i [expr {$g eq "" ? "none" : [g_attr $g $type]}]] }
        } else {
            set g [lib_pin $lib array16 $pin]; lappend lv [list $pin [expr {$g eq "" ? "none" : [g_attr $g $type]}]]
        }
        set mism {}
        foreach x $lv {
            lassign $x l v
            if {![string is double -strict $v] || abs($v - $simv) > 0.5} { lappend mism "$l $v" }
        }
        set ins [dict get $chk chk_${name}_0_ok]
        # outside: the values below the library's (all but the first and, for setup/hold, the last: the other side)
        set nout [expr {$side ne "shorter" ? $nv - 2 : $nv - 1}]
        set lastok ""; set brk ""
        for {set i 1} {$i <= $nout} {incr i} {
            set m [dict get $chk chk_${name}_${i}_$meas]
            if {[dict get $chk chk_${name}_${i}_ok]} { if {$brk eq ""} { set lastok $m } } elseif {$brk eq ""} { set brk $m }
        }
        set other [expr {$nout < $nv - 1 ? [dict get $chk chk_${name}_[expr {$nv - 1}]_ok] : 1}]
        set outok [dict get $chk chk_${name}_1_ok]
        if {$outok} {
            set info "just outside reads right too: pessimistic, reads right down to [f3 $lastok] ps ([f3 [expr {$simv - $lastok}]] ps less)[expr {$brk ne "" ? ", breaks at [f3 $brk] ps" : ", no break in the sweep"}]"
        } else { set info "just outside ([f3 [dict get $chk chk_${name}_1_$meas]] ps) breaks the read: the check is tight" }
        set libtxt [lindex $lv 0 1]
        xcp::fact "array16 $name ($pin [string map {_ " "} $type][expr {$rel ne "-" ? " $rel" : ""}])" $c check \
            $libtxt "inside [f3 [dict get $chk chk_${name}_0_$meas]] ps ok=$ins" [expr {$ins && ![llength $mism]}] \
            [expr {[llength $mism] ? "the library states [lindex $mism 0] ps, the simulation ran $simv ps ([llength $mism] of [llength $lv]; make xcheck)" : "$info"}]
        # the side that breaks: setup (later), hold (earlier), min_pulse_width (shorter); the other side must not
        set derived [expr {$brk ne "" ? $side : "none found ($side side reads right to [f3 $lastok] ps)"}]
        set libtypes [lsort -unique [lmap x $lv {
            set l [lindex $x 0]
            if {$rel eq "-"} { expr {[lindex $x 1] eq "none" ? "none" : $type} } else {
                set tg [lindex [lib_timings $lib array16 $pin [lindex [split $l >] end] ] 0]
                expr {$tg eq "" ? "none" : [g_attr $tg timing_type]}
            }
        }]]
        set want [dict get {later setup_rising earlier hold_rising shorter min_pulse_width} $side]
        set tyok [expr {$other && [llength $libtypes] == 1 && [string match $want* [lindex $libtypes 0]] && [string match "*$type*" [lindex $libtypes 0]]}]
        xcp::fact "array16 $name timing_type" $c type [join $libtypes ,] "$side side breaks" $tyok \
            "[expr {$brk ne "" ? "breaks $side at [f3 $brk] ps" : $derived}]; the other side [expr {$other ? "reads right" : "BREAKS"}]"
    }
    # ---- pin capacitance: every input pin and the bitlines (tile), nsrsa's pins
    foreach {cls list} [list WL $WL D [lmap i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat D $i}] \
                            BL [lmap i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat BL $i}] \
                            BLB [lmap i {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat BLB $i}] \
                            PCB PCB WE WE RST RST RSTB RSTB SAE SAE] {
        set cands {}
        foreach p $list {
            set g [lib_pin $lib array16 $p]
            set v [expr {$g eq "" ? "none(no pin)" : [g_attr $g capacitance]}]
            if {$v eq ""} { set v "none" }
            lappend cands [list $p $v [fnum $pins c_[string tolower $p]_ff]]
        }
        set note [expr {$cls eq "BL" ? "(grouped by column; BL7 alone [f3 [dict get $pins c_bl7_alone_ff]] fF, by a read's 0.2 V [f3 [dict get $pins c_bl7_small_ff]] fF)" : ""}]
        pair_worst "array16 capacitance $cls[expr {[llength $list] > 1 ? "<i>" : ""}]" $c capacitance fF $cands $note
    }
    foreach {p fig} {RST c_rst_ff RSTB c_rstb_ff BL c_bl_ff} {
        set g [lib_pin $ns nsrsa $p]
        set v [expr {$g eq "" ? "none(no pin)" : [g_attr $g capacitance]}]
        if {$v eq ""} { set v none }
        pair_worst "nsrsa capacitance $p" $c capacitance fF [list [list $p $v [dict get $nsr $fig]]]
    }
    # ---- static power per state, cell_leakage_power
    set cg [dict get $lib cells array16 group]
    set lk {}
    foreach g [g_groups $cg leakage_power] { dict set lk [g_attr $g when] [g_attr $g value] }
    foreach {w fig nm} {"RST & !RSTB & !PCB & !WE & !SAE" p_rst_uw reset "!RST & RSTB & !PCB & !WE & !SAE" p_rel_uw released} {
        set v [expr {[dict exists $lk $w] ? [dict get $lk $w] : "none"}]
        pair_worst "array16 leakage_power $nm (when $w)" $c power uW [list [list $nm $v [dict get $pins $fig]]] \
            [expr {$nm eq "released" ? "(settled 15 ns after the release, precharge on: QB max [f3 [dict get $pins qb_rel_max]] V)" : ""}]
        dict set orderv lib_leak_$nm $c $v; dict set orderv sim_leak_$nm $c [dict get $pins $fig]
    }
    set mx [expr {max([dict get $pins p_rst_uw], [dict get $pins p_rel_uw])}]
    pair_worst "array16 cell_leakage_power (the larger state)" $c power uW [list [list cell [g_attr $cg cell_leakage_power] $mx]]
    set ng [dict get $ns cells nsrsa group]
    set nlk ""; foreach g [g_groups $ng leakage_power] { if {[g_attr $g when] eq "RST & !RSTB"} { set nlk [g_attr $g value] } }
    pair_worst "nsrsa leakage_power (when RST & !RSTB)" $c power uW [list [list reset [expr {$nlk eq "" ? "none" : $nlk}] [dict get $nsr p_rst_uw]]]
    pair_worst "nsrsa cell_leakage_power" $c power uW [list [list cell [g_attr $ng cell_leakage_power] [dict get $nsr p_rst_uw]]]
    # ---- internal energy of a word read (!WE) and write (WE), on every WL<i>
    foreach {w fig nm} {"!WE" e_read_fj read "WE" e_write_fj write} {
        set cands {}
        foreach i $WL {
            set v none
            foreach g [g_groups [lib_pin $lib array16 $i] internal_power] {
                if {[g_attr $g when] eq $w} { set v [lindex [lib_table $g rise_power] 1 0 0] }
            }
            lappend cands [list $i $v [dict get $tile $fig]]
        }
        pair_worst "array16 internal_power WL<i> $nm (when $w)" $c energy fJ $cands
        dict set orderv lib_e_$nm $c [lindex [worst $cands] 1]; dict set orderv sim_e_$nm $c [dict get $tile $fig]
    }
}
# ---- corner order: delays and transitions ss >= tt >= ff (library and simulation); the static power of both states
# and the energies rise with the supply: ff >= tt >= ss (the self-biased inverters at 1.32 V; released, the amplifier
# still draws more at ff -40 C than at ss 125 C); the read energy is held to ss the smallest only: it is the energy
# above the RESET state's power over the cycle, and the amplifier spends part of the cycle released, drawing less
# than in reset by an amount largest at ff (the library: tt 2509, ff 2470 fJ); nsrsa's BL -> QB (a driven bitline) as the array's arcs;
# capacitances are not ordered.
proc order_if {key entry kind dir} {
    if {![dict exists $::orderv $key]} return
    set v [dict get $::orderv $key]
    foreach c {ss tt ff} {
        if {![dict exists $v $c] || ![string is double -strict [dict get $v $c]]} { return }
        dict set v $c [f3 [dict get $v $c]]
    }
    # delays and transitions: 2 % slack (PCB -> Q (1,1): ss 0.7 % below tt in the library, where the slower
    # precharge and the slower latch nearly cancel); a ff table in the ss library is 35 % off
    xcp::order $entry $kind $v $dir [expr {$kind in {delay transition} ? 0.02 : 0.0}]
}
foreach {k e kind dir} {
    wlqb_c "WL->QB cell_rise (2,2)" delay ss>=tt>=ff  wlqb_k "WL->QB cell_rise (1,1)" delay ss>=tt>=ff
    wlqbtr_c "WL->QB rise_transition (2,2)" transition ss>=tt>=ff  wlqbtr_k "WL->QB rise_transition (1,1)" transition ss>=tt>=ff
    d_rqb_c "RSTB->QB cell_fall (2,2)" delay ss>=tt>=ff  d_rqb_k "RSTB->QB cell_fall (1,1)" delay ss>=tt>=ff
    d_sq_c "SAE->Q cell_rise (2,2)" delay ss>=tt>=ff  d_sq_k "SAE->Q cell_rise (1,1)" delay ss>=tt>=ff
    d_pq_c "PCB->Q cell_fall (2,2)" delay ss>=tt>=ff  d_pq_k "PCB->Q cell_fall (1,1)" delay ss>=tt>=ff
    nstr_c "nsrsa BL->QB rise_transition centre" transition ss>=tt>=ff  nstr_k "nsrsa BL->QB rise_transition corner" transition ss>=tt>=ff
    nsd_c "nsrsa BL->QB cell_rise centre" delay ss>=tt>=ff  nsd_k "nsrsa BL->QB cell_rise corner" delay ss>=tt>=ff
    leak_reset "leakage_power reset" power ff>=tt>=ss  leak_released "leakage_power released" power ff>=tt>=ss
    e_read "internal_power read" energy ff,tt>=ss  e_write "internal_power write" energy ff>=tt>=ss
} {
    order_if lib_$k "library $e" $kind $dir
    order_if sim_$k "second simulation $e" $kind $dir
}
set nf [xcp::print "Liberty entries ([obra::relpath $libdir]) against the second simulation (benches/xcheck_lib_*.cir)"]
if {$rowsfile ne ""} { set h [open $rowsfile w]; foreach r $xcp::rows { puts $h [list {*}$r] }; close $h }
exit [expr {$nf ? 1 : 0}]
