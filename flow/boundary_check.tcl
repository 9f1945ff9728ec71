#!/usr/bin/env tclsh
# boundary_check.tcl ?-dir DIR? ?-lef DIR? CELL... -- the abutment box of each laid-out cell is one box,
# the same wherever it is read:
#   - every cell of the GDS (build/CELL/CELL.gds; DIR/CELL.gds with -dir, e.g. a planted copy: the other
#     cells it refers to are still read from build/) has one box on prBoundary 189/0, equal
#     to its 189/4 box (what Magic writes for its FIXED_BBOX);
#   - the top cell's 189/0 box = the FIXED_BBOX of build/CELL/CELL.mag = the LEF SIZE box (views/lef/CELL.lef,
#     or -lef DIR; the box starts at -ORIGIN);
#   - a subcell that is itself a laid-out cell (the leaves inside array16.gds) has the 189/0 box of its own GDS;
#   - the cells sit on the bitcell's column pitch: bitcell, precharge, wdrv, bitcell8t, rblpre one column wide,
#     nsrsa and latchsa two;
#   - a cell built from others (array16) places them at that pitch: no two placed boxes overlap, and the
#     placements of one cell in a row (a column) follow each other at its box width (height).
# Prints "ok" or one line per finding (exit 1); bad input stops with one line (exit 2).
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] boundary_lib.tcl]
source [file join [file dirname [info script]] lef_lib.tcl]
set gdir ""; set ldir [file join $obra::root views lef]
while {[string match -* [lindex $argv 0]]} {
    switch -- [lindex $argv 0] {
        -dir { set gdir [file normalize [lindex $argv 1]] }
        -lef { set ldir [file normalize [lindex $argv 1]] }
        default { obra::die "unknown option [lindex $argv 0] (usage: boundary_check.tcl ?-dir DIR? ?-lef DIR? CELL...)" }
    }
    if {[llength $argv] < 2} { obra::die "[lindex $argv 0] needs a folder" }
    set argv [lrange $argv 2 end]
}
if {![llength $argv]} { obra::die "usage: boundary_check.tcl ?-dir DIR? ?-lef DIR? CELL..." }
# column pitch of each cell in bitcell widths
set columns {bitcell 1 precharge 1 wdrv 1 bitcell8t 1 rblpre 1 nsrsa 2 latchsa 2}

# the GDS of CELL: DIR/CELL.gds for a CELL named on the command line with -dir DIR, else build/CELL/CELL.gds
proc gds_of {cell} {
    global gdir argv
    if {$gdir ne "" && $cell in $argv} { return [file join $gdir $cell.gds] }
    file join $obra::root build $cell $cell.gds
}
# LEF SIZE box of CELL {x1 y1 x2 y2} (at -ORIGIN), or a finding text
proc lef_box {cell} {
    global ldir
    set f [file join $ldir $cell.lef]
    if {![file exists $f]} { return "[obra::relpath $f] missing" }
    set box [dict get [obra::lef_read [obra::read_file $f]] box]
    if {![llength $box]} { return "no SIZE in [obra::relpath $f]" }
    return $box
}
# the one 189/0 box of cell C of measure M, or a finding text
proc pr_box {m c where} {
    set d [dict get $m cells $c]
    set b0 [dict get $d box0]
    if {[llength $b0] != 1 || [dict get $d poly0]} {
        return "$where: cell $c has [expr {[llength $b0] + [dict get $d poly0]}] shape(s) on prBoundary 189/0, want one box"
    }
    return [lindex $b0 0]
}
proc isbox {b} { expr {[llength $b] == 4 && [string is double -strict [lindex $b 0]]} }

set bad {}
set own [dict create]   ;# laid-out cell -> its 189/0 box (from its own GDS)
set meas [dict create]
foreach cell $argv {
    set gds [gds_of $cell]
    if {![file exists $gds]} { lappend bad "$cell: [obra::relpath $gds] missing (run: tclsh flow/layout.tcl gds $cell)"; continue }
    set m [obra::gds_measure $gds]
    dict set meas $cell $m
    set where [obra::relpath $gds]
    if {![dict exists $m cells $cell]} { lappend bad "$cell: $where has no cell $cell"; continue }
    # every cell of the GDS: one 189/0 box = its 189/4 box
    dict for {c d} [dict get $m cells] {
        set b [pr_box $m $c $where]
        if {![isbox $b]} { lappend bad "$cell: $b"; continue }
        set b4 [dict get $d box4]
        if {[llength $b4] != 1} { lappend bad "$cell: $where: cell $c has [llength $b4] box(es) on 189/4 (Magic FIXED_BBOX), want one"; continue }
        if {![obra::box_eq $b [lindex $b4 0]]} { lappend bad "$cell: $where: cell $c prBoundary 189/0 [obra::box_fmt $b] != 189/4 [obra::box_fmt [lindex $b4 0]]" }
    }
    set b [pr_box $m $cell $where]
    if {![isbox $b]} continue
    dict set own $cell $b
    set fb [obra::mag_box [file join $obra::root build $cell $cell.mag]]
    if {![llength $fb]} { lappend bad "$cell: build/$cell/$cell.mag has no FIXED_BBOX" } \
    elseif {![obra::box_eq $b $fb]} { lappend bad "$cell: prBoundary 189/0 [obra::box_fmt $b] of $where != FIXED_BBOX [obra::box_fmt $fb] of build/$cell/$cell.mag" }
    set lb [lef_box $cell]
    if {![isbox $lb]} { lappend bad "$cell: $lb" } \
    elseif {![obra::box_eq $b $lb]} { lappend bad "$cell: prBoundary 189/0 [obra::box_fmt $b] of $where != LEF SIZE box [obra::box_fmt $lb] of [obra::relpath [file join $ldir $cell.lef]]" }
}

# subcells that are laid-out cells: the box of their own GDS; the column pitch
set P ""
if {[dict exists $own bitcell]} { set P [obra::box_w [dict get $own bitcell]] } \
elseif {[file exists [gds_of bitcell]]} {
    set b [pr_box [obra::gds_measure [gds_of bitcell]] bitcell [obra::relpath [gds_of bitcell]]]
    if {[isbox $b]} { set P [obra::box_w $b] }
}
dict for {cell m} $meas {
    dict for {c d} [dict get $m cells] {
        if {$c eq $cell || ![file exists [file join $obra::root cells $c ${c}_layout.tcl]]} continue
        if {![dict exists $own $c]} {
            set g [gds_of $c]
            if {![file exists $g]} { lappend bad "$cell: subcell $c: [obra::relpath $g] missing"; continue }
            set b [pr_box [obra::gds_measure $g] $c [obra::relpath $g]]
            if {![isbox $b]} { lappend bad "$cell: $b"; continue }
            dict set own $c $b
        }
        set b [pr_box $m $c [obra::relpath [gds_of $cell]]]
        if {[isbox $b] && ![obra::box_eq $b [dict get $own $c]]} {
            lappend bad "$cell: subcell $c prBoundary 189/0 [obra::box_fmt $b] != [obra::box_fmt [dict get $own $c]] of [obra::relpath [gds_of $c]]"
        }
    }
}
if {$P eq ""} { lappend bad "no bitcell abutment box: the column pitch is not checked" } else {
    dict for {c b} $own {
        if {![dict exists $columns $c]} continue
        set want [expr {[dict get $columns $c] * $P}]
        if {abs([obra::box_w $b] - $want) > 0.0005} {
            lappend bad "$c: box width [format %.3f [obra::box_w $b]] um, want [dict get $columns $c] x bitcell width $P = [format %.3f $want] um"
        }
    }
}

# placements: no overlap; one cell's placements in a row / a column abut at its box width / height
dict for {cell m} $meas {
    set pl [lsearch -all -inline -index 0 -exact [dict get $m insts] $cell]
    if {![llength $pl]} continue
    set n [llength $pl]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $pl $i] - ci ti bi
        if {![isbox $bi]} { lappend bad "$cell: placement of $ci without an abutment box"; continue }
        lassign $bi x1 y1 x2 y2
        for {set j [expr {$i+1}]} {$j < $n} {incr j} {
            lassign [lindex $pl $j] - cj tj bj
            if {![isbox $bj]} continue
            lassign $bj a1 b1 a2 b2
            if {min($x2,$a2) - max($x1,$a1) > 0.0005 && min($y2,$b2) - max($y1,$b1) > 0.0005} {
                lappend bad "$cell: placed boxes overlap: $ci at [obra::box_fmt $bi] and $cj at [obra::box_fmt $bj]"
            }
        }
    }
    foreach c [lsort -unique [lmap p $pl {lindex $p 1}]] {
        set boxes [lmap p $pl { expr {[lindex $p 1] eq $c && [isbox [lindex $p 3]] ? [lindex $p 3] : [continue]} }]
        set rows [dict create]; set cols [dict create]
        foreach b $boxes {
            dict lappend rows [format "%.3f %.3f" [lindex $b 1] [lindex $b 3]] $b
            dict lappend cols [format "%.3f %.3f" [lindex $b 0] [lindex $b 2]] $b
        }
        foreach {grp i0 what} [list $rows 0 "row y" $cols 1 "column x"] {
            dict for {k bs} $grp {
                set bs [lsort -real -index $i0 $bs]
                for {set i 1} {$i < [llength $bs]} {incr i} {
                    set a [lindex $bs [expr {$i-1}]]; set b [lindex $bs $i]
                    set step [expr {[lindex $b $i0] - [lindex $a $i0]}]
                    set size [expr {$i0 == 0 ? [obra::box_w $a] : [obra::box_h $a]}]
                    if {abs($step - $size) > 0.0005} {
                        lappend bad "$cell: $c placed in $what [lindex $k 0]..[lindex $k 1] at [format %.3f [lindex $a $i0]] and [format %.3f [lindex $b $i0]]: step [format %.3f $step] um, box [expr {$i0 == 0 ? "width" : "height"}] [format %.3f $size] um"
                    }
                }
            }
        }
    }
}
if {[llength $bad]} { puts [join $bad \n]; exit 1 }
puts ok
