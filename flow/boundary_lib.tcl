# boundary_lib.tcl -- the abutment box (prBoundary 189/0) and the drawn extent of a GDS, through
# flow/boundary.py (KLayout batch). Sourced by flow/layout.tcl, flow/layout_report.tcl,
# flow/boundary_check.tcl (after common.tcl).

# Run flow/boundary.py with the -rd settings ARGS; returns its output. A failure stops with one line.
proc obra::boundary_py {args} {
    variable root
    set rd {}
    foreach a $args { lappend rd -rd $a }
    if {[catch {exec klayout -b -r [file join $root flow boundary.py] {*}$rd < /dev/null 2>@1} out]} {
        set l [lsearch -inline -regexp [split $out \n] {^error: }]
        if {$l eq ""} { set l [lindex [split $out \n] 0] }
        obra::die "flow/boundary.py: [regsub {^error: } $l {}]"
    }
    return $out
}

# Every cell of GDS (rewritten in place) gets one 189/0 box = its 189/4 box (Magic FIXED_BBOX).
proc obra::boundary_add {gds} {
    set tmp $gds.boundary[pid].gds
    file delete -force $tmp
    obra::boundary_py mode=add in=$gds out=$tmp
    if {![file exists $tmp]} { obra::die "flow/boundary.py wrote no $tmp" }
    file rename -force $tmp $gds
}

# Boxes of GDS in um: dict with
#   cells  name -> dict {top 0|1  box0 {{x1 y1 x2 y2}...}  poly0 N  box4 {{...}...}  drawn {x1 y1 x2 y2}|{}}
#   insts  list of {parent child trans {box} {drawn}} (the child's abutment box and drawn extent as placed)
# drawn = the extent over every layer but 189 (prBoundary), subcells included.
proc obra::gds_measure {gds} {
    if {![file exists $gds]} { obra::die "[obra::relpath $gds] missing" }
    set cells [dict create]; set insts {}
    foreach line [split [obra::boundary_py mode=measure in=$gds] \n] {
        set t [regexp -all -inline {\S+} $line]
        switch -- [lindex $t 0] {
            CELL  { dict set cells [lindex $t 1] [dict create top [lindex $t 2] box0 {} poly0 0 box4 {} drawn {}] }
            BOX0  { dict update cells [lindex $t 1] c { dict lappend c box0 [lrange $t 2 5] } }
            POLY0 { dict update cells [lindex $t 1] c { dict incr c poly0 } }
            BOX4  { dict update cells [lindex $t 1] c { dict lappend c box4 [lrange $t 2 5] } }
            DRAWN { dict update cells [lindex $t 1] c { dict set c drawn [expr {[lindex $t 2] eq "none" ? {} : [lrange $t 2 5]}] } }
            INST  { lappend insts [list [lindex $t 1] [lindex $t 2] [lindex $t 3] [lrange $t 4 7] [lrange $t 8 11]] }
        }
    }
    if {![dict size $cells]} { obra::die "flow/boundary.py found no cell in [obra::relpath $gds]" }
    return [dict create cells $cells insts $insts]
}

# The top cell's name in a measure dict (one top cell, else stop).
proc obra::gds_top {m} {
    set tops [lmap {n c} [dict get $m cells] { expr {[dict get $c top] ? $n : [continue]} }]
    if {[llength $tops] != 1} { obra::die "GDS with [llength $tops] top cells ($tops), want one" }
    return [lindex $tops 0]
}

# The FIXED_BBOX (abutment box) of the Magic layout MAG in um, {} if it sets none.
proc obra::mag_box {mag} {
    if {![file exists $mag]} { obra::die "[obra::relpath $mag] missing (run: tclsh flow/layout.tcl gds [file rootname [file tail $mag]])" }
    set t [obra::read_file $mag]
    if {![regexp -line {^magscale (\d+) (\d+)} $t -> a b]} { set a 1; set b 1 }
    if {![regexp -line {^string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} $t -> x1 y1 x2 y2]} { return {} }
    lmap v [list $x1 $y1 $x2 $y2] { expr {$v * 0.01 * $a / $b} }
}

# Width, height of a box {x1 y1 x2 y2}; two boxes equal within 0.5 nm; bbox of a list of boxes.
proc obra::box_w {b} { expr {[lindex $b 2] - [lindex $b 0]} }
proc obra::box_h {b} { expr {[lindex $b 3] - [lindex $b 1]} }
proc obra::box_eq {a b} {
    foreach u $a v $b { if {$u eq "" || $v eq "" || abs($u - $v) > 0.0005} { return 0 } }
    return 1
}
proc obra::box_union {boxes} {
    lassign [lindex $boxes 0] x1 y1 x2 y2
    foreach b $boxes {
        lassign $b a1 b1 a2 b2
        set x1 [expr {min($x1,$a1)}]; set y1 [expr {min($y1,$b1)}]
        set x2 [expr {max($x2,$a2)}]; set y2 [expr {max($y2,$b2)}]
    }
    list $x1 $y1 $x2 $y2
}
proc obra::box_fmt {b} { join [lmap v $b {format %.3f $v}] " " }
