#!/usr/bin/env tclsh
# liberty.tcl -- Liberty views per corner: views/lib/array16_<corner>.lib and
# views/lib/nsrsa_<corner>.lib, copied from the measured figures of the EXTRACTED netlists in
# build/results_post (`make post-sim`; -results DIR for another set, e.g. build/results = schematic).
# Nothing is typed: every number comes from a result file.
#   pins       the subckt port lines (cells/array16/array16.spice, cells/nsrsa/nsrsa.spice), in order;
#              directions by port-name class (obra::port_direction in common.tcl; an unknown name is an error)
#   area       build/<cell>/area.txt (area_um2, `make pex`); a missing one stops the run like a result
#   WL<i> -> QB<i> (array16), NLDM: column_read_nldm_<corner>.txt, index_1 = WL transition
#              (10-90 %, tr_idx_<i>_ps), index_2 = QB load (cl_idx_<j>_ff); cell_rise = d_<i>_<j>_ps
#              (WL 50 % -> QB 50 % rising, read of a 0), rise_transition = tr_<i>_<j>_ps (QB 10-90 %)
#   BL -> QB (nsrsa), NLDM over BL transition x QB load: nsrsa_arc_<corner>.txt (benches/nsrsa_arc.cir: the
#              amplifier read as the column reads it, BL driven by a full-swing ramp), cell_rise = d_<i>_<j>_ps
#              (BL 50 % falling -> QB 50 % rising: the library's thresholds), rise_transition tr_<i>_<j>_ps
#   SAE -> Q<k> scalar: column_read_<corner>.txt t_latch_ps - tsae (t_latch is from WL 50 %)
#   capacitance  pin_caps_<corner>.txt: per leaf-cell pin (inputs, and the bitline pins BL/BLB); an array16
#              port (input or bitline) gets the sum of the leaf figures of the leaf pins it connects in
#              cells/array16/array16.spice plus the tile's wiring on its net, build/array16/tile_pins.txt
#              (flow/tile_pins.tcl: the top-level capacitors of the extracted tile); nsrsa BL: c_bl_nsrsa_ff
#   power      nsrsa_power_<corner>.txt p_reset_uw (static supply power of one NSR-SA held in reset)
# array16 (issue 12 item 5), from column_char_<corner>.txt (benches/column_char.cir: one column at the
# extracted 128-cell bitline load, the column protocol) and column_leak_<corner>.txt:
#   WL<i> -> QB<j>, every i and j: one representative table (the slowest position: C-only tile, see the
#              bench), cell_rise/rise_transition d_/tr_; RSTB -> QB<j> fall (QB returns low at the next
#              reset: D1 = delayed NOT RSTB turns M9 on, M6 off) cell_fall/fall_transition df_/tf_;
#              SAE -> Q<k> rising_edge dq_/tq_; PCB -> Q<k> fall (Q returns low when the precharge
#              restores BLB with SAE low) dqf_/tqf_; each output pin's tables read at the external load plus
#              that pin's wiring in the tile (build/array16/tile_pins.txt: Q<k> 5-15 fF up over the array),
#              linearly between the bench's loads (column_char characterises one load beyond the table's: 36 fF, above 20 fF + the largest wiring)
#   checks     from obra::protocol (flow/common.tcl): RSTB setup_rising to WL<i> p_rw, PCB setup_rising
#              to WL<i> p_pw, min_pulse_width RST high / RSTB low p_rst, WL<i> high p_wl; and the QB hold
#              rule from obra::environ e_tqv: RST setup_rising to WL<i> of -e_tqv (the next reset no later
#              than e_tqv after WL<i> rises: QB of a read is valid only until then, the amplifier has no
#              output latch)
#   power      leakage per NSR-SA state (column_leak, scaled by the leaf instances of array16.spice),
#              internal_power on WL<i> rise: a word read (!WE) and a word write (WE), from e_read_fj,
#              e_strobe_fj, e_write_fj; max_transition (inputs: the largest transition index; outputs: the largest output transition
#              in the pin's tables) / max_capacitance (outputs: the largest load index; QB<j>: the load the
#              datasheet rates it for, obra::environ e_cq)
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
    if {![file exists $f]} { obra::die "[rel $f] is missing (make pex measures the layout's area; nothing written)" }
    set r [obra::read_results $f]
    if {![dict exists $r area_um2]} { obra::die "$f has no area_um2" }
    return [dict get $r area_um2]
}
# bench parameter default from its .param line, overridden by the result header's params
proc bench_param {bench resfile name} {
    set h [open $resfile]; set head [gets $h]; close $h
    if {[regexp {params=(.*?) time_s=} $head -> plist] && [dict exists $plist $name]} { return [spice_num [dict get $plist $name]] }
    set h [open [file join $::root benches $bench.cir]]; set text [read $h]; close $h
    if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $text -> v]} { obra::die "benches/$bench.cir has no .param $name and $resfile was run without -param $name" }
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
    bitcell   {WL c_wl_bitcell_ff BL c_bl_bitcell_ff BLB c_blb_bitcell_ff}
    precharge {PCB c_pcb_precharge_ff BL c_bl_precharge_ff BLB c_blb_precharge_ff}
    wdrv      {WE c_we_wdrv_ff D c_d_wdrv_ff BL c_bl_wdrv_ff BLB c_blb_wdrv_ff}
    nsrsa     {RST c_rst_nsrsa_ff RSTB c_rstb_nsrsa_ff BL c_bl_nsrsa_ff}
    latchsa   {SAE c_sae_latchsa_ff BL c_bl_latchsa_ff BLB c_blb_latchsa_ff}
}
# the tile's wiring per port (F): flow/tile_pins.tcl
set tpf [file join $root build array16 tile_pins.txt]
set tilepins [obra::read_results $tpf]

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
        for {set j 1} {$j <= $N} {incr j} { lappend keys d_${i}_${j}_ps tr_${i}_${j}_ps }
    }
    need $nl $nlf $keys
    if {![dict get $nl nldm_ok]} { obra::die "$nlf: a grid point failed (nldm_ok 0): no table to copy" }
    set naf [file join $resdir nsrsa_arc_$c.txt]
    set na [obra::read_results $naf]
    nominal $naf
    set keys arc_ok
    for {set i 1} {$i <= $N} {incr i} {
        lappend keys tr_idx_${i}_ps cl_idx_${i}_ff
        for {set j 1} {$j <= $N} {incr j} { lappend keys d_${i}_${j}_ps tr_${i}_${j}_ps df_${i}_${j}_ps tf_${i}_${j}_ps }
    }
    need $na $naf $keys
    if {![dict get $na arc_ok]} { obra::die "$naf: a grid point failed (arc_ok 0): no table to copy" }
    set pcf [file join $resdir pin_caps_$c.txt]
    set pc [obra::read_results $pcf]
    nominal $pcf
    dict for {cell pf} $capfig { need $pc $pcf [dict values $pf] }
    set pwf [file join $resdir nsrsa_power_$c.txt]
    set pw [obra::read_results $pwf]
    need $pw $pwf p_reset_uw
    set ccf [file join $resdir column_char_$c.txt]
    set cc [obra::read_results $ccf]
    nominal $ccf
    # the loads: the table's N and the ones beyond them (for the tile's output wiring, added per pin)
    set NL [llength [lsearch -all -regexp [dict keys $cc] {^cl_idx_\d+_ff$}]]
    if {$NL < $N} { obra::die "$ccf: $NL loads, fewer than the table's $N" }
    set keys {char_ok p_reset_uw e_read_fj e_write_fj e_strobe_fj}
    for {set i 1} {$i <= $N} {incr i} { lappend keys tr_idx_${i}_ps }
    for {set j 1} {$j <= $NL} {incr j} { lappend keys cl_idx_${j}_ff }
    for {set i 1} {$i <= $N} {incr i} {
        for {set j 1} {$j <= $NL} {incr j} { foreach k {d tr df tf dq tq dqf tqf} { lappend keys ${k}_${i}_${j}_ps } }
    }
    need $cc $ccf $keys
    if {![dict get $cc char_ok]} { obra::die "$ccf: a grid point failed (char_ok 0): no table to copy" }
    set clkf [file join $resdir column_leak_$c.txt]
    set clk [obra::read_results $clkf]
    nominal $clkf
    set keys {}
    foreach s {rst rel} { foreach k {sa pc wd ls cell} { lappend keys p_${k}_${s}_uw } }
    need $clk $clkf $keys
    set tsae_ps [expr {[bench_param column_read $crf tsae] * 1e12}]
    dict set figs $c [dict create cr $cr nl $nl pc $pc \
        t_sae_q [expr {[dict get $cr t_latch_ps] - $tsae_ps}] \
        t_latch [dict get $cr t_latch_ps] tsae $tsae_ps \
        p_reset [dict get $pw p_reset_uw] crf [rel $crf] nlf [rel $nlf] pcf [rel $pcf] pwf [rel $pwf] \
        cc $cc ccf [rel $ccf] lk $clk lkf [rel $clkf] na $na naf [rel $naf]]
}
foreach cell {array16 nsrsa} { set areas($cell) [area_of $cell] }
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
set conn {}; set ninst {}
foreach line [split $text \n] {
    if {![string match -nocase x* [string trim $line]]} continue
    set cell [lindex $line end]; set nodes [lrange $line 1 end-1]
    if {![dict exists $leafports $cell]} { obra::die "array16.spice: instance of unknown cell $cell" }
    dict incr ninst $cell
    foreach n $nodes lp [dict get $leafports $cell] {
        if {[direction_or_empty $n] ni {input inout}} continue
        set key [list $cell $lp]
        dict set conn $n $key [expr {[dict exists $conn $n $key] ? [dict get $conn $n $key] + 1 : 1}]
    }
}
# capacitance of array16 port P at corner C: sum of count x leaf figure; a port that reaches a leaf pin
# the bench does not measure stops the run
proc array_cap {p c} {
    if {![dict exists $::conn $p]} { obra::die "array16 port $p connects no leaf-cell pin" }
    set sum 0.0; set how {}
    dict for {cp n} [dict get $::conn $p] {
        lassign $cp cell lp
        if {![dict exists $::capfig $cell $lp]} { obra::die "array16 $p reaches $cell pin $lp, which benches/pin_caps.cir does not measure" }
        set k [dict get $::capfig $cell $lp]
        set v [dict get $::figs $c pc $k]
        set sum [expr {$sum + $n*$v}]
        lappend how "$n x $k [fmt $v]"
    }
    if {![dict exists $::tilepins cw_$p]} { obra::die "[rel $::tpf] has no cw_$p (the tile's wiring on $p)" }
    set w [expr {1e15*[dict get $::tilepins cw_$p]}]
    set sum [expr {$sum + $w}]
    lappend how "wiring [fmt $w]"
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
 * Do not edit; rerun `tclsh flow/liberty.tcl`. [expr {$lib eq "array16_$c" ?
"Arcs: NLDM tables (cell_rise/rise_transition, cell_fall/fall_transition
 * over input transition x output load) from [dict get $f ccf]; static and internal power from
 * [dict get $f lkf] and [dict get $f ccf]" :
"Read arc BL -> QB: NLDM tables (cell_rise,
 * rise_transition over BL transition x QB load) from [dict get $f naf]"}]; pin capacitances from [dict get $f pcf]. */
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
proc idx {c kind src} {
    set nl [dict get $::figs $c $src]
    set l {}
    for {set i 1} {$i <= $::N} {incr i} { lappend l [fmt [dict get $nl [expr {$kind eq "tr" ? "tr_idx_${i}_ps" : "cl_idx_${i}_ff"}]]] }
    join $l ", "
}
# the one table template of a cell's library: transition x load, the grid of the bench its tables come from
proc templates {c cell} {
    lassign [expr {$cell eq "array16" ? {cc "input transition (10-90 %, ps) x output load (fF)" column_char}
                                      : {na "BL transition (10-90 %, ps) x QB load (fF)" nsrsa_arc}}] src what bench
    return "  /* $what: the grid of benches/$bench.cir */
  lu_table_template (tr_cl_${::N}x${::N}) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 (\"[idx $c tr $src]\") ;
    index_2 (\"[idx $c cl $src]\") ;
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
proc nldm_arc {from sense tmpl delays trans comment {type combinational_rise} {rf rise}} {
    return "[expr {$comment ne "" ? "      /* $comment */\n" : ""}]      timing () {
        related_pin : \"$from\" ;
        timing_type : $type ;
[expr {$sense ne "" ? "        timing_sense : $sense ;\n" : ""}]        cell_$rf ($tmpl) {
          values ([tab $delays]) ;
        }
        ${rf}_transition ($tmpl) {
          values ([tab $trans]) ;
        }
      }
"
}
# a scalar timing check: TYPE (setup_rising, min_pulse_width), the constraint of the rising (rise) or
# falling (fall) edge of the constrained pin
proc check_arc {from type rf value} {
    return "      timing () {
        related_pin : \"$from\" ;
        timing_type : $type ;
        ${rf}_constraint (scalar) { values (\"[fmt $value]\") ; }
      }
"
}
# N x N table of figure K (ps) of the column_char result
proc ctab {cc k} {
    set rows {}
    for {set i 1} {$i <= $::N} {incr i} {
        set r {}
        for {set j 1} {$j <= $::N} {incr j} { lappend r [dict get $cc ${k}_${i}_${j}_ps] }
        lappend rows $r
    }
    return $rows
}
# N x N table of figure K of the column_char result for an output that carries W fF of the tile's wiring:
# entry (i, j) read at load cl_j + W, linearly between the bench's loads (all of them, also those beyond
# the table's N: column_char goes to 36 fF; a load beyond the largest stops the writer)
proc wtab {cc k w} {
    set loads {}
    for {set j 1} {[dict exists $cc cl_idx_${j}_ff]} {incr j} { lappend loads [dict get $cc cl_idx_${j}_ff] }
    set nl [llength $loads]
    set rows {}
    for {set i 1} {$i <= $::N} {incr i} {
        set r {}
        for {set j 1} {$j <= $::N} {incr j} {
            set x [expr {[lindex $loads [expr {$j-1}]] + $w}]
            if {$x > [lindex $loads end] + 1e-9} { obra::die "column_char's largest load [lindex $loads end] fF is below $x fF (a table load + the tile's wiring): characterise further" }
            set m 1
            while {$m < $nl - 1 && $x > [lindex $loads $m]} { incr m }
            set x0 [lindex $loads [expr {$m-1}]]; set x1 [lindex $loads $m]
            set y0 [dict get $cc ${k}_${i}_${m}_ps]; set y1 [dict get $cc ${k}_${i}_[expr {$m+1}]_ps]
            lappend r [expr {$y0 + ($y1 - $y0)*($x - $x0)/($x1 - $x0)}]
        }
        lappend rows $r
    }
    return $rows
}
# the tile's wiring on array16 port P (fF)
proc wire {p} {
    if {![dict exists $::tilepins cw_$p]} { obra::die "[rel $::tpf] has no cw_$p (the tile's wiring on $p)" }
    expr {1e15*[dict get $::tilepins cw_$p]}
}
# the largest entry of the N x N tables of the figures KINDS (of the column_char result with W fF of wiring,
# or of another result's plain tables)
proc tmax {cc kinds {w ""}} {
    set m 0
    foreach k $kinds { foreach row [expr {$w eq "" ? [ctab $cc $k] : [wtab $cc $k $w]}] { foreach v $row { set m [expr {max($m, $v)}] } } }
    return $m
}
proc maxidx {cc kind} {
    set m 0
    for {set i 1} {$i <= $::N} {incr i} { set m [expr {max($m, [dict get $cc ${kind}_idx_${i}_[expr {$kind eq "tr" ? "ps" : "ff"}]])}] }
    return $m
}

set written {}
foreach c $corners {
    set f [dict get $figs $c]
    set pc [dict get $f pc]; set pcf [dict get $f pcf]; set pwf [dict get $f pwf]
    set na [dict get $f na]; set naf [dict get $f naf]
    # ---- array16 ----
    set cc [dict get $f cc]; set lk [dict get $f lk]; set ccf [dict get $f ccf]; set lkf [dict get $f lkf]
    set tmpl tr_cl_${N}x$N
    set trmax [maxidx $cc tr]; set clmax [maxidx $cc cl]
    # the tile's leaf instances (array16.spice): columns, latch SAs, bitcells
    foreach k {nsrsa precharge wdrv latchsa bitcell} {
        if {![dict exists $ninst $k]} { obra::die "cells/array16/array16.spice has no $k instance" }
        set nc($k) [dict get $ninst $k]
    }
    if {$nc(nsrsa) != $nc(precharge) || $nc(nsrsa) != $nc(wdrv)} { obra::die "array16.spice: $nc(nsrsa) nsrsa, $nc(precharge) precharge, $nc(wdrv) wdrv (want one of each per column)" }
    set ncol $nc(nsrsa)
    foreach s {rst rel} {
        set leak($s) [expr {$ncol*([dict get $lk p_sa_${s}_uw] + [dict get $lk p_pc_${s}_uw] + [dict get $lk p_wd_${s}_uw])
                            + $nc(latchsa)*[dict get $lk p_ls_${s}_uw] + $nc(bitcell)*[dict get $lk p_cell_${s}_uw]}]
    }
    set e_rd [expr {$ncol*[dict get $cc e_read_fj] + $nc(latchsa)*[dict get $cc e_strobe_fj]}]
    set e_wr [expr {$ncol*[dict get $cc e_write_fj]}]
    set pr [dict create]
    dict for {k v} $obra::protocol { dict set pr $k [expr {$v*1e12}] }
    set t [lib_head array16_$c $c]
    append t "  /* Read-protocol timing checks (obra::protocol in flow/common.tcl, one set for every corner):
   *   RSTB setup_rising to WL<i>: RSTB rises p_rw = [fmt [dict get $pr p_rw]] ps before WL<i> rises (the offset step lands in between)
   *   PCB  setup_rising to WL<i>: the precharge is off (PCB high) p_pw = [fmt [dict get $pr p_pw]] ps before WL<i> rises
   *   min_pulse_width_high/low: RST high and RSTB low p_rst = [fmt [dict get $pr p_rst]] ps (held from the precharge
   *   start), WL<i> high p_wl = [fmt [dict get $pr p_wl]] ps; RSTB hold_rising to RST p_rst (RSTB rises p_rst after
   *   RST rises: the reset width as a check that report_checks shows, OpenSTA 3.1 reports no Liberty pulse widths).
   * QB hold rule (obra::environ e_tqv in flow/common.tcl, the same at every corner): QB of a read is valid only until
   * the next reset, which must come within e_tqv = [fmt [expr {[dict get $obra::environ e_tqv]*1e12}]] ps of WL<i> rising (the amplifier has no output latch:
   * a read of 1 held longer can flip QB): RST setup_rising to WL<i> of -e_tqv, RST rises no later than e_tqv after WL<i> rises.
   * Read arcs: every WL<i> -> QB<j> carries ONE representative table, the slowest position. The tile's
   * extraction is C-only (issue 12 item 6): a cell's row and column change neither its WL waveform nor
   * its bitline, so the only position-dependent figure is the bitline capacitance; $ccf
   * (benches/column_char.cir) reads at the extracted load of an inner column over the full 128-cell
   * bitline (cbl [fmt [expr {[bench_param column_char [file join $::root $ccf] cbl]*1e15}]] fF from bitcell_blcap), the slowest. A WL<i> -> QB<j> with i != j is a
   * real arc: WL<i> reads row i into every column j. */
"
    append t [templates $c array16]
    append t "  cell (array16) \{\n"
    append t "    area : $areas(array16) ; /* build/array16/area.txt */\n"
    append t "    dont_touch : true ;\n    dont_use : true ;\n"
    append t "    /* Static power (uW), array idle (WL, WE, SAE low, precharge on), cells holding data: $lkf
     * per leaf cell, x $ncol columns (nsrsa, precharge with the bitline leakage of its 15 other cells, wdrv),
     * $nc(latchsa) latch SAs, $nc(bitcell) bitcells (cells/array16/array16.spice). NSR-SA in reset: its two inverters
     * self-biased mid-rail ([fmt [dict get $lk p_sa_rst_uw]] uW each); released and settled with BL held at VDD by
     * the precharge (no read: QB low, by a transient from reset): [fmt [dict get $lk p_sa_rel_uw]] uW each.
     * cell_leakage_power: the reset state, the one the array idles in between reads (the larger). */
    cell_leakage_power : [fmt [expr {max($leak(rst), $leak(rel))}]] ;
    leakage_power () { when : \"RST & !RSTB & !PCB & !WE & !SAE\" ; value : [fmt $leak(rst)] ; }
    leakage_power () { when : \"!RST & RSTB & !PCB & !WE & !SAE\" ; value : [fmt $leak(rel)] ; }\n"
    append t [pg_pins]
    foreach p $ports(array16) {
        if {[direction $p] in {power ground}} continue
        set extra ""
        if {[direction $p] in {input inout}} {
            lassign [array_cap $p $c] cv how
            append extra [capattr $cv "$how fF ($pcf; wiring: [rel $tpf])[expr {[direction $p] eq "inout" ? "; with the precharge off and the amplifiers in reset, as the bitline floats in a read" : ""}]"]
        }
        if {[regexp {^QB([0-9]+)$} $p -> j]} {
            # max_capacitance: the load the datasheet rates QB for (obra::environ e_cq, beside the next stage's
            # inverter): WL-to-QB is held within its limit there (row wl_to_qb, benches/column_bounce.cir);
            # the tables run further, to the largest load characterised
            append extra "      /* limits: the load QB is rated for (obra::environ e_cq in flow/common.tcl, the datasheet: beside the
       * next stage's inverter; row wl_to_qb holds WL-to-QB there, benches/column_bounce.cir; the tables run
       * to [fmt $clmax] fF) and the largest QB transition in its tables */
      max_capacitance : [fmt [expr {[dict get $obra::environ e_cq]*1e15}]] ;\n      max_transition : [fmt [tmax $cc {tr tf} [wire $p]]] ;\n"
            for {set i 0} {$i < 16} {incr i} {
                set cm [expr {$i == 0 ? "read access WL<i> 50% -> QB$j 50% rising (reading a 0: BL discharges by the threshold) and the
       * QB 10-90% rise time, d_<i>_<*>_ps and tr_<i>_<*>_ps of $ccf read at the load + QB$j's wiring in the
       * tile ([fmt [wire $p]] fF, [rel $::tpf]), between the bench's loads; the same (representative)
       * table for every WL<i>, see the header. QB stays high after WL falls, until the next reset." : ""}]
                append extra [nldm_arc WL$i positive_unate $tmpl [wtab $cc d [wire $p]] [wtab $cc tr [wire $p]] $cm]
            }
            append extra [nldm_arc RSTB positive_unate $tmpl [wtab $cc df [wire $p]] [wtab $cc tf [wire $p]] \
                "QB returns low at the next reset: RSTB 50% falling -> QB$j 50% falling and the QB 90-10% fall time
       * (df_<i>_<j>_ps, tf_<i>_<j>_ps of $ccf; index_1 = the RSTB fall transition). RSTB drives the delay
       * stage D1 (MD1/MD2) whose output turns M9 on and M6 off; RST (rising with it) only resets the inverters." \
                combinational_fall fall]
        } elseif {$p eq "SAE"} {
            append extra "      clock : true ;\n      max_transition : [fmt $trmax] ;\n"
        } elseif {$p in {RSTB PCB}} {
            append extra "      max_transition : [fmt $trmax] ;\n"
            set v [dict get $pr [expr {$p eq "RSTB" ? "p_rw" : "p_pw"}]]
            append extra "      /* read protocol: $p rises at least [fmt $v] ps before WL<i> rises ([expr {$p eq "RSTB" ? "p_rw: reset released, the offset step lands before the read" : "p_pw: precharge off before the word line"}]) */\n"
            for {set i 0} {$i < 16} {incr i} { append extra [check_arc WL$i setup_rising rise $v] }
            if {$p eq "RSTB"} {
                append extra "      /* reset width: RSTB low at least p_rst, and (a check OpenSTA reports) RSTB rises at least p_rst
       * after RST rises (the reset assertion = the precharge start): hold_rising to RST */
      min_pulse_width_low : [fmt [dict get $pr p_rst]] ;\n[check_arc RST hold_rising rise [dict get $pr p_rst]]"
            }
        } elseif {$p eq "RST"} {
            append extra "      /* reset: RST high at least p_rst from the precharge start */\n      min_pulse_width_high : [fmt [dict get $pr p_rst]] ;\n"
            # the QB hold rule: the next reset (RST rising) no later than e_tqv after WL<i> rises, a setup of -e_tqv
            set tqv [expr {[dict get $obra::environ e_tqv]*1e12}]
            append extra "      /* QB hold rule (obra::environ e_tqv): QB of a read is valid only until the next reset, which must come
       * within e_tqv = [fmt $tqv] ps of WL<i> rising (no output latch: a read of 1 held longer can flip QB):
       * RST rises no later than e_tqv after WL<i> rises, setup_rising to WL<i> of -e_tqv */\n"
            for {set i 0} {$i < 16} {incr i} { append extra [check_arc WL$i setup_rising rise [expr {-$tqv}]] }
        } elseif {[regexp {^WL([0-9]+)$} $p -> i]} {
            append extra "      max_transition : [fmt $trmax] ;\n"
            append extra "      /* read protocol: word-line pulse at least p_wl */\n      min_pulse_width_high : [fmt [dict get $pr p_wl]] ;\n"
            append extra "      /* energy (fJ) of one cycle of the word WL$i opens, above the reset-state static power (leakage_power):
       * read (!WE): $ncol x e_read_fj [fmt [dict get $cc e_read_fj]] (precharge start to precharge start: bitline restore,
       * reset, release, WL, QB flip; a read of 0) + $nc(latchsa) x e_strobe_fj [fmt [dict get $cc e_strobe_fj]] (latch SA strobe);
       * write (WE): $ncol x e_write_fj [fmt [dict get $cc e_write_fj]] (write of the opposite data and the bitline restore);
       * $ccf at the centre transition and the smallest QB/Q load. */
      internal_power () {
        when : \"!WE\" ;
        rise_power (scalar) { values (\"[fmt $e_rd]\") ; }
        fall_power (scalar) { values (\"0.000\") ; }
      }
      internal_power () {
        when : \"WE\" ;
        rise_power (scalar) { values (\"[fmt $e_wr]\") ; }
        fall_power (scalar) { values (\"0.000\") ; }
      }\n"
        } elseif {[regexp {^Q([0-9]+)$} $p -> k]} {
            append extra "      /* limits: the largest load characterised and the largest Q transition in its tables */
      max_capacitance : [fmt $clmax] ;\n      max_transition : [fmt [tmax $cc {tq tqf} [wire $p]]] ;\n"
            append extra [nldm_arc SAE "" $tmpl [wtab $cc dq [wire $p]] [wtab $cc tq [wire $p]] \
                "latch SA (column [expr {2*$k}]): SAE 50% rising -> Q$k 50% rising (reading a 1) and the Q 10-90% rise time,
       * dq_<i>_<*>_ps, tq_<i>_<*>_ps of $ccf read at the load + Q$k's wiring in the tile ([fmt [wire $p]] fF,
       * up over the array, [rel $::tpf]), between the bench's loads (index_1 = SAE transition; SAE 50% = WL 50% + tsae)" \
                rising_edge rise]
            append extra [nldm_arc PCB positive_unate $tmpl [wtab $cc dqf [wire $p]] [wtab $cc tqf [wire $p]] \
                "Q$k returns low when the precharge restores BLB with SAE low: PCB 50% falling -> Q$k 50% falling and the
       * Q 90-10% fall time, dqf_<i>_<*>_ps, tqf_<i>_<*>_ps of $ccf at the load + the wiring, as above (SAE fell
       * 0.2 ns before; index_1 = PCB transition)" \
                combinational_fall fall]
        }
        append t [sig_pin $p $extra]
    }
    append t "  \}\n\}\n"
    dict set out array16_$c.lib $t
    # ---- nsrsa ----
    set t [lib_head nsrsa_$c $c]
    append t [templates $c nsrsa]
    append t "  cell (nsrsa) \{\n"
    append t "    area : $areas(nsrsa) ; /* build/nsrsa/area.txt */\n"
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
            append extra "      /* limits: the largest load characterised and the largest QB transition in its table */
      max_capacitance : [fmt [maxidx $na cl]] ;\n      max_transition : [fmt [tmax $na {tr tf}]] ;\n"
            set tm tr_cl_${N}x$N
            append extra "      /* BL 50% falling -> QB 50% rising (the library's 50% thresholds) and the QB 10-90% rise time, d_<i>_<j>_ps
       * and tr_<i>_<j>_ps of $naf: BL driven by a full-swing ramp p_rw after the reset release, index_1 = the
       * BL transition. The amplifier trips about $blmv mV below VDD, so for a bitline much slower than the
       * table's (a real cell's: ns) the delay from BL 50 % turns negative: the array's WL -> QB tables hold
       * the read as the column makes it. The released amplifier does not hold: BL rising back by a full swing
       * flips it back (BL 50% rising -> QB 50% falling, the QB 90-10% fall time: df_, tf_); in the column the
       * precharge restores BL only while the amplifier is reset. */
      timing () {
        related_pin : \"BL\" ;
        timing_type : combinational ;
        timing_sense : negative_unate ;
        cell_rise ($tm) {
          values ([tab [ctab $na d]]) ;
        }
        rise_transition ($tm) {
          values ([tab [ctab $na tr]]) ;
        }
        cell_fall ($tm) {
          values ([tab [ctab $na df]]) ;
        }
        fall_transition ($tm) {
          values ([tab [ctab $na tf]]) ;
        }
      }
"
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
