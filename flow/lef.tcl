#!/usr/bin/env tclsh
# lef.tcl ?-out DIR? CELL... -- abstract views: Magic `lef write` of each cell's layout
# (build/CELL/CELL.mag, from `tclsh flow/layout.tcl gds CELL`) into views/lef/CELL.lef (-out DIR:
# DIR/CELL.lef instead), pin directions set from the port-name classes (obra::port_direction).
# Every cell is written by Magic into its build folder first; only when all of them succeeded are the
# views moved into place: a missing layout or a failed Magic run stops with one line (exit 2) and
# leaves every view as it was.
source [file join [file dirname [info script]] common.tcl]
set usage "usage: lef.tcl ?-out DIR? CELL..."
set outdir [file join $obra::root views lef]
if {[lindex $argv 0] eq "-out"} {
    if {[llength $argv] < 2} { obra::die $usage }
    set outdir [file normalize [lindex $argv 1]]; set argv [lrange $argv 2 end]
}
if {![llength $argv]} { obra::die $usage }
foreach cell $argv { if {[string match -* $cell]} { obra::die "$usage (unknown option '$cell')" } }
set rc [file join [obra::pdk_root] ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
set out {}
foreach cell $argv {
    set bld [file join $obra::root build $cell]
    if {![file exists [file join $bld $cell.mag]]} { obra::die "build/$cell/$cell.mag missing (run: make pex, or tclsh flow/layout.tcl gds $cell)" }
    # Magic runs on a copy of the layout in a folder of this run's own (build/CELL/lef_<pid>), never beside the
    # committed view: a Magic of another step (a planted fault loading the tile) may hold build/CELL/CELL.mag
    # locked, and Magic then opens it read-only and writes its LEF without the header
    set run [file join $bld lef_[pid]]
    file delete -force $run; file mkdir $run
    # (a tile's subcells too, each copied beside it and named without its folder)
    set mag [obra::read_file [file join $bld $cell.mag]]
    foreach {- sub dir} [regexp -all -inline -line {^use\s+(\S+)\s+\S+\s+(\S+)\s*$} $mag] {
        if {![file exists [file join $run $sub.mag]]} { file copy [file join $bld $dir $sub.mag] $run }
    }
    obra::write_atomic [file join $run $cell.mag] [regsub -all -line {^(use\s+\S+\s+\S+)\s+\S+\s*$} $mag {\1}]
    set raw [file join $run lef_write.lef]
    set scr [file join $run magic_lef.tcl]
    set log [file join $bld lef.log]
    obra::write_atomic $scr "cd [list $run]\nload $cell\nselect top cell\nlef write [list $raw] -hide\nquit -noprompt\n"
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $scr < /dev/null >& $log} e]} {
        file delete -force $run
        obra::die "magic lef write of $cell failed (see build/$cell/lef.log)"
    }
    if {[regexp -line {^File <[^>]*> is already locked.*read-only} [obra::read_file $log] hit]} {
        file delete -force $run
        obra::die "magic opened a layout of $cell read-only ('$hit', build/$cell/lef.log): its LEF is not written"
    }
    if {![file exists $raw] || [file size $raw] == 0} { file delete -force $run; obra::die "no LEF written for $cell (see build/$cell/lef.log)" }
    set lef [obra::read_file $raw]
    file delete -force $run
    if {![regexp -line "^MACRO $cell\$" $lef] || ![regexp -line "^END $cell\$" $lef]} { obra::die "Magic's LEF of $cell has no complete MACRO $cell (see build/$cell/lef.log)" }
    # Magic writes every pin INOUT: set each signal pin's DIRECTION from its name class
    set o {}; set pin ""
    foreach line [split $lef \n] {
        if {[regexp {^\s*PIN\s+(\S+)} $line -> pin]} {}
        if {$pin ne "" && [regexp {^(\s*)DIRECTION\s+\S+\s*;} $line -> ind]} {
            set line "${ind}DIRECTION [obra::lef_direction $pin] ;"
        }
        if {[regexp {^\s*END\s+(\S+)} $line -> e] && $e eq $pin} { set pin "" }
        lappend o $line
    }
    dict set out $cell [join $o \n]
}
# every cell written: now the views (each through a temporary file and a rename)
file mkdir $outdir
dict for {cell text} $out {
    obra::write_atomic [file join $outdir $cell.lef] $text
    puts "lef $cell: [obra::relpath [file join $outdir $cell.lef]]"
}
