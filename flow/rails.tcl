#!/usr/bin/env tclsh
# rails.tcl -- the resistances of the drawn wires a bench needs, per corner: the array16 tile's supply
# network to its 16 NSR-SA amplifiers and the bitcell's BL / WL per cell.
#   tclsh flow/rails.tcl OUTDIR   -> OUTDIR/rails_<corner>.txt for every corner of obra's corner table
# The geometry is flow/rails.py's measurement (run with $PYTHON_EXE) on build/array16/array16.gds and
# build/bitcell/bitcell.gds: length, narrowest width and squares of each wire, the via cuts of each
# rail-to-strap junction. The sheet resistances (resist (allmN)/metalN, milliohm per square) and the
# via resistances (contact viaN, milliohm per cut) are read from the kit's Magic extraction rules,
# $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech, in three styles: typical (variant
# "()"), high-end (variants "(hrhc)", "(hrlc)") and low-end (variants "(lrhc)", "(lrlc)"); the high-end
# values serve ss and ss_cold, the low-end values ff and ff_hot, the typical ones every other corner.
# A wire's resistance is its squares (length / narrowest width) times the sheet resistance; a
# junction's is the sum over its cut levels of the via resistance / the cut count.
# Each result starts with "# input PATH MD5" lines (obra::input_lines) for every file read.
# A missing PYTHON_EXE, GDS or kit file, a failing rails.py, a line it prints that cannot be parsed, a
# wire or value missing or not positive: one line on stderr, exit 2, no result written.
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
# style -> {label, the variants that must agree on every value used}
set styles {
    typical  {()}
    high-end {(hrhc) (hrlc)}
    low-end  {(lrhc) (lrlc)}
}
proc style_of {corner} {
    expr {$corner in {ss ss_cold} ? "high-end" : $corner in {ff ff_hot} ? "low-end" : "typical"}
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
    vstrap_top vstrap_mid gstrap_top gstrap_mid bl_cell wl_cell}
foreach n $need_w {
    if {![dict exists $wires $n]} { obra::die "flow/rails.py printed no wire $n" }
    foreach k {len w sq sqlo} {
        if {[dict get $wires $n $k] <= 0} { obra::die "flow/rails.py: wire $n has $k [dict get $wires $n $k] (not positive)" }
    }
}
foreach n {vjunc_e vjunc_o gjunc_e gjunc_o} {
    if {![dict exists $vias $n]} { obra::die "flow/rails.py printed no via cuts for $n" }
    foreach lc [dict get $vias $n] { if {[lindex $lc 1] <= 0} { obra::die "flow/rails.py: $n has [lindex $lc 1] [lindex $lc 0] cuts" } }
}
if {[llength $amps] != 16} { obra::die "flow/rails.py printed [llength $amps] amplifier placements, expected 16" }
if {$pitch eq "" || $pitch <= 0} { obra::die "flow/rails.py printed no amplifier pitch" }

# the values each style uses, the same in every variant of the style
set used {}
dict for {n w} $wires { lappend used [dict get $w layer] }
dict for {n lcs} $vias { foreach lc $lcs { lappend used [lindex $lc 0] } }
set used [lsort -unique $used]
set sheet [dict create]
dict for {st vars} $styles {
    foreach key $used {
        set v ""
        foreach var $vars {
            if {![dict exists $tv $var $key]} { obra::die "[obra::relpath $tech]: no $key value in extract variant $var" }
            set x [dict get $tv $var $key]
            if {$x <= 0} { obra::die "[obra::relpath $tech]: $key of variant $var is $x" }
            if {$v ne "" && $x != $v} { obra::die "[obra::relpath $tech]: $key differs between the variants [join $vars {, }] ($v, $x)" }
            set v $x
        }
        dict set sheet $st $key $v
    }
}

# ---- the result of one style
proc fmt {x} { format %.6g $x }
proc wdesc {n} {
    global wires
    set w [dict get $wires $n]
    set t "[dict get $w layer] [dict get $w len] um x [dict get $w w] um = [dict get $w sq] sq (slices: >= [dict get $w sqlo] sq"
    append t [expr {[dict get $w band] ? "; the narrowest width runs straight over the whole length)" : "; the narrowest width does not run straight over the whole length)"}]
    return $t
}
proc rwire {st n} {
    global wires sheet
    expr {[dict get $wires $n sq] * [dict get $sheet $st [dict get $wires $n layer]]}
}
proc rjunc {st n} {
    global vias sheet
    set r 0.0
    foreach lc [dict get $vias $n] { set r [expr {$r + [dict get $sheet $st [lindex $lc 0]] / [lindex $lc 1]}] }
    return $r
}
proc jdesc {n} {
    global vias
    join [lmap lc [dict get $vias $n] {expr {"[lindex $lc 1] [lindex $lc 0] cut[expr {[lindex $lc 1] == 1 ? "" : "s"}]"}}] " + "
}

set inputs [list $gds_tile $gds_cell $tech $py [info script] [file join $obra::root flow common.tcl] \
    [file join $obra::root flow gds_read.py]]
set head [obra::input_lines $inputs]
set rowdesc {}
foreach r {e o} what {"even columns, below the bitlines" "odd columns, flipped, above the bitlines"} {
    set l [lmap a $amps {expr {[lindex $a 2] eq $r ? "[lindex $a 0] x [lindex $a 3]-[lindex $a 4]" : [continue]}}]
    lappend rowdesc "# row $r ($what), from the far end to the strap: [join $l {, }]"
}

foreach corner [dict keys $obra::corners] {
    set st [style_of $corner]
    set vars [dict get $styles $st]
    set t $head
    append t "# rails corner=$corner style=$st (extract variant[expr {[llength $vars] > 1 ? "s" : ""}] [join $vars {, }] of [obra::relpath $tech]):"
    foreach key $used { append t " $key [fmt [dict get $sheet $st $key]]" }
    append t " (ohm per square for a metal, ohm per cut for a via)\n"
    append t "# geometry: flow/rails.py on [obra::relpath $gds_tile] and [obra::relpath $gds_cell] (amplifier pitch $pitch um; amplifier abutment boxes, x in um:)\n"
    append t "[join $rowdesc \n]\n"
    append t "# r_*rail is one amplifier pitch of a row's rail; r_*ext_R runs from the right edge of row R's last amplifier to its junction on the strap;\n"
    append t "# r_*strap_R from the tile's pin to row R's junction, the junction's vias included (r_*junc_R); both rows share the strap from the pin to row o's junction (r_*strap_top)\n"
    set rv [dict create]; set rcm [dict create]
    foreach {k p desc} {v VDD "VDD rail" g VSS "VSS rail"} {
        set re [rwire $st ${k}rail_e]; set ro [rwire $st ${k}rail_o]
        dict set rv r_${k}rail [expr {max($re, $ro)}]
        dict set rcm r_${k}rail "$desc, one amplifier pitch: row e [wdesc ${k}rail_e]; row o [wdesc ${k}rail_o]; the larger"
        foreach r {e o} {
            dict set rv r_${k}ext_$r [rwire $st ${k}ext_$r]
            dict set rcm r_${k}ext_$r "$p rail extension of row $r to the strap: [wdesc ${k}ext_$r]"
            dict set rv r_${k}junc_$r [rjunc $st ${k}junc_$r]
            dict set rcm r_${k}junc_$r "$p junction of row $r: [jdesc ${k}junc_$r]"
            dict set rv r_${k}strap_$r [expr {[rwire $st ${k}strap_$r] + [rjunc $st ${k}junc_$r]}]
            dict set rcm r_${k}strap_$r "$p strap from the pin to row $r's junction: [wdesc ${k}strap_$r] + junction [jdesc ${k}junc_$r]"
        }
        dict set rv r_${k}strap_top [rwire $st ${k}strap_top]
        dict set rcm r_${k}strap_top "$p strap from the pin to row o's junction, metal only: [wdesc ${k}strap_top]"
        dict set rv r_${k}strap_mid [rwire $st ${k}strap_mid]
        dict set rcm r_${k}strap_mid "$p strap from row o's junction to row e's, metal only: [wdesc ${k}strap_mid]"
    }
    dict set rv r_bl_cell [rwire $st bl_cell]
    dict set rcm r_bl_cell "bitcell BL over the cell height: [wdesc bl_cell]"
    dict set rv r_wl_cell [rwire $st wl_cell]
    dict set rcm r_wl_cell "bitcell WL over the cell width: [wdesc wl_cell]"
    foreach k {r_vrail r_grail r_vext_e r_vext_o r_gext_e r_gext_o r_vstrap_e r_vstrap_o r_gstrap_e r_gstrap_o
               r_bl_cell r_wl_cell r_vjunc_e r_vjunc_o r_gjunc_e r_gjunc_o r_vstrap_top r_vstrap_mid r_gstrap_top r_gstrap_mid} {
        set v [dict get $rv $k]
        if {!($v > 0)} { obra::die "$k came out as $v at $corner (not positive)" }
        append t "# $k: [dict get $rcm $k]\n$k [fmt $v]\n"
    }
    set f [file join $outdir rails_$corner.txt]
    obra::write_atomic $f $t
    puts "rails $corner ($st): $f"
}
