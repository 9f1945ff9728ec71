#!/usr/bin/env tclsh
# bench.tcl BENCH CORNER ?-mismatch 0|1? ?-netlist pre|post|FILE,...|pre+FILE,...|post+FILE,...? ?-out FILE? ?-tag T? ?-param k=v|k=@FILE ...?
# Runs benches/BENCH.cir at CORNER and writes "key value" lines to -out.
# -netlist pre+FILE,... / post+FILE,...: the stage's netlists and these files after them (a supply the
# stage's own bench wrote: flow/bounce_replay.tcl); the stage stays pre / post.
source [file join [file dirname [info script]] ngspice.tcl]

set argv0 bench.tcl
if {[llength $argv] < 2} { obra::die "usage: bench.tcl BENCH CORNER ?-mismatch 0|1? ?-netlist pre|post|FILE...? ?-out FILE? ?-param k=v?" }
lassign $argv bench corner
set inputs {}
set mismatch 0; set netl pre; set out ""; set params {nmc 0 seed 1 short 1 bnc 0 cycles 3 cblx 1 tstep 20e-12 nfine 7 cwire 0 cnb 0 cnbl 0 nbfr 0 nleak 0 in_rms_uv 0 off_sig 0 nrms_sig 0 lo0 0}; set tag ""
foreach {k v} [lrange $argv 2 end] {
    switch -- $k {
        -mismatch { set mismatch $v }
        -netlist  { set netl $v }
        -out      { set out $v }
        -tag      { set tag $v }
        -param    {
            # k=v, or k=@FILE to take figure k from a results file
            if {![regexp {^(\w+)=(.+)$} $v -> pk pv]} { obra::die "bad -param '$v' (want k=v or k=@FILE)" }
            if {[string index $pv 0] eq "@"} {
                lappend inputs [string range $pv 1 end]
                set r [obra::read_results [string range $pv 1 end]]
                if {![dict exists $r $pk]} { obra::die "figure $pk not in [string range $pv 1 end]" }
                set pv [dict get $r $pk]
            }
            dict set params $pk $pv
        }
        default   { obra::die "unknown option $k" }
    }
}
# BENCH is a name under benches/, or the path of a deck (a planted fault's copy)
if {[string match *.cir $bench] && [file exists $bench]} {
    set deck [file normalize $bench]; set bench [file rootname [file tail $bench]]
} else { set deck [file join $obra::root benches $bench.cir] }
if {![file exists $deck]} { obra::die "no bench $deck" }
obra::corner $corner
# netlists of our cells: pre-layout schematic, post-layout extraction, or given files
set nets {}
set extra {}
if {[regexp {^(pre|post)\+(.+)$} $netl -> netl ex]} { set extra [split $ex ,] }
# (array16: its own C-only extraction, self-contained; defined first, it replaces the schematic array)
foreach cell {nsrsa bitcell bitcell8t precharge rblpre wdrv latchsa array16} {
    switch -- $netl {
        pre  { set f [file join $obra::root cells $cell $cell.spice] }
        post { set f [file join $obra::root build $cell ${cell}_pex.spice] }
        default { set f "" }
    }
    if {$f ne "" && [file exists $f]} { lappend nets $f }
}
if {$netl ni {pre post}} { set nets [split $netl ,] }
foreach f $extra {
    if {![file exists $f]} { obra::die "no netlist $f (given after $netl+)" }
    lappend nets $f
}
# the run folder: one per bench, corner, stage, tag and parameters (and netlists and output), so that two
# runs never share one; a second writer of a live folder stops (obra::claim_rundir)
# (the stage of given netlists: post when one is an extraction or made from one, pre when all are
# schematics or made from them, else custom: a planted fault's copy)
set rels [lmap n $nets {obra::relpath $n}]
if {$netl in {pre post}} { set stage $netl
} elseif {[llength [lsearch -all -regexp $rels {_pex\.spice$|^build/results_post/}]]} { set stage post
} elseif {[llength [lsearch -all -regexp -not $rels {^(cells/|build/results/)}]] == 0} { set stage pre
} else { set stage custom }
set key [string range [lindex [exec md5sum << [list $mismatch $rels $params [obra::relpath [expr {$out eq "" ? "-" : [file normalize $out]}]]]] 0] 0 7]
set rd [file join $obra::root build runs ${bench}_${corner}_${stage}[expr {$tag eq "" ? "" : "_$tag"}]_$key]
# a result is removed before its run: a failed run leaves none, never an old one
if {$out ne ""} { file delete -force $out $out.samples }
# the inputs of the result: deck, netlists, result files given as -param k=@FILE, the flow's
# runner and its corner/protocol table, and the kit's model files the run reads (spec/check.tcl and
# every reader refuse the result once one changes)
lappend inputs $deck {*}$nets [file join $obra::root flow ngspice.tcl] [file join $obra::root flow netlist_lib.tcl] \
    [file join $obra::root flow common.tcl] [info script] {*}[obra::kit_model_files]
set t0 [clock milliseconds]
if {[catch {obra::ngspice $deck $corner -mismatch $mismatch -netlists $nets -params $params -rundir $rd} res]} {
    puts stderr "error: $res"; exit 1
}
# the run time is information (make test's time table), never a limit
set dt [expr {([clock milliseconds]-$t0)/1000.0}]
set b [dict get $res _budget]; dict unset res _budget
set txt "# $bench corner=$corner mismatch=$mismatch netlist=$netl params=$params time_s=$dt\n"
append txt "# budget per analysis: points=[dict get $b points] iterations=[dict get $b iterations]; this run: [dict get $b analyses] analyses, at most [dict get $b max_points] points and [dict get $b max_iter] iterations[expr {[dict get $b over] eq "" ? "" : "; over: [dict get $b over]"}]\n"
# the run folder the result came from: a reader of the deck's own files (flow/plots.tcl) finds them
# through this line (obra::result_rundir), never by a typed path
append txt "# rundir [obra::relpath $rd]\n"
append txt [obra::input_lines $inputs]
set samples {}
if {[dict exists $res _samples]} { set samples [dict get $res _samples]; dict unset res _samples }
dict for {k v} $res { append txt "$k $v\n" }
if {$out ne ""} {
    if {[llength $samples]} { obra::write_atomic $out.samples "# $bench corner=$corner seed=[dict get $params seed]\n[join $samples \n]\n" }
    obra::write_atomic $out $txt
} else { puts -nonewline $txt }
