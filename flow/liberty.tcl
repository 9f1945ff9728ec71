#!/usr/bin/env tclsh
# liberty.tcl -- Liberty views per corner: views/lib/array16_<corner>.lib and
# views/lib/nsrsa_<corner>.lib, copied from the measured figures of the EXTRACTED netlists in
# build/results_post (`make post-sim`; -results DIR for another set, e.g. build/results = schematic).
# Nothing is typed: every number comes from a result file.
#   pins       the subckt port lines (cells/array16/array16.spice, cells/nsrsa/nsrsa.spice), in order;
#              directions by port-name class (obra::port_direction in common.tcl; an unknown name is an error)
#   area       build/<cell>/area.txt (area_um2), left out if the layout was not measured
#   WL<i> -> QB<i> (array16), NLDM: column_read_nldm_<corner>.txt, index_1 = WL transition
#              (10-90 %, tr_idx_<i>_ps), index_2 = QB load (cl_idx_<j>_ff); cell_rise = d_<i>_<j>_ps
#              (WL 50 % -> QB 50 % rising, read of a 0), rise_transition = tr_<i>_<j>_ps (QB 10-90 %)
#   BL -> QB (nsrsa), NLDM over the QB load: d_2_<j>_ps - bl90_2_<j>_ps (from BL 90 mV below VDD
#              to QB 50 %, at the middle WL transition), rise_transition tr_2_<j>_ps
#   SAE -> Q<k> scalar: column_read_<corner>.txt t_latch_ps - tsae (t_latch is from WL 50 %)
#   capacitance  pin_caps_<corner>.txt: per leaf-cell pin; an array16 port gets the leaf figure
#              times the number of leaf pins it connects in cells/array16/array16.spice
#   power      nsrsa_power_<corner>.txt p_reset_uw (static supply power of one NSR-SA held in reset)
# The array is not a clocked macro: a read is a sequence (precharge, reset release, WL); the tables
# hold for that protocol (benches/column_read_nldm.cir).
# A missing result file stops with one line and nothing is written.
# usage: tclsh flow/liberty.tcl [-results DIR] [-out DIR]
source [file join [file dirname [info script]] common.tcl]
set root $obra::root
set resdir [file join $root build results_post]
set outdir [file join $root views lib]
foreach {k v} $argv {
    switch -- $k {
        -results { set resdir $v }
        -out     { set outdir $v }
        default  { obra::die "usage: liberty.tcl [-results DIR] [-out DIR] (unknown option '$k')" }
    }
}
set corners {tt ss ff}

# ---- inputs ---------------------------------------------------------------------------
proc direction {port} { obra::direction $port }
proc area_of {cell} {
    set f [file join $::root build $cell area.txt]
    if {![file exists $f]} { return "" }
    set r [obra::read_results $f]
    if {![dict exists $r area_um2]} { obra::die "$f has no area_um2" }
    return [dict get $r area_um2]
}
# bench parameter default from its .param line, overridden by the result header's params
proc bench_param {bench resfile name} {
    set h [open [file join $::root benches $bench.cir]]; set text [read $h]; close $h
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $text -> v]} { obra::die "benches/$bench.cir has no .param $name" }
    set h [open $resfile]; set head [gets $h]; close $h
    if {[regexp {params=(.*?) time_s=} $head -> plist] && [dict exists $plist $name]} { set v [dict get $plist $name] }
    return [spice_num $v]
}
proc spice_num {v} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {[regexp -nocase {^([-+0-9.eE]+)([fpnum]?)$} $v -> x s]} {
        if {$s eq ""} { return [expr {double($x)}] }
        return [expr {$x * [dict get $scale [string tolower $s]]}]
    }
    obra::die "cannot read number '$v'"
}
# the BL level the bench's t_wl_bl90_ps is taken at (mV below VDD), from the bench header
proc bl_drop_mv {} {
    set h [open [file join $::root benches column_read.cir]]; set text [read $h]; close $h
    if {![regexp {t_wl_bl90_ps \(read 0: WL 50% -> BL down ([0-9.]+) mV\)} $text -> mv]} {
        obra::die "benches/column_read.cir header does not define t_wl_bl90_ps as 'WL 50% -> BL down N mV'"
    }
    return $mv
}

# result file path as written into the views: relative to the repository when inside it
proc rel {f} {
    set f [file normalize $f]
    set r [file normalize $::root]/
    if {[string first $r $f] == 0} { return [string range $f [string length $r] end] }
    return $f
}
proc need {d f keys} {
    foreach k $keys { if {![dict exists $d $k]} { obra::die "$f has no $k" } }
}
proc nominal {f} {
    set h [open $f]; set head [gets $h]; close $h
    if {![string match "*mismatch=0*" $head]} { obra::die "$f is not a nominal run (header: $head)" }
}
# leaf-cell pins whose capacitance pin_caps.cir measures: cell pin -> figure
set capfig {
    bitcell   {WL c_wl_bitcell_ff}
    precharge {PCB c_pcb_precharge_ff}
    wdrv      {WE c_we_wdrv_ff D c_d_wdrv_ff}
    nsrsa     {RST c_rst_nsrsa_ff RSTB c_rstb_nsrsa_ff}
    latchsa   {SAE c_sae_latchsa_ff}
}

# read everything first: a missing figure stops before any file is written
set figs {}
set N ""
foreach c $corners {
    set crf [file join $resdir column_read_$c.txt]
    set cr [obra::read_results $crf]
    nominal $crf
    need $cr $crf {t_wl_qb_ps t_latch_ps t_wl_bl90_ps read0_ok latch1_ok}
    if {![dict get $cr read0_ok] || ![dict get $cr latch1_ok]} { obra::die "$crf: the read failed (read0_ok/latch1_ok 0): no delay to copy" }
    set nlf [file join $resdir column_read_nldm_$c.txt]
    set nl [obra::read_results $nlf]
    nominal $nlf
    # grid size: the number of index values the bench reports (square grid)
    set ni [llength [lsearch -all -regexp [dict keys $nl] {^tr_idx_\d+_ps$}]]
    set nj [llength [lsearch -all -regexp [dict keys $nl] {^cl_idx_\d+_ff$}]]
    if {$ni < 2 || $ni != $nj || ($N ne "" && $ni != $N)} { obra::die "$nlf: grid of $ni transitions x $nj loads (want a square grid, the same at every corner)" }
    set N $ni
    set keys nldm_ok
    for {set i 1} {$i <= $N} {incr i} {
        lappend keys tr_idx_${i}_ps cl_idx_${i}_ff
        for {set j 1} {$j <= $N} {incr j} { lappend keys d_${i}_${j}_ps tr_${i}_${j}_ps bl90_${i}_${j}_ps }
    }
    need $nl $nlf $keys
    if {![dict get $nl nldm_ok]} { obra::die "$nlf: a grid point failed (nldm_ok 0): no table to copy" }
    set pcf [file join $resdir pin_caps_$c.txt]
    set pc [obra::read_results $pcf]
    nominal $pcf
    dict for {cell pf} $capfig { need $pc $pcf [dict values $pf] }
    set pwf [file join $resdir nsrsa_power_$c.txt]
    set pw [obra::read_results $pwf]
    need $pw $pwf p_reset_uw
    set tsae_ps [expr {[bench_param column_read $crf tsae] * 1e12}]
    dict set figs $c [dict create cr $cr nl $nl pc $pc \
        t_sae_q [expr {[dict get $cr t_latch_ps] - $tsae_ps}] \
        t_latch [dict get $cr t_latch_ps] tsae $tsae_ps \
        p_reset [dict get $pw p_reset_uw] crf [rel $crf] nlf [rel $nlf] pcf [rel $pcf] pwf [rel $pwf]]
}
set ports(array16) [obra::subckt_ports [file join $root cells array16 array16.spice] array16]
set ports(nsrsa)   [obra::subckt_ports [file join $root cells nsrsa nsrsa.spice] nsrsa]
foreach cell {array16 nsrsa} { foreach p $ports($cell) { direction $p } }
set blmv [bl_drop_mv]

# array16 input port -> {leaf-cell pin -> count}: from the instance lines of array16.spice, each
# node mapped to its leaf subckt pin by position
set leafports {}
dict for {cell -} $capfig {
    dict set leafports $cell [obra::subckt_ports [file join $root cells $cell $cell.spice] $cell]
}
# the port names dirclass calls inputs (a node that matches no class is internal: skipped)
proc direction_or_empty {n} { obra::port_direction $n }
set h [open [file join $root cells array16 array16.spice]]; set text [read $h]; close $h
regsub -all {\n\+} $text " " text
set conn {}
foreach line [split $text \n] {
    if {![string match -nocase x* [string trim $line]]} continue
    set cell [lindex $line end]; set nodes [lrange $line 1 end-1]
    if {![dict exists $leafports $cell]} { obra::die "array16.spice: instance of unknown cell $cell" }
    foreach n $nodes lp [dict get $leafports $cell] {
        if {[direction_or_empty $n] ne "input"} continue
        set key [list $cell $lp]
        dict set conn $n $key [expr {[dict exists $conn $n $key] ? [dict get $conn $n $key] + 1 : 1}]
    }
}
# capacitance of array16 port P at corner C: sum of count x leaf figure; a port that reaches a leaf pin
# the bench does not measure stops the run
proc array_cap {p c} {
    if {![dict exists $::conn $p]} { obra::die "array16 input $p connects no leaf-cell pin" }
    set sum 0.0; set how {}
    dict for {cp n} [dict get $::conn $p] {
        lassign $cp cell lp
        if {![dict exists $::capfig $cell $lp]} { obra::die "array16 $p reaches $cell pin $lp, which benches/pin_caps.cir does not measure" }
        set k [dict get $::capfig $cell $lp]
        set v [dict get $::figs $c pc $k]
        set sum [expr {$sum + $n*$v}]
        lappend how "$n x $k [fmt $v]"
    }
    list $sum [join $how " + "]
}

# ---- writers ----------------------------------------------------------------------------
proc fmt {x} { format %.3f $x }
proc lib_head {lib c} {
    set cd [obra::corner $c]
    set v [dict get $cd vdd]; set tC [dict get $cd temp]
    set f [dict get $::figs $c]
    return "/* $lib -- GENERATED by flow/liberty.tcl from [rel $::resdir] (corner $c: [dict get $cd mos], $v V, $tC C).
 * [expr {[file tail $::resdir] eq "results_post" ? "These are the EXTRACTED (post-layout) figures: `make post-sim`, the cells' PEX netlists." : "NOT the default set build/results_post (the extracted figures a user should trust)."}]
 * Do not edit; rerun `tclsh flow/liberty.tcl`. Read-access arcs to QB: NLDM tables (cell_rise,
 * rise_transition over input transition x output load; the NSR-SA cell: over the load)
 * from [dict get $f nlf]; pin capacitances from [dict get $f pcf]. */
library ($lib) \{
  delay_model : table_lookup ;
  time_unit : \"1ps\" ;
  voltage_unit : \"1V\" ;
  current_unit : \"1uA\" ;
  capacitive_load_unit (1, ff) ;
  leakage_power_unit : \"1uW\" ;
  pulling_resistance_unit : \"1kohm\" ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 10 ;
  slew_upper_threshold_pct_rise : 90 ;
  slew_lower_threshold_pct_fall : 10 ;
  slew_upper_threshold_pct_fall : 90 ;
  slew_derate_from_library : 1 ;
  nom_process : 1 ;
  nom_voltage : $v ;
  nom_temperature : $tC ;
  operating_conditions ($c) {
    process : 1 ;
    voltage : $v ;
    temperature : $tC ;
  }
  default_operating_conditions : $c ;
  voltage_map (VDD, $v) ;
  voltage_map (VSS, 0) ;
"
}
proc idx {c kind} {
    set nl [dict get $::figs $c nl]
    set l {}
    for {set i 1} {$i <= $::N} {incr i} { lappend l [fmt [dict get $nl [expr {$kind eq "tr" ? "tr_idx_${i}_ps" : "cl_idx_${i}_ff"}]]] }
    join $l ", "
}
proc templates {c cell} {
    if {$cell eq "array16"} {
        return "  /* WL input transition (10-90 %, ps) x QB load (fF): the grid of benches/column_read_nldm.cir */
  lu_table_template (wl_qb_${::N}x${::N}) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 (\"[idx $c tr]\") ;
    index_2 (\"[idx $c cl]\") ;
  }
"
    }
    return "  /* QB load (fF) only: the BL slope is the bitcell's, not swept */
  lu_table_template (bl_qb_${::N}) {
    variable_1 : total_output_net_capacitance ;
    index_1 (\"[idx $c cl]\") ;
  }
"
}
proc pg_pins {} {
    return "    pg_pin (VDD) { voltage_name : VDD ; pg_type : primary_power ; }
    pg_pin (VSS) { voltage_name : VSS ; pg_type : primary_ground ; }
"
}
proc sig_pin {p {extra ""}} {
    set d [direction $p]
    set s "    pin ($p) {\n      direction : $d ;\n      related_power_pin : VDD ;\n      related_ground_pin : VSS ;\n"
    append s $extra "    }\n"
}
proc capattr {value comment} {
    return "      /* $comment */\n      capacitance : [fmt $value] ;\n"
}
proc arc {from type sense value comment} {
    return "      /* $comment */
      timing () {
        related_pin : \"$from\" ;
        timing_type : $type ;
[expr {$sense ne "" ? "        timing_sense : $sense ;\n" : ""}]        cell_rise (scalar) { values (\"[fmt $value]\") ; }
      }
"
}
# table text: rows over the first index
proc tab {rows} {
    set r {}
    foreach row $rows { lappend r "\"[join [lmap x $row {fmt $x}] {, }]\"" }
    return [join $r ", \\\n                 "]
}
proc nldm_arc {from sense tmpl delays trans comment} {
    return "      /* $comment */
      timing () {
        related_pin : \"$from\" ;
        timing_type : combinational_rise ;
        timing_sense : $sense ;
        cell_rise ($tmpl) {
          values ([tab $delays]) ;
        }
        rise_transition ($tmpl) {
          values ([tab $trans]) ;
        }
      }
"
}

set written {}
foreach c $corners {
    set f [dict get $figs $c]
    set nl [dict get $f nl]; set pc [dict get $f pc]
    set crf [dict get $f crf]; set nlf [dict get $f nlf]; set pcf [dict get $f pcf]; set pwf [dict get $f pwf]
    set D {}; set T {}
    for {set i 1} {$i <= $N} {incr i} {
        set dr {}; set trr {}
        for {set j 1} {$j <= $N} {incr j} { lappend dr [dict get $nl d_${i}_${j}_ps]; lappend trr [dict get $nl tr_${i}_${j}_ps] }
        lappend D $dr; lappend T $trr
    }
    set mid [expr {($N+1)/2}]
    set Dbl {}; set Tbl {}
    for {set j 1} {$j <= $N} {incr j} {
        lappend Dbl [expr {[dict get $nl d_${mid}_${j}_ps] - [dict get $nl bl90_${mid}_${j}_ps]}]
        lappend Tbl [dict get $nl tr_${mid}_${j}_ps]
    }
    # ---- array16 ----
    set t [lib_head array16_$c $c]
    append t [templates $c array16]
    append t "  cell (array16) \{\n"
    set a [area_of array16]
    if {$a ne ""} { append t "    area : $a ; /* build/array16/area.txt */\n" }
    append t "    dont_touch : true ;\n    dont_use : true ;\n"
    append t "    /* Standby: the 16 NSR-SAs held in reset (RST high, RSTB low), 16 x p_reset_uw of
     * $pwf. Bitcell, precharge, write-driver and latch-SA leakage is
     * not measured and not included: a lower bound. */
    leakage_power () { when : \"RST & !RSTB\" ; value : [fmt [expr {16*[dict get $f p_reset]}]] ; }\n"
    append t [pg_pins]
    foreach p $ports(array16) {
        if {[direction $p] in {power ground}} continue
        set extra ""
        if {[direction $p] eq "input"} {
            lassign [array_cap $p $c] cv how
            append extra [capattr $cv "$how fF ($pcf); leaf-cell pins only, without the array's wiring"]
        }
        if {[regexp {^QB([0-9]+)$} $p -> i]} {
            append extra [nldm_arc WL$i positive_unate wl_qb_${N}x$N $D $T \
                "read access WL$i 50% -> QB$i 50% rising (reading a 0) and the QB 10-90% rise time, d_<i>_<j>_ps
       * and tr_<i>_<j>_ps of $nlf: benches/column_read_nldm.cir, one column at its bitline load
       * (60 fF + 127 off cells), RSTB high 1.3 ns before the WL ramp starts, precharge off 0.1 ns
       * before. Not a combinational path in the logic sense: QB stays high after WL falls until RST;
       * only this edge is characterised."]
        } elseif {$p eq "SAE"} {
            append extra "      clock : true ;\n"
        } elseif {[regexp {^Q([0-9]+)$} $p -> k]} {
            append extra [arc SAE rising_edge "" [dict get $f t_sae_q] \
                "latch SA (column [expr {2*$k}]) SAE 50% -> Q$k 50% rising (reading a 1): t_latch_ps [fmt [dict get $f t_latch]]
       * of $crf (measured from WL 50%) minus the bench's strobe delay tsae = [fmt [dict get $f tsae]] ps
       * (benches/column_read.cir). Scalar; valid only with the bitline split the bench has at that strobe."]
        }
        append t [sig_pin $p $extra]
    }
    append t "  \}\n\}\n"
    dict set out array16_$c.lib $t
    # ---- nsrsa ----
    set t [lib_head nsrsa_$c $c]
    append t [templates $c nsrsa]
    append t "  cell (nsrsa) \{\n"
    set a [area_of nsrsa]
    if {$a ne ""} { append t "    area : $a ; /* build/nsrsa/area.txt */\n" }
    append t "    dont_touch : true ;\n    dont_use : true ;\n"
    append t "    /* p_reset_uw of $pwf: supply power held in reset (the
     * inverters self-biased mid-rail); the standby state between reads. */
    cell_leakage_power : [fmt [dict get $f p_reset]] ;
    leakage_power () { when : \"RST & !RSTB\" ; value : [fmt [dict get $f p_reset]] ; }\n"
    append t [pg_pins]
    foreach p $ports(nsrsa) {
        if {[direction $p] in {power ground}} continue
        set extra ""
        if {[dict exists $capfig nsrsa $p]} {
            set k [dict get $capfig nsrsa $p]
            append extra [capattr [dict get $pc $k] "$k of $pcf"]
        }
        if {$p eq "QB"} {
            append extra [nldm_arc BL negative_unate bl_qb_$N [list $Dbl] [list $Tbl] \
                "BL falling -> QB 50% rising, from BL $blmv mV below VDD (NOT the library's 50% input
       * threshold; the amplifier's trip point is near this drop), over the QB load: d_${mid}_<j>_ps -
       * bl90_${mid}_<j>_ps of $nlf (WL transition [fmt [dict get $nl tr_idx_${mid}_ps]] ps), and
       * tr_${mid}_<j>_ps, at that bench's bitline slope (60 fF, one 6T cell reading). A slower bitline
       * gives a different figure. BL has no capacitance attribute: it couples through C1 into the amplifier."]
        }
        append t [sig_pin $p $extra]
    }
    append t "  \}\n\}\n"
    dict set out nsrsa_$c.lib $t
}
file mkdir $outdir
dict for {name text} $out {
    obra::write_atomic [file join $outdir $name] $text
    lappend written $name
}
puts "liberty: [join $written { }] from [rel $resdir] -> [file tail $outdir]/"
