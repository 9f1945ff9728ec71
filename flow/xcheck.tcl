#!/usr/bin/env tclsh
# xcheck.tcl -- the runner of the SECOND bench family (benches/xcheck_*.cir): the independent
# simulations that every reported figure and every Liberty entry type is held against
# (tests/xcheck.tcl). It shares nothing with the runner of the benches that make the figures
# (flow/bench.tcl, flow/ngspice.tcl): not the corner table (it reads the corner rows of
# spec/table.tcl), not the protocol times (a deck gets them as -param, from the Liberty or the
# spec), not the setup include, not the result format. It shares the cell netlists and the kit.
#
# usage: tclsh flow/xcheck.tcl DECK CORNER -out FILE ?-net pre|post? ?-tag T? ?-mismatch 0|1? ?-param NAME=VALUE ...?
#   -mismatch 1 reads the kit's _mismatch sections (the deck draws its samples: setseed from a -param)
#   DECK    benches/xcheck_<what>.cir. Its header declares
#             * xcheck cells: NAME ...      the subckts it instantiates (bitcell nsrsa precharge wdrv
#                                           latchsa sastrobe bitcell8t rblpre, or array16: the tile)
#             * xcheck budget: points=P     the most points any one analysis may take (4x the most seen)
#             * xcheck defaults: NAME=VALUE ...  (optional) parameters the deck defines when no -param gives them
#           and it prints its figures as lines "XC name value" (a number). After every "reset" (which
#           drops ngspice's stop) the next line re-arms it: "stop after $xc_points".
#   CORNER  a corner row of spec/table.tcl (corner NAME {mos .. cap .. temp .. vdd ..})
#   -net    pre: the schematics cells/<c>/<c>.spice; post (default): the extractions
#           build/<c>/<c>_pex.spice (array16: the extracted tile build/array16/array16_pex.spice)
# The deck sees .param and .csparam vdd (the corner's supply) and every -param (and every default no -param gave).
# The run folder build/xcheck/runs/<deck>_<corner>_<net>[_<tag>] is this run's alone; ngspice runs
# single-threaded, bounded by counts: the budget (stop after P points per analysis: an analysis cut at P
# fails the run) and its Newton limits (itl1/itl2/itl4). An ngspice error, a missing figure, a figure
# that is not a finite number: one line on stderr, exit 2, no result written.
# The result FILE: "# xcheck DECK corner=C net=N params=..." , "# input PATH MD5" lines (deck, runner,
# spec table, netlists, kit models), then "name value" lines. A deck that prints per-sample lines "SAMPLE i ..."
# (a Monte Carlo deck) also gets FILE.samples: "# DECK corner=C seed=S", then what follows SAMPLE, a line per
# sample, in the log's order. FILE and FILE.samples are removed before the run: a failed run leaves neither.
source [file join [file dirname [info script]] common.tcl]
set root $obra::root

proc usage {} { obra::die "usage: xcheck.tcl DECK CORNER -out FILE ?-net pre|post? ?-tag T? ?-mismatch 0|1? ?-param NAME=VALUE ...?" }
if {[llength $argv] < 2} usage
lassign $argv deck corner
set out ""; set net post; set tag ""; set params {}; set mm 0
foreach {k v} [lrange $argv 2 end] {
    switch -- $k {
        -out   { set out $v }
        -net   { set net $v }
        -tag   { set tag $v }
        -mismatch { if {$v ni {0 1}} { obra::die "xcheck: -mismatch '$v' is neither 0 nor 1" }; set mm $v }
        -param {
            if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $v -> pn pv]} { obra::die "xcheck: -param '$v' is not NAME=VALUE" }
            dict set params $pn $pv
        }
        default usage
    }
}
if {$out eq ""} usage
# a result (and its samples) is removed before anything else: a failed run leaves none, never an old one
file delete -force $out $out.samples
if {$net ni {pre post}} { obra::die "xcheck: -net '$net' is neither pre nor post" }
if {![file readable $deck]} { obra::die "xcheck: deck $deck not found" }
set deck [file normalize $deck]
set text [obra::read_file $deck]

# ---- the corner, from the spec's corner rows ---------------------------------------------------
set xc_corners {}
namespace eval xcspec {
    proc row {args} {}
    proc corner {name body} { dict set ::xc_corners $name $body }
}
set spec [file join $root spec table.tcl]
if {[catch {namespace eval xcspec [list source $spec]} err]} { obra::die "xcheck: spec/table.tcl: $err" }
if {![dict exists $xc_corners $corner]} {
    obra::die "xcheck: unknown corner '$corner' (spec/table.tcl corner rows: [join [dict keys $xc_corners] {, }])"
}
set cd [dict get $xc_corners $corner]
foreach k {mos cap temp vdd} { if {![dict exists $cd $k]} { obra::die "xcheck: spec/table.tcl corner $corner has no $k" } }

# ---- the deck's declarations -------------------------------------------------------------------
if {![regexp -line {^\*\s*xcheck cells:\s*(.+)$} $text -> cells]} { obra::die "xcheck: [obra::relpath $deck] declares no '* xcheck cells: ...' line" }
if {![regexp -line {^\*\s*xcheck budget:\s*points=(\d+)\s*$} $text -> points] || $points < 1} {
    obra::die "xcheck: [obra::relpath $deck] declares no '* xcheck budget: points=P' line"
}
foreach {- dl} [regexp -all -inline -line {^\*\s*xcheck defaults:(.*)$} $text] {
    foreach a [regexp -all -inline {\S+} $dl] {
        if {![regexp {^([A-Za-z_]\w*)=(\S+)$} $a -> pn pv]} { obra::die "xcheck: [obra::relpath $deck]: default '$a' is not NAME=VALUE" }
        if {![dict exists $params $pn]} { dict set params $pn $pv }
    }
}
# "reset" drops the stop: the deck re-arms it on the next line
set ln 0
foreach l [split $text \n] {
    incr ln
    if {[info exists after_reset] && ![regexp {^\s*stop after \$xc_points\s*$} $l]} {
        obra::die "xcheck: [obra::relpath $deck] line $ln: 'reset' not followed by 'stop after \$xc_points' (the budget is lost on reset)"
    }
    unset -nocomplain after_reset
    if {[regexp {^\s*reset\s*$} $l]} { set after_reset 1 }
}
set nets {}
foreach c $cells {
    if {$net eq "pre"} {
        set f [file join $root cells $c $c.spice]
    } else {
        set f [file join $root build $c ${c}_pex.spice]
    }
    if {![file readable $f]} { obra::die "xcheck: netlist [obra::relpath $f] of cell $c is missing ([expr {$net eq "post" ? "make pex" : "no such cell"}])" }
    lappend nets $f
}
set pdk [obra::pdk_root]
if {[auto_execok ngspice] eq ""} { obra::die "xcheck: ngspice is not on PATH" }

# ---- the run folder and the deck it runs ------------------------------------------------------
set name [file rootname [file tail $deck]]_${corner}_$net[expr {$tag ne "" ? "_$tag" : ""}]
set rundir [file join $root build xcheck runs $name]
file delete -force $rundir; file mkdir $rundir
file copy [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit] $rundir
set h [open [file join $rundir .spiceinit] a]; puts $h "set num_threads=1"; close $h
set s "* run by flow/xcheck.tcl: [obra::relpath $deck] at $corner ($net)\n"
set sect [expr {$mm ? "_mismatch" : ""}]
append s ".lib cornerMOSlv.lib [dict get $cd mos]$sect\n.lib cornerCAP.lib [dict get $cd cap]$sect\n"
append s ".temp [dict get $cd temp]\n.options itl1=100 itl2=50 itl4=10\n"
append s ".param vdd=[dict get $cd vdd]\n.csparam vdd=[dict get $cd vdd]\n"
dict for {k v} $params { append s ".param $k=$v\n.csparam $k=$v\n" }
foreach f $nets { append s ".include [file normalize $f]\n" }
append s ".control\nset xc_points = $points\nstop after $points\n.endc\n"
# the deck's own lines after its title line
append s [join [lrange [split $text \n] 1 end] \n]
set h [open [file join $rundir run.cir] w]; puts -nonewline $h $s; close $h

set ::env(PDK) ihp-sg13g2
set ::env(OMP_NUM_THREADS) 1
set cwd [pwd]; cd $rundir
set rc [catch {exec ngspice -b run.cir > run.log 2>@1}]
cd $cwd
set log [obra::read_file [file join $rundir run.log]]
if {[regexp -line {^.*simulation interrupted.*$} $log m]} {
    obra::die "xcheck: [file tail $deck] at $corner: an analysis needed more than $points points ($m; build/xcheck/runs/$name/run.log)"
}
if {[regexp -line {^.*(Error|error:|Timestep too small|no such vector).*$} $log m]} {
    obra::die "xcheck: [file tail $deck] at $corner: ngspice: [string trim $m] (build/xcheck/runs/$name/run.log)"
}
set figs {}
set samples {}
foreach line [split $log \n] {
    if {[regexp {^SAMPLE\s+(.*\S)} $line -> rest]} { lappend samples $rest; continue }
    if {![regexp {^XC\s+(\S+)\s+(\S+)\s*$} $line -> k v]} continue
    if {![string is double -strict $v] || abs($v) > 1e300 || $v ne $v} { obra::die "xcheck: [file tail $deck] at $corner: figure $k = '$v' is not a number" }
    dict set figs $k $v
}
if {![dict size $figs]} { obra::die "xcheck: [file tail $deck] at $corner printed no 'XC name value' line (build/xcheck/runs/$name/run.log)" }
set r "# xcheck [file rootname [file tail $deck]] corner=$corner net=$net mismatch=$mm params=$params\n"
append r [obra::input_lines [concat [list $deck [info script] $spec] $nets [obra::kit_model_files]]]
dict for {k v} $figs { append r "$k $v\n" }
if {[llength $samples]} {
    if {![dict exists $params seed]} { obra::die "xcheck: [file tail $deck] at $corner printed SAMPLE lines but was given no -param seed" }
    obra::write_atomic $out.samples "# [file rootname [file tail $deck]] corner=$corner seed=[dict get $params seed]\n[join $samples \n]\n"
}
obra::write_atomic $out $r
puts "xcheck: [file tail $deck] $corner $net -> [obra::relpath $out] ([dict size $figs] figures)"
