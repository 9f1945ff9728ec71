#!/usr/bin/env tclsh
# rails.tcl -- the resistances of the drawn wires a bench needs, per corner: the array16 tile's supply
# network to its 16 NSR-SA amplifiers and the bitcell's BL / WL per cell.
#   tclsh flow/rails.tcl OUTDIR   -> OUTDIR/rails_<corner>.txt for every corner of obra's corner table
# The geometry is flow/rails.py's measurement (run with $PYTHON_EXE) on build/array16/array16.gds and
# build/bitcell/bitcell.gds: length, narrowest width and squares of each wire, the via cuts of each
# rail-to-strap junction, and the cells' VSS return through the write-driver row (each column's via
# stack onto the Metal5 strap there, that strap, its junction on the Metal4 VSS strap).
# The wiring of every corner (one place below, "the wiring of a corner"): the kit's HIGH-end sheet
# resistances (resist (allmN)/metalN, milliohm per square) and via resistances (contact viaN,
# milliohm per cut), extract variants "(hrhc)" and "(hrlc)" (which must agree) of the kit's Magic
# extraction rules, $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech, scaled with the
# corner's temperature T (obra::corners) by the temperature coefficients of the kit's parasitic wire
# resistor (subckt Rparasitic in $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/resistors_mod.lib,
# its ".param ... TC1=... TC2=..."; nominal 27 C, ngspice's tnom):
#   R(T) = R(27 C) * (1 + TC1*(T-27) + TC2*(T-27)^2)      on every sheet and via value.
# A wire's resistance is its squares (length / narrowest width) times the sheet resistance; a
# junction's is the sum over its cut levels of the via resistance / the cut count.
# Each result starts with "# input PATH MD5" lines (obra::input_lines) for every file read, states the
# style, TC1, TC2 and the factor, and holds n_amp (the amplifier placements rails.py found) beside the
# resistances.
# A missing PYTHON_EXE, GDS or kit file, a TC1 / TC2 missing or not a number, a failing rails.py, a line
# it prints that cannot be parsed, a wire or value missing or not positive, the Metal4 VSS strap's two
# parts at the write-driver junction not adding up to r_gstrap_mid: one line on stderr, exit 2, no
# result written.
source [file join [file dirname [info script]] common.tcl]

if {[llength $argv] != 1} { obra::die "usage: tclsh flow/rails.tcl OUTDIR" }
set outdir [lindex $argv 0]
if {![info exists ::env(PYTHON_EXE)] || [string trim $::env(PYTHON_EXE)] eq ""} {
    obra::die "PYTHON_EXE is not set (the Python with the klayout module that runs flow/rails.py)"
}
set py [file join $obra::root flow rails.py]
set gds_tile [file join $obra::root build array16 array16.gds]
set gds_cell [file join $obra::root build bitcell bitcell.gds]
foreach {f how} [list $gds_tile "tclsh flow/layout.tcl gds array16" $gds_cell "tclsh flow/layout.tcl gds bitcell"] {
    if {![file isfile $f]} { obra::die "[obra::relpath $f] is missing (it is made by: $how)" }
}
set tech [file join [obra::pdk_root] ihp-sg13g2 libs.tech magic ihp-sg13g2-extract.tech]
if {![file isfile $tech]} { obra::die "the kit's Magic extraction rules [obra::relpath $tech] are missing" }
set resmod [file join [obra::pdk_root] ihp-sg13g2 libs.tech ngspice models resistors_mod.lib]
if {![file isfile $resmod]} {
    obra::die "the kit's resistor models [obra::relpath $resmod] are missing (subckt Rparasitic's TC1, TC2 scale the wires with temperature)"
}

# ---- the kit's sheet and via resistances: variant -> {Metal<n> ohm/sq ... Via<n> ohm/cut ...}
proc tech_values {path} {
    set vals [dict create]
    set in 0; set all {}; set cur {}
    foreach line [split [obra::read_file $path] \n] {
        set l [string trim $line]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {!$in} { if {$l eq "extract"} { set in 1 }; continue }
        if {$l eq "end"} break
        if {[regexp {^style\s+\S+\s+variants\s+(\S+)$} $l -> vs]} { set all [split $vs ,]; set cur $all; continue }
        if {[regexp {^variants\s+(\S+)$} $l -> vs]} { set cur [expr {$vs eq "*" ? $all : [split $vs ,]}]; continue }
        set key ""
        if {[regexp {^resist\s+\(allm(\d)\)/metal(\d)\s+(\d+)$} $l -> a b v] && $a == $b} { set key Metal$a }
        if {[regexp {^contact\s+via(\d)\s+(\d+)$} $l -> a v]} { set key Via$a }
        if {$key eq ""} continue
        foreach var $cur { dict set vals $var $key [expr {$v / 1000.0}] }
    }
    if {!$in} { obra::die "[obra::relpath $path]: no extract section" }
    return $vals
}
set tv [tech_values $tech]

# ---- the kit's temperature coefficients of its parasitic wire resistor: {TC1 x TC2 y}
# (subckt Rparasitic: its .param statements, continuation lines joined; each must appear once, a number)
proc tc_values {path} {
    set stmts {}
    foreach line [split [obra::read_file $path] \n] {
        if {[regexp {^\s*\+(.*)$} $line -> rest] && [llength $stmts]} { lset stmts end "[lindex $stmts end] $rest"; continue }
        lappend stmts $line
    }
    set in 0; set params ""
    foreach st $stmts {
        set l [string trim $st]
        if {!$in} { if {[regexp -nocase {^\.subckt\s+Rparasitic(\s|$)} $l]} { set in 1 }; continue }
        if {[regexp -nocase {^\.ends} $l]} { set in 2; break }
        if {[regexp -nocase {^\.param\s+(.*)$} $l -> ps]} { append params " " $ps }
    }
    set where "[obra::relpath $path]: subckt Rparasitic (the kit's parasitic wire resistor)"
    if {$in == 0} { obra::die "[obra::relpath $path]: no subckt Rparasitic (the kit's parasitic wire resistor, its TC1 and TC2)" }
    if {$in == 1} { obra::die "$where has no .ends" }
    set tc [dict create]
    foreach k {TC1 TC2} {
        set got [regexp -all -inline -nocase "(?:^|\\s)$k\\s*=\\s*(\[^\\s;\]*)" $params]
        if {![llength $got]} { obra::die "$where has no $k in its .param statements" }
        if {[llength $got] > 2} { obra::die "$where gives $k [expr {[llength $got] / 2}] times" }
        set v [lindex $got 1]
        if {![string is double -strict $v]} { obra::die "$where: $k=\"$v\" is not a number" }
        dict set tc $k $v
    }
    return $tc
}
set tc [tc_values $resmod]

# ---- the wiring of a corner: the one place that says which of the kit's resistances a corner takes, and why
# Every corner takes the kit's HIGH end (extract variants (hrhc), (hrlc)): more wire resistance is the worse
# case for every row the rails feed -- the supply bounce, WL-to-QB, the replayed threshold and no-flip rows --
# at a fast corner as at a slow one (issue 48: the low end at ff / ff_hot and the typical values elsewhere made
# those corners' wires better than the kit allows). The corner's temperature then scales every sheet and via
# value by the kit's coefficients: R(T) = R(27 C) * (1 + TC1*(T-27) + TC2*(T-27)^2) (nominal 27 C, ngspice's
# tnom), so a hot corner's wires are worse and a cold corner's better than at 27 C.
set style high-end
set style_vars {(hrhc) (hrlc)}
proc wiring_factor {corner} {
    global tc
    set dt [expr {[dict get [obra::corner $corner] temp] - 27.0}]
    set f [expr {1.0 + [dict get $tc TC1]*$dt + [dict get $tc TC2]*$dt*$dt}]
    if {!($f > 0)} { obra::die "the wiring's temperature factor at $corner comes out as $f (not positive)" }
    return $f
}

# ---- the measurement
lassign [obra::run $::env(PYTHON_EXE) $py $gds_tile $gds_cell] rc out
if {$rc != 0} {
    set last [lindex [split [string trim $out] \n] end]
    obra::die "flow/rails.py failed (exit $rc): [expr {$last eq "" ? "no output" : $last}]"
}
set num {([0-9]+\.[0-9]+)}
set wires [dict create]; set vias [dict create]; set amps {}; set pitch ""
foreach line [split [string trim $out] \n] {
    if {[regexp "^pitch $num $num\$" $line -> pb pa]} {
        set pitch $pa
    } elseif {[regexp "^amp (SA\\d+) (\\d+) (\[eo\]) $num $num\$" $line -> n c r x1 x2]} {
        lappend amps [list $n $c $r $x1 $x2]
    } elseif {[regexp "^wire (\\w+) (Metal\[1-5\]) $num $num $num $num band (\[01\])\$" $line -> n lay len w sq sqlo band]} {
        if {[dict exists $wires $n]} { obra::die "flow/rails.py printed wire $n twice" }
        dict set wires $n [dict create layer $lay len $len w $w sq $sq sqlo $sqlo band $band]
    } elseif {[regexp {^via (\w+) Via([1-4]) (\d+)$} $line -> n lv cuts]} {
        dict lappend vias $n [list Via$lv $cuts]
    } else {
        obra::die "flow/rails.py printed a line that cannot be parsed: \"$line\""
    }
}
set need_w {vrail_e vrail_o grail_e grail_o vext_e vext_o gext_e gext_o vstrap_e vstrap_o gstrap_e gstrap_o
    vstrap_top vstrap_mid gstrap_top gstrap_mid gstrap_mw gstrap_we gwrail gwext bl_cell wl_cell vss_cell}
foreach n $need_w {
    if {![dict exists $wires $n]} { obra::die "flow/rails.py printed no wire $n" }
    foreach k {len w sq sqlo} {
        if {[dict get $wires $n $k] <= 0} { obra::die "flow/rails.py: wire $n has $k [dict get $wires $n $k] (not positive)" }
    }
}
foreach n {vjunc_e vjunc_o gjunc_e gjunc_o gwjunc gwstack} {
    if {![dict exists $vias $n]} { obra::die "flow/rails.py printed no via cuts for $n" }
    foreach lc [dict get $vias $n] { if {[lindex $lc 1] <= 0} { obra::die "flow/rails.py: $n has [lindex $lc 1] [lindex $lc 0] cuts" } }
}
if {[llength $amps] != 16} { obra::die "flow/rails.py printed [llength $amps] amplifier placements, expected 16" }
if {$pitch eq "" || $pitch <= 0} { obra::die "flow/rails.py printed no amplifier pitch" }

# the values the style uses at 27 C, the same in every variant of the style
set used {}
dict for {n w} $wires { lappend used [dict get $w layer] }
dict for {n lcs} $vias { foreach lc $lcs { lappend used [lindex $lc 0] } }
set used [lsort -unique $used]
set sheet27 [dict create]
foreach key $used {
    set v ""
    foreach var $style_vars {
        if {![dict exists $tv $var $key]} { obra::die "[obra::relpath $tech]: no $key value in extract variant $var" }
        set x [dict get $tv $var $key]
        if {$x <= 0} { obra::die "[obra::relpath $tech]: $key of variant $var is $x" }
        if {$v ne "" && $x != $v} { obra::die "[obra::relpath $tech]: $key differs between the variants [join $style_vars {, }] ($v, $x)" }
        set v $x
    }
    dict set sheet27 $key $v
}
# corner -> {key value}: the values at the corner's temperature
set sheet [dict create]
foreach corner [dict keys $obra::corners] {
    set f [wiring_factor $corner]
    foreach key $used { dict set sheet $corner $key [expr {[dict get $sheet27 $key] * $f}] }
}

# ---- the result of one corner
proc fmt {x} { format %.6g $x }
proc wdesc {n} {
    global wires
    set w [dict get $wires $n]
    set t "[dict get $w layer] [dict get $w len] um x [dict get $w w] um = [dict get $w sq] sq (slices: >= [dict get $w sqlo] sq"
    append t [expr {[dict get $w band] ? "; the narrowest width runs straight over the whole length)" : "; the narrowest width does not run straight over the whole length)"}]
    return $t
}
proc rwire {corner n} {
    global wires sheet
    expr {[dict get $wires $n sq] * [dict get $sheet $corner [dict get $wires $n layer]]}
}
proc rjunc {corner n} {
    global vias sheet
    set r 0.0
    foreach lc [dict get $vias $n] { set r [expr {$r + [dict get $sheet $corner [lindex $lc 0]] / [lindex $lc 1]}] }
    return $r
}
proc jdesc {n} {
    global vias
    join [lmap lc [dict get $vias $n] {expr {"[lindex $lc 1] [lindex $lc 0] cut[expr {[lindex $lc 1] == 1 ? "" : "s"}]"}}] " + "
}

set inputs [list $gds_tile $gds_cell $tech $resmod $py [info script] [file join $obra::root flow common.tcl] \
    [file join $obra::root flow gds_read.py]]
set head [obra::input_lines $inputs]
set rowdesc {}
foreach r {e o} what {"even columns, below the bitlines" "odd columns, flipped, above the bitlines"} {
    set l [lmap a $amps {expr {[lindex $a 2] eq $r ? "[lindex $a 0] x [lindex $a 3]-[lindex $a 4]" : [continue]}}]
    lappend rowdesc "# row $r ($what), from the far end to the strap: [join $l {, }]"
}

set texts [dict create]
foreach corner [dict keys $obra::corners] {
    set temp [dict get [obra::corner $corner] temp]
    set f [wiring_factor $corner]
    set t $head
    append t "# rails corner=$corner style=$style temp=$temp TC1=[dict get $tc TC1] TC2=[dict get $tc TC2] factor=[fmt $f]\n"
    append t "# the wiring of every corner: the kit's high end, more wire resistance being the worse case for every row the rails feed;\n"
    append t "# at 27 C (extract variants [join $style_vars {, }] of [obra::relpath $tech]):"
    foreach key $used { append t " $key [fmt [dict get $sheet27 $key]]" }
    append t " (ohm per square for a metal, ohm per cut for a via);\n"
    append t "# at $temp C, times factor = 1 + TC1*(T-27) + TC2*(T-27)^2 = [fmt $f] (TC1, TC2 of subckt Rparasitic, the kit's parasitic wire resistor,\n"
    append t "# in [obra::relpath $resmod]; nominal 27 C, ngspice's tnom):"
    foreach key $used { append t " $key [fmt [dict get $sheet $corner $key]]" }
    append t "\n"
    append t "# geometry: flow/rails.py on [obra::relpath $gds_tile] and [obra::relpath $gds_cell] (amplifier pitch $pitch um; amplifier abutment boxes, x in um:)\n"
    append t "[join $rowdesc \n]\n"
    append t "# r_*rail is one amplifier pitch of a row's rail; r_*ext_R runs from the right edge of row R's last amplifier to its junction on the strap;\n"
    append t "# r_*strap_R from the tile's pin to row R's junction, the junction's vias included (r_*junc_R); both rows share the strap from the pin to row o's junction (r_*strap_top)\n"
    append t "# the cells' VSS return: each column's VSS Metal2 (r_vss_cell per cell) -> its via stack (r_gwstack) -> the Metal5 strap across the write-driver row\n"
    append t "# (r_gwrail per column pitch, r_gwext from column 15 to the junction) -> its via4 junction (r_gwjunc) on the Metal4 VSS strap, which it splits\n"
    append t "# between row o's and row e's junctions (r_gstrap_mw + r_gstrap_we = r_gstrap_mid)\n"
    set rv [dict create]; set rcm [dict create]
    foreach {k p desc} {v VDD "VDD rail" g VSS "VSS rail"} {
        set re [rwire $corner ${k}rail_e]; set ro [rwire $corner ${k}rail_o]
        dict set rv r_${k}rail [expr {max($re, $ro)}]
        dict set rcm r_${k}rail "$desc, one amplifier pitch: row e [wdesc ${k}rail_e]; row o [wdesc ${k}rail_o]; the larger"
        foreach r {e o} {
            dict set rv r_${k}ext_$r [rwire $corner ${k}ext_$r]
            dict set rcm r_${k}ext_$r "$p rail extension of row $r to the strap: [wdesc ${k}ext_$r]"
            dict set rv r_${k}junc_$r [rjunc $corner ${k}junc_$r]
            dict set rcm r_${k}junc_$r "$p junction of row $r: [jdesc ${k}junc_$r]"
            dict set rv r_${k}strap_$r [expr {[rwire $corner ${k}strap_$r] + [rjunc $corner ${k}junc_$r]}]
            dict set rcm r_${k}strap_$r "$p strap from the pin to row $r's junction: [wdesc ${k}strap_$r] + junction [jdesc ${k}junc_$r]"
        }
        dict set rv r_${k}strap_top [rwire $corner ${k}strap_top]
        dict set rcm r_${k}strap_top "$p strap from the pin to row o's junction, metal only: [wdesc ${k}strap_top]"
        dict set rv r_${k}strap_mid [rwire $corner ${k}strap_mid]
        dict set rcm r_${k}strap_mid "$p strap from row o's junction to row e's, metal only: [wdesc ${k}strap_mid]"
    }
    dict set rv r_gstrap_mw [rwire $corner gstrap_mw]
    dict set rcm r_gstrap_mw "VSS strap from row o's junction to the write-driver strap's junction, metal only: [wdesc gstrap_mw]"
    dict set rv r_gstrap_we [rwire $corner gstrap_we]
    dict set rcm r_gstrap_we "VSS strap from the write-driver strap's junction to row e's junction, metal only: [wdesc gstrap_we]"
    # the strap's two parts at the write-driver junction make up its part between the rows (within the rounding
    # of the squares rails.py prints, 0.5e-4 each)
    set sum [expr {[dict get $rv r_gstrap_mw] + [dict get $rv r_gstrap_we]}]
    set mid [dict get $rv r_gstrap_mid]
    if {abs($sum - $mid) > 1.5e-4 * [dict get $sheet $corner [dict get $wires gstrap_mid layer]]} {
        obra::die "r_gstrap_mw + r_gstrap_we ([fmt $sum]) is not r_gstrap_mid ([fmt $mid]) at $corner: the VSS strap's width differs between its parts at the write-driver junction"
    }
    dict set rv r_gwjunc [rjunc $corner gwjunc]
    dict set rcm r_gwjunc "junction of the write-driver row's VSS strap on the VSS strap: [jdesc gwjunc]"
    dict set rv r_gwrail [rwire $corner gwrail]
    dict set rcm r_gwrail "write-driver row's VSS strap, one column pitch: [wdesc gwrail]"
    dict set rv r_gwext [rwire $corner gwext]
    dict set rcm r_gwext "write-driver row's VSS strap from column 15's via stack to its junction: [wdesc gwext]"
    dict set rv r_gwstack [rjunc $corner gwstack]
    dict set rcm r_gwstack "one column's via stack from its VSS Metal2 to the write-driver row's VSS strap: [jdesc gwstack]"
    dict set rv r_vss_cell [rwire $corner vss_cell]
    dict set rcm r_vss_cell "bitcell VSS Metal2 over the cell height: [wdesc vss_cell]"
    dict set rv r_bl_cell [rwire $corner bl_cell]
    dict set rcm r_bl_cell "bitcell BL over the cell height: [wdesc bl_cell]"
    dict set rv r_wl_cell [rwire $corner wl_cell]
    dict set rcm r_wl_cell "bitcell WL over the cell width: [wdesc wl_cell]"
    foreach k {r_vrail r_grail r_vext_e r_vext_o r_gext_e r_gext_o r_vstrap_e r_vstrap_o r_gstrap_e r_gstrap_o
               r_bl_cell r_wl_cell r_vjunc_e r_vjunc_o r_gjunc_e r_gjunc_o r_vstrap_top r_vstrap_mid r_gstrap_top r_gstrap_mid
               r_gstrap_mw r_gstrap_we r_gwjunc r_gwrail r_gwext r_gwstack r_vss_cell} {
        set v [dict get $rv $k]
        if {!($v > 0)} { obra::die "$k came out as $v at $corner (not positive)" }
        append t "# $k: [dict get $rcm $k]\n$k [fmt $v]\n"
    }
    foreach k $obra::rails_keys {
        if {![dict exists $rv $k] && $k ne "n_amp"} { obra::die "obra::rails_keys (flow/common.tcl) names $k, which flow/rails.tcl does not make" }
    }
    append t "# n_amp: the amplifier placements flow/rails.py found (the bench holds its column count against it)\nn_amp [llength $amps]\n"
    dict set texts $corner $t
}
# (every corner's text made and checked before the first is written: a stop leaves no result)
dict for {corner t} $texts {
    set f [file join $outdir rails_$corner.txt]
    obra::write_atomic $f $t
    puts "rails $corner ($style, x[fmt [wiring_factor $corner]] at [dict get [obra::corner $corner] temp] C): $f"
}
