# xcheck_liberty_tests.tcl -- sourced by tests/run.tcl (issue 20 items 1, 2 and 4, the Liberty part): every Liberty
# entry type of views/lib held against the second simulation (tests/xcheck_liberty.tcl on build/xcheck, made by
# make xcheck from benches/xcheck_lib_*.cir), the table printed; then planted faults, each in a copy of views/lib
# under $tmp, each run through tests/xcheck_liberty.tcl LIBDIR as the table above is: a fault is caught when the row
# that holds its entry FAILs in the faulty copy where the unaltered copy's row PASSes, or (while the unaltered row
# already fails: a known error not yet fixed) when the fault moves that row's ratio by a third or more. The note of a
# worst-of row must name the planted pin.
set xl_script [file join $root tests xcheck_liberty.tcl]
# a copy of views/lib with EDIT applied ({file proc ...}: proc takes the text, returns the new text); its rows
proc xl_rows {name {edits {}}} {
    global root tmp xl_script
    set d [file join $tmp xl_$name]
    file delete -force $d; file mkdir $d
    foreach f [glob -directory [file join $root views lib] *.lib] { file copy $f $d }
    foreach {f cmd} $edits {
        set p [file join $d $f]
        set h [open $p]; set t [read $h]; close $h
        set n [{*}$cmd $t]
        if {$n eq $t} { error "planting $name changed nothing in $f" }
        set h [open $p w]; puts -nonewline $h $n; close $h
    }
    set rf [file join $d rows.txt]
    lassign [run tclsh $xl_script $d -rows $rf] rc out
    if {![file exists $rf]} { error "xcheck_liberty.tcl on $name wrote no rows (rc $rc): [string range $out end-400 end]" }
    set h [open $rf]; set rows [split [string trim [read $h]] \n]; close $h
    list $rc $rows $out
}
# the span {start end} of the group opened at the first "{" at or after index I
proc xl_span {t i} {
    set s [string first "\{" $t $i]
    set depth 0
    for {set k $s} {$k < [string length $t]} {incr k} {
        set ch [string index $t $k]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} { incr depth -1; if {!$depth} { return [list $s $k] } }
    }
    error "unbalanced group at $i"
}
# the span of pin P's group
proc xl_pin {t p} {
    set i [string first "pin ($p) \{" $t]
    if {$i < 0} { error "no pin $p" }
    xl_span $t $i
}
# the span of the timing group related to R inside pin P
proc xl_timing {t p r} {
    lassign [xl_pin $t $p] a b
    set i [string first "related_pin : \"$r\" ;" $t $a]
    if {$i < 0 || $i > $b} { error "no arc $r -> $p" }
    set s [string last "timing ()" $t $i]
    xl_span $t $s
}
# numbers of the values (...) inside span a..b after KIND, times F (only the first number if FIRST)
proc xl_scale {t a b kind f {first 0}} {
    set i [string first "$kind (" $t $a]
    if {$i < 0 || $i > $b} { error "no $kind in the span" }
    set v [string first "values (" $t $i]
    set e [string first ") ;" $t $v]
    set seg [string range $t $v $e]
    set n 0
    set new ""; set rest $seg
    while {[regexp -indices {[0-9]+\.[0-9]+} $rest m]} {
        lassign $m x y
        set num [string range $rest $x $y]
        append new [string range $rest 0 [expr {$x-1}]]
        if {!$first || $n == 0} { append new [format %.3f [expr {$num * $f}]] } else { append new $num }
        incr n
        set rest [string range $rest [expr {$y+1}] end]
    }
    append new $rest
    string replace $t $v $e $new
}
proc xl_arc_scale {p r kind f first t} { lassign [xl_timing $t $p $r] a b; xl_scale $t $a $b $kind $f $first }
proc xl_arc_map {p r map t} {
    lassign [xl_timing $t $p $r] a b
    string replace $t $a $b [string map $map [string range $t $a $b]]
}
proc xl_attr_scale {p attr f t} {
    lassign [xl_pin $t $p] a b
    set seg [string range $t $a $b]
    if {![regsub "($attr : )(\[0-9.\]+)" $seg "\\1@@" seg]} { error "no $attr in pin $p" }
    regexp "$attr : (\[0-9.\]+)" [string range $t $a $b] -> v
    string replace $t $a $b [string map [list @@ [format %.3f [expr {$v * $f}]]] $seg]
}
proc xl_leak_scale {when f t} {
    set i [string first "when : \"$when\" ; value : " $t]
    if {$i < 0} { error "no leakage_power when $when" }
    regexp -start $i {value : ([0-9.]+)} $t -> v
    regexp -start $i -indices {value : ([0-9.]+)} $t -> m
    string replace $t {*}$m [format %.3f [expr {$v * $f}]]
}
proc xl_energy_scale {p when f t} {
    lassign [xl_pin $t $p] a b
    set i [string first "when : \"$when\" ;" $t $a]
    if {$i < 0 || $i > $b} { error "no internal_power when $when on $p" }
    xl_scale $t $i $b rise_power $f
}
# every cell_rise table of TO replaced by the one of FROM, in order
proc xl_paste {from t} {
    set h [open $from]; set ft [read $h]; close $h
    set re {cell_rise \(tr_cl_3x3\) \{[^\}]*\}}
    set src [regexp -all -inline $re $ft]
    set idx [regexp -all -inline -indices $re $t]
    if {[llength $src] != [llength $idx] || ![llength $idx]} { error "the two libraries differ in their cell_rise tables" }
    for {set k [expr {[llength $idx] - 1}]} {$k >= 0} {incr k -1} { set t [string replace $t {*}[lindex $idx $k] [lindex $src $k]] }
    return $t
}
# the row of ENTRY at CORNER in ROWS: {kind project second unit ratio status note}, "" if none
proc xl_row {rows entry corner} {
    foreach r $rows { if {[lindex $r 0] eq $entry && [lindex $r 1] eq $corner} { return [lrange $r 2 end] } }
    return ""
}
# caught: the row FAILs in the faulty copy and PASSes in the unaltered one, or its ratio moved by 1/3 or more;
# PIN (a pattern) must appear in the faulty row's note when given
proc xl_caught {base rows entry corner {pin ""}} {
    set b [xl_row $base $entry $corner]; set f [xl_row $rows $entry $corner]
    if {$f eq ""} { return "no row '$entry' at $corner" }
    lassign $b - - - - br bs
    lassign $f - fp fsec - fr fs fn
    if {$fs ne "FAIL"} { return "not caught: '$entry' $corner still PASSes (library $fp, simulated $fsec, ratio $fr)" }
    if {$pin ne "" && ![string match *$pin* $fn]} { return "the row FAILs but names another pin: $fn" }
    if {$bs eq "PASS"} { return ok }
    if {[string is double -strict $br] && [string is double -strict $fr] && $br > 0 && abs($fr / $br - 1) >= 1/3.} { return ok }
    return "masked: '$entry' $corner fails in the unaltered copy too (ratio $br), the fault moved it to $fr"
}

t "second simulation: every Liberty entry type of views/lib against benches/xcheck_lib_*.cir, tt ss ff (the pair table)" {
    lassign [run tclsh $xl_script] rc out
    puts $out
    set nf [llength [lsearch -all -regexp [split $out \n] { FAIL( |$)}]]
    expr {$rc == 0 ? "ok" : "$nf FAIL rows (the table above)"}
}
if {[catch {xl_rows base} xl_base]} {
    t "planted Liberty faults: the unaltered copy" { return $::xl_base }
} else {
    lassign $xl_base xl_brc xl_b
    t "planted Liberty faults: the unaltered copy of views/lib passes" {
        set bad [lmap r [lsearch -all -inline -index 7 $xl_b FAIL] {string cat [lindex $r 0] " " [lindex $r 1]}]
        expr {$xl_brc == 0 ? "ok" : "[llength $bad] FAIL rows in the unaltered copy (the table above), first: [join [lrange $bad 0 4] {; }]"}
    }
    # name, edits, the rows that must catch it {entry corner pin}
    foreach {name edits catch} {
        rstb_qb5_x2 {array16_tt.lib {xl_arc_scale QB5 RSTB cell_fall 2 0}}
            {{{array16 RSTB->QB<j> cell_fall (2,2)} tt RSTB->QB5}}
        pcb_q3_x2 {array16_tt.lib {xl_arc_scale Q3 PCB cell_fall 2 0}}
            {{{array16 PCB->Q<k> cell_fall (2,2)} tt PCB->Q3}}
        wlqb_11_x2 {array16_tt.lib {xl_arc_scale QB12 WL9 cell_rise 2 1}}
            {{{array16 WL<i>->QB<j> cell_rise (1,1)} tt WL9->QB12}}
        rise_transition_x05 {array16_tt.lib {xl_arc_scale QB7 WL4 rise_transition 0.5 0}}
            {{{array16 WL<i>->QB<j> rise_transition (2,2)} tt WL4->QB7}}
        fall_as_rise {array16_tt.lib {xl_arc_map QB2 RSTB {combinational_fall combinational_rise cell_fall cell_rise fall_transition rise_transition}}}
            {{{array16 RSTB->QB<j> type/sense} tt RSTB->QB2} {{array16 RSTB->QB<j> cell_fall (2,2)} tt RSTB->QB2}}
        sense_flip {array16_tt.lib {xl_arc_map QB3 WL11 {positive_unate negative_unate}}}
            {{{array16 WL<i>->QB<j> type/sense} tt WL11->QB3}}
        leak_reset_x2 {array16_tt.lib {xl_leak_scale {RST & !RSTB & !PCB & !WE & !SAE} 2}}
            {{{array16 leakage_power reset (when RST & !RSTB & !PCB & !WE & !SAE)} tt {}}}
        leak_released_x2 {array16_tt.lib {xl_leak_scale {!RST & RSTB & !PCB & !WE & !SAE} 2}}
            {{{array16 leakage_power released (when !RST & RSTB & !PCB & !WE & !SAE)} tt {}}}
        energy_read_x2 {array16_tt.lib {xl_energy_scale WL5 !WE 2}}
            {{{array16 internal_power WL<i> read (when !WE)} tt WL5}}
        energy_write_x2 {array16_tt.lib {xl_energy_scale WL13 WE 2}}
            {{{array16 internal_power WL<i> write (when WE)} tt WL13}}
        cap_wl_x2 {array16_tt.lib {xl_attr_scale WL6 capacitance 2}}
            {{{array16 capacitance WL<i>} tt WL6}}
        cap_rstb_x2 {array16_tt.lib {xl_attr_scale RSTB capacitance 2}}
            {{{array16 capacitance RSTB} tt {}}}
        nsrsa_arc_x2 {nsrsa_tt.lib {xl_arc_scale QB BL cell_rise 2 0}}
            {{{nsrsa BL->QB cell_rise centre (from BL 50 %)} tt {}}}
        ff_into_ss {array16_ss.lib {xl_paste @ff}}
            {{{array16 WL<i>->QB<j> cell_rise (2,2)} ss {}} {{library WL->QB cell_rise (2,2)} ss/tt/ff {}}}
        protocol_changed {array16_tt.lib {xl_arc_map RSTB WL0 {"values (\"1300.000\")" "values (\"1500.000\")"}}}
            {{{decks ran at the library's protocol and grid} tt {}} {{array16 rstb_setup (RSTB setup rising WL)} tt {}}}
    } {
        set edits [string map [list @ff [file join $root views lib array16_ff.lib]] $edits]
        t "planted Liberty fault $name is caught" {
            if {[catch {xl_rows $name $edits} r]} { return $r }
            lassign $r rc rows
            if {!$rc} { return "tests/xcheck_liberty.tcl passed the faulty copy" }
            set msg {}
            foreach c $catch {
                lassign $c entry corner pin
                set m [xl_caught $xl_b $rows $entry $corner $pin]
                if {$m ne "ok"} { lappend msg $m }
            }
            expr {[llength $msg] ? [join $msg "; "] : "ok"}
        }
    }
}
t "the Liberty reader interpolates a table exactly at its index points and linearly between them" {
    # the reader of tests/xcheck_liberty.tcl on a table of known values, in a child interpreter
    set i [interp create]
    set lib [file join $tmp xl_interp.lib]
    set h [open $lib w]
    puts $h {library (x) { lu_table_template (t) { variable_1 : input_net_transition ; variable_2 : total_output_net_capacitance ;
      index_1 ("20, 100, 300") ; index_2 ("1, 5, 20") ; }
      cell (c) { pin (Q) { direction : output ; timing () { related_pin : "A" ; timing_type : combinational_rise ;
        timing_sense : positive_unate ; cell_rise (t) { values ("1, 2, 3", \
        "4, 5, 6", "7, 8, 9") ; } } } } }}
    close $h
    set src [open $xl_script]; set body [read $src]; close $src
    # the procedures only: everything before the -params block
    set cut [string first "if \{\[lindex \$argv 0\] eq \"-params\"\}" $body]
    $i eval [list set argv {}]
    $i eval [list info script $xl_script]
    $i eval [string range $body 0 [expr {$cut - 1}]]
    set L [$i eval [list lib_load $lib]]
    set tab [$i eval [list lib_table [lindex [$i eval [list lib_timings $L c Q A]] 0] cell_rise]]
    set got [list [$i eval [list lib_interp $L $tab 20 1]] [$i eval [list lib_interp $L $tab 100 5]] \
                  [$i eval [list lib_interp $L $tab 300 20]] [$i eval [list lib_interp $L $tab 60 3]] \
                  [$i eval [list lib_interp $L $tab 10 1]]]
    interp delete $i
    set want {1.0 5.0 9.0 3.0 0.625}
    set bad [lmap g $got w $want { expr {[string is double -strict $g] && abs($g - $w) <= 1e-9 ? [continue] : "$g"} }]
    expr {[llength $bad] ? "got $got, want $want" : "ok"}
}
