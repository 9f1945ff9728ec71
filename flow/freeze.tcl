#!/usr/bin/env tclsh
# freeze.tcl ?-by TARGET? OUT FILE... -- commit results that make test does not run for time (the Monte
# Carlo and 8T rows at the extra corners, made by make xcorners; the 40-sample MC, the array pattern and
# the long second simulations, made by make held: -by held): each FILE (build/results/X.txt,
# build/results_post/X.txt or build/xcheck/X.txt) is copied to OUT/results/X.txt, OUT/results_post/X.txt
# or OUT/xcheck/X.txt with its
# "# input" lines replaced by the committed sources it was made from (the deck, the netlists, the
# layout scripts behind an extraction, the flow scripts, and recursively the sources of every result
# it took a figure from, and the kit's model files, named from $PDK_ROOT), each with its md5. spec/check.tcl -committed OUT reads them where a figure
# was not run, and refuses one (exit 2, stale) once any of those sources changed: CI then asks for
# make xcorners again (flow/hold.tcl, for make test's build step, likewise: make held). The run time is
# left out of the copy (the same figures give the same file). A Monte Carlo result carries its samples, as
# "# sample I ..." lines (its runner's .samples file): make test's short form is held against them.
# Stops with one line (exit 2) on a missing or stale FILE, or an input whose sources it does not know.
source [file join [file dirname [info script]] held_lib.tcl]
set by xcorners
if {[lindex $argv 0] eq "-by"} { set by [lindex $argv 1]; set argv [lrange $argv 2 end] }
if {$by ni {xcorners held} || [llength $argv] < 2} { obra::die "usage: freeze.tcl ?-by xcorners|held? OUT FILE..." }
set files [lassign $argv out]
set root $obra::root
# the scripts of the layout flow an extraction comes from (flow/layout.tcl and what it sources and runs;
# flow/common.tcl every result names already)
set layout_flow {flow/layout.tcl flow/magic_lib.tcl flow/signoff_lib.tcl flow/boundary_lib.tcl flow/lef_lib.tcl flow/boundary.py}

# the committed sources behind PATH (relative to the project root), as a list of relative paths
proc sources {p} {
    global root layout_flow memo
    if {[info exists memo($p)]} { return $memo($p) }
    set full [obra::input_path $p]
    if {![string match build/* $p]} {
        if {$full eq "" || ![file exists $full]} { obra::die "input $p is missing" }
        return [set memo($p) [list $p]]
    }
    if {![file exists $full]} { obra::die "input $p is missing (build it first)" }
    set src {}
    if {[regexp {^build/(\w+)/(\w+)(?:_pex\.spice|\.mag|\.gds)$} $p -> dir cell] && $dir eq $cell} {
        # an extraction or a layout (flow/tile_blcap.tcl reads the bitcell's, flow/rails.tcl the GDS of the tile
        # and the bitcell): its cell's schematic and layout
        # script (a tiled cell: every leaf's too) and the flow
        set cells [list $cell]
        if {![file exists [file join $root cells $cell ${cell}_layout.tcl]]} { obra::die "no layout script for $p" }
        # a tiled cell (its netlist generated, cells/CELL/gen_CELL.tcl): every leaf layout is a source too
        if {[file exists [file join $root cells $cell gen_$cell.tcl]]} {
            lappend src cells/$cell/gen_$cell.tcl
            foreach l [glob -nocomplain -directory [file join $root cells] */*_layout.tcl] { lappend cells [file tail [file dirname $l]] }
        }
        foreach c [lsort -unique $cells] {
            foreach f [list cells/$c/$c.spice cells/$c/${c}_layout.tcl] { if {[file exists [file join $root $f]]} { lappend src $f } }
        }
        lappend src {*}$layout_flow
        foreach f $src {
            if {[file mtime [file join $root $f]] > [file mtime $full]} { obra::die "$p is older than $f (make pex)" }
        }
    } else {
        # a result of the flow: the sources of each input it names (and it must be fresh)
        set bad [obra::stale_inputs $full]
        if {$bad ne ""} { obra::die "$p is stale: $bad" }
        set ins [regexp -all -inline -line {^# input (\S+) \S+$} [obra::read_file $full]]
        if {![llength $ins]} { obra::die "no known sources for $p (it names no input)" }
        foreach {- i} $ins { lappend src {*}[sources $i] }
    }
    return [set memo($p) [lsort -unique $src]]
}

set n 0
foreach f $files {
    set p [obra::relpath $f]
    if {![regexp {^build/(results|results_post|results_v2|xcheck)/([^/]+\.txt)$} $p -> sub name]} { obra::die "$f is not a result under build/results, build/results_post, build/results_v2 or build/xcheck" }
    if {![file exists [file join $root $p]]} { obra::die "$p missing (make $by)" }
    set t [obra::read_file [file join $root $p]]
    set src [sources $p]
    set head [lindex [split $t \n] 0]
    if {![string match "# *" $head]} { obra::die "$p has no header line" }
    regsub { time_s=\S+} $head "" head
    set o "$head\n# committed by flow/freeze.tcl from $p (make $by); inputs: the sources it was made from\n"
    # the input lines in the order of the names they write (obra::input_lines sorts by this machine's full paths,
    # so a clone that lies before or after $PDK_ROOT would order the kit's files otherwise): the copy is the same
    # wherever the project was cloned
    append o [join [lsort [split [string trimright [obra::input_lines [lmap s $src {obra::input_path $s}]] \n] \n]] \n] \n
    foreach line [split $t \n] { if {$line ne "" && ![string match "#*" $line]} { append o "$line\n" } }
    # a Monte Carlo result (mismatch=1 with samples) carries its samples as "# sample I ..." lines, from the
    # .samples file its runner wrote beside it (flow/bench.tcl, flow/xcheck.tcl): make test's short form draws
    # the first of them again (flow/held_short.tcl); one without them, or with another count, stops the freeze
    if {$by eq "held" && [regexp {^# (xcheck )?\S+ corner=\S+ .*mismatch=1 } "$head "] && [regexp -line {^nsamp (\S+)$} $t -> ns] && $ns > 0} {
        # (a held copy make test's build step left in build/, flow/hold.tcl, carries its samples itself)
        lassign [obra::result_samples [file join $root $p]] sf sl
        if {$sf eq ""} { obra::die "$p is a Monte Carlo result without its samples ($p.samples): re-run its bench" }
        if {[llength $sl] != $ns} { obra::die "[obra::relpath $sf] holds [llength $sl] samples, $p says nsamp $ns" }
        foreach line $sl { append o "# sample $line\n" }
    }
    obra::write_atomic [file join $out $sub $name] $o
    incr n
}
puts "freeze: $n results -> [obra::relpath $out]"
