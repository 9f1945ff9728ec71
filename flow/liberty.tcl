#!/usr/bin/env tclsh
# liberty.tcl -- Liberty views per corner: views/lib/array16_<corner>.lib and
# views/lib/nsrsa_<corner>.lib, copied from the measured figures in build/results (never typed):
#   pins       the subckt port lines (cells/array16/array16.spice, cells/nsrsa/nsrsa.spice), in order;
#              directions by port-name class (table `dirclass` below; an unknown name is an error)
#   area       build/<cell>/area.txt (area_um2), left out if the layout was not measured
#   delays     column_read_<corner>.txt (nominal run, mismatch 0):
#              WL<i> -> QB<i>  t_wl_qb_ps                  (read of a 0, WL 50 % -> QB 50 % rising)
#              SAE -> Q<k>     t_latch_ps - tsae           (t_latch is from WL 50 %; SAE 50 % is tsae later)
#              BL -> QB (nsrsa) t_wl_qb_ps - t_wl_bl90_ps  (from BL 90 mV below VDD to QB 50 %)
#   power      nsrsa_power_<corner>.txt p_reset_uw (static supply power of one NSR-SA held in reset)
# The array is not a clocked macro: a read is a sequence (precharge, reset release, WL) and these
# arcs are single scalar delays measured at the column_read bench's bitline load, not NLDM tables.
# A missing result file stops with one line and nothing is written.
# usage: tclsh flow/liberty.tcl [-results DIR] [-out DIR]
source [file join [file dirname [info script]] common.tcl]
set root $obra::root
set resdir [file join $root build results]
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
# port-name class -> direction (first match wins)
set dirclass {
    {^(VDD)$}                     power
    {^(VSS)$}                     ground
    {^(BLB?)[0-9]*$}              inout
    {^(QB?)[0-9]*$}               output
    {^(WL[0-9]+|D[0-9]+|PCB|WE|RST|RSTB|SAE)$} input
}
proc direction {port} {
    foreach {re d} $::dirclass { if {[regexp $re $port]} { return $d } }
    obra::die "port $port: no direction class in flow/liberty.tcl (dirclass)"
}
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

# read everything first: a missing figure stops before any file is written
set figs {}
foreach c $corners {
    set crf [file join $resdir column_read_$c.txt]
    set cr [obra::read_results $crf]
    set h [open $crf]; set head [gets $h]; close $h
    if {![string match "*mismatch=0*" $head]} { obra::die "$crf is not a nominal run (header: $head)" }
    foreach k {t_wl_qb_ps t_latch_ps t_wl_bl90_ps read0_ok latch1_ok} {
        if {![dict exists $cr $k]} { obra::die "$crf has no $k" }
    }
    if {![dict get $cr read0_ok] || ![dict get $cr latch1_ok]} { obra::die "$crf: the read failed (read0_ok/latch1_ok 0): no delay to copy" }
    set pw [obra::read_results [file join $resdir nsrsa_power_$c.txt]]
    if {![dict exists $pw p_reset_uw]} { obra::die "[file join $resdir nsrsa_power_$c.txt] has no p_reset_uw" }
    set tsae_ps [expr {[bench_param column_read $crf tsae] * 1e12}]
    dict set figs $c [dict create \
        t_wl_qb [dict get $cr t_wl_qb_ps] \
        t_sae_q [expr {[dict get $cr t_latch_ps] - $tsae_ps}] \
        t_latch [dict get $cr t_latch_ps] tsae $tsae_ps \
        t_bl_qb [expr {[dict get $cr t_wl_qb_ps] - [dict get $cr t_wl_bl90_ps]}] \
        t_wl_bl90 [dict get $cr t_wl_bl90_ps] \
        p_reset [dict get $pw p_reset_uw]]
}
set ports(array16) [obra::subckt_ports [file join $root cells array16 array16.spice] array16]
set ports(nsrsa)   [obra::subckt_ports [file join $root cells nsrsa nsrsa.spice] nsrsa]
foreach cell {array16 nsrsa} { foreach p $ports($cell) { direction $p } }
set blmv [bl_drop_mv]

# ---- writers ----------------------------------------------------------------------------
proc fmt {x} { format %.3f $x }
proc lib_head {lib c} {
    set cd [obra::corner $c]
    set v [dict get $cd vdd]; set tC [dict get $cd temp]
    return "/* $lib -- GENERATED by flow/liberty.tcl from build/results (corner $c: [dict get $cd mos], $v V, $tC C).
 * Do not edit; rerun `tclsh flow/liberty.tcl`. Delays are scalar (one measured point, no slew/load
 * dependence); pin capacitances and output slews are not measured and are left out. */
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
proc arc {from type sense value comment} {
    return "      /* $comment */
      timing () {
        related_pin : \"$from\" ;
        timing_type : $type ;
[expr {$sense ne "" ? "        timing_sense : $sense ;\n" : ""}]        cell_rise (scalar) { values (\"[fmt $value]\") ; }
      }
"
}

set written {}
foreach c $corners {
    set f [dict get $figs $c]
    set crf "build/results/column_read_$c.txt"
    # ---- array16 ----
    set t [lib_head array16_$c $c]
    append t "  cell (array16) \{\n"
    set a [area_of array16]
    if {$a ne ""} { append t "    area : $a ; /* build/array16/area.txt */\n" }
    append t "    dont_touch : true ;\n    dont_use : true ;\n"
    append t "    /* Standby: the 16 NSR-SAs held in reset (RST high, RSTB low), 16 x p_reset_uw of
     * build/results/nsrsa_power_$c.txt. Bitcell, precharge, write-driver and latch-SA leakage is
     * not measured and not included: a lower bound. */
    leakage_power () { when : \"RST & !RSTB\" ; value : [fmt [expr {16*[dict get $f p_reset]}]] ; }\n"
    append t [pg_pins]
    foreach p $ports(array16) {
        if {[direction $p] in {power ground}} continue
        set extra ""
        if {[regexp {^QB([0-9]+)$} $p -> i]} {
            set extra [arc WL$i combinational_rise positive_unate [dict get $f t_wl_qb] \
                "read access WL$i 50% -> QB$i 50% rising (reading a 0), t_wl_qb_ps of $crf:
       * benches/column_read.cir, one column at its bitline load (60 fF + 127 off cells), RSTB high
       * 1.3 ns before WL, precharge off 0.1 ns before WL. Not a combinational path in the logic sense:
       * QB stays high after WL falls until RST; only this edge is characterised."]
        } elseif {$p eq "SAE"} {
            set extra "      clock : true ;\n"
        } elseif {[regexp {^Q([0-9]+)$} $p -> k]} {
            set extra [arc SAE rising_edge "" [dict get $f t_sae_q] \
                "latch SA (column [expr {2*$k}]) SAE 50% -> Q$k 50% rising (reading a 1): t_latch_ps [fmt [dict get $f t_latch]]
       * of $crf (measured from WL 50%) minus the bench's strobe delay tsae = [fmt [dict get $f tsae]] ps
       * (benches/column_read.cir). Valid only with the bitline split the bench has at that strobe."]
        }
        append t [sig_pin $p $extra]
    }
    append t "  \}\n\}\n"
    dict set out array16_$c.lib $t
    # ---- nsrsa ----
    set t [lib_head nsrsa_$c $c]
    append t "  cell (nsrsa) \{\n"
    set a [area_of nsrsa]
    if {$a ne ""} { append t "    area : $a ; /* build/nsrsa/area.txt */\n" }
    append t "    dont_touch : true ;\n    dont_use : true ;\n"
    append t "    /* p_reset_uw of build/results/nsrsa_power_$c.txt: supply power held in reset (the
     * inverters self-biased mid-rail); the standby state between reads. */
    cell_leakage_power : [fmt [dict get $f p_reset]] ;
    leakage_power () { when : \"RST & !RSTB\" ; value : [fmt [dict get $f p_reset]] ; }\n"
    append t [pg_pins]
    foreach p $ports(nsrsa) {
        if {[direction $p] in {power ground}} continue
        set extra ""
        if {$p eq "QB"} {
            set extra [arc BL combinational_rise negative_unate [dict get $f t_bl_qb] \
                "BL falling -> QB 50% rising, from BL $blmv mV below VDD (NOT the library's 50% input
       * threshold; the amplifier's trip point is near this drop): t_wl_qb_ps - t_wl_bl90_ps
       * = [fmt [dict get $f t_wl_qb]] - [fmt [dict get $f t_wl_bl90]] ps of $crf, at that bench's bitline
       * slope (60 fF, one 6T cell reading). A slower bitline gives a different figure."]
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
puts "liberty: [join $written { }] -> [file tail $outdir]/"
