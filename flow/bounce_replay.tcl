#!/usr/bin/env tclsh
# bounce_replay.tcl RESULT OUT -- the supply the worst amplifier of sixteen saw (benches/column_bounce.cir),
# as the supply sources the column bench replays in every read cycle (benches/column_threshold.cir, bnc = 1):
#   VDD vdd vss (the macro's VDD pin), VSA vsa vss and VGS gsa vss (the amplifier's own VDD and VSS), each
#   against the macro's VSS pin (the bench's vss, the node its other sources are referred to); top-level
#   sources, not a subcircuit: ngspice resolves the subcircuit of an X line even inside a false .if branch.
# RESULT is a column_bounce result; its run folder holds bounce_wave.txt (time, the worst amplifier's VDD
# and VSS, the pins' VDD and VSS: ngspice wrdata pairs). Time is moved so that column_bounce's release
# (trel_ps) falls p_rst after the cycle start (obra::protocol), as in the column benches: the waveform
# holds its first (settled reset) value from the cycle start to the recorded span, runs as recorded to the
# end of the access window, returns to the first value at the bench's cycle period {tcB-tcA}, and repeats
# every period from the bench's first cycle start {tcA} (PWL r=0 td={tcA}).
# The points are thinned to those a straight line between them reproduces within 0.1 mV.
# Stops with one line (exit 2) on a missing, stale or malformed input; writes OUT whole or not at all.
source [file join [file dirname [info script]] common.tcl]
if {[llength $argv] != 2} { obra::die "usage: bounce_replay.tcl RESULT OUT" }
lassign $argv res out
set r [obra::read_results $res]
foreach k {trel_ps bounce_col bounce_pat bounce_mv} {
    if {![dict exists $r $k]} { obra::die "[obra::relpath $res] has no figure $k (not a column_bounce result)" }
}
set wave [obra::result_rundir $res bounce_wave.txt]
set trel [expr {[dict get $r trel_ps]*1e-12}]
set prst [dict get $obra::protocol p_rst]
set shift [expr {$prst - $trel}]
set pts {}
set n 0
foreach line [split [obra::read_file $wave] \n] {
    incr n
    if {[string trim $line] eq ""} continue
    set f [regexp -all -inline {\S+} $line]
    if {[llength $f] != 8} { obra::die "$wave:$n: expected 8 columns (4 wrdata pairs), found [llength $f]" }
    foreach x $f { if {![string is double -strict $x]} { obra::die "$wave:$n: '$x' is not a number" } }
    lassign $f t vs - gs - vp - gp
    foreach a {2 4 6} { if {[lindex $f $a] != $t} { obra::die "$wave:$n: the columns' times differ" } }
    lappend pts [list [expr {$t + $shift}] [expr {$vs - $gp}] [expr {$gs - $gp}] [expr {$vp - $gp}]]
}
if {[llength $pts] < 10} { obra::die "$wave holds [llength $pts] time points (a cut transient?)" }
if {[lindex $pts 0 0] <= 0} { obra::die "$wave starts [format %.3g [expr {-[lindex $pts 0 0]}]] s before the cycle (trel_ps [dict get $r trel_ps] > p_rst)" }
# strictly increasing times (a repeated time point, as ngspice writes at a breakpoint, is dropped), up to the
# column bench's word line falling (p_wl + 0.25 ns after WL: its next cycle starts at p_wl + 0.3 ns)
set tcut [expr {$prst + [dict get $obra::protocol p_rw] + [dict get $obra::protocol p_wl] + 0.25e-9}]
set keep [list [lindex $pts 0]]
foreach p [lrange $pts 1 end] { if {[lindex $p 0] > [lindex $keep end 0] && [lindex $p 0] <= $tcut} { lappend keep $p } }
if {[lindex $keep end 0] < $tcut - 0.1e-9} { obra::die "$wave ends [format %.3g [expr {$tcut - [lindex $keep end 0]}]] s before the column bench's word line falls (a cut transient?)" }
# fewer breakpoints for the column bench: a point is dropped while the straight line between the points kept
# on either side stays within 0.1 mV of every dropped one, in all three supplies (each PWL corner is a
# breakpoint of ngspice's transient; the recorded step is 5-20 ps)
proc within {pts i j tol} {
    lassign [lindex $pts $i] ti; lassign [lindex $pts $j] tj
    for {set k [expr {$i + 1}]} {$k < $j} {incr k} {
        set tk [lindex $pts $k 0]; set f [expr {($tk - $ti)/($tj - $ti)}]
        foreach c {1 2 3} {
            set vl [expr {[lindex $pts $i $c] + $f*([lindex $pts $j $c] - [lindex $pts $i $c])}]
            if {abs($vl - [lindex $pts $k $c]) > $tol} { return 0 }
        }
    }
    return 1
}
set thin [list [lindex $keep 0]]
set i 0; set n [llength $keep]
while {$i < $n - 1} {
    set j [expr {$i + 1}]
    while {$j + 1 < $n && [within $keep $i [expr {$j + 1}] 1e-4]} { incr j }
    lappend thin [lindex $keep $j]
    set i $j
}
set nrec [llength $keep]
set keep $thin
set txt "* bounce supply -- written by flow/bounce_replay.tcl from [obra::relpath $res] (column [dict get $r bounce_col],\n"
append txt "* pattern [dict get $r bounce_pat], bounce [dict get $r bounce_mv] mV): the worst amplifier's supply, replayed per cycle\n"
append txt [obra::input_lines [list $res [info script]]]
foreach {name node col} {VSA vsa 1 VGS gsa 2 VDD vdd 3} {
    set v0 [lindex $keep 0 $col]
    append txt "$name $node vss PWL(0 [format %.6e $v0]"
    set i 0
    foreach p $keep {
        if {$i % 6 == 0} { append txt "\n+" }
        append txt " [format %.6e [lindex $p 0]] [format %.6e [lindex $p $col]]"
        incr i
    }
    append txt "\n+ {tcB-tcA} [format %.6e $v0]) r=0 td={tcA}\n"
}
obra::write_atomic $out $txt
puts "bounce_replay: [llength $keep] of $nrec points (within 0.1 mV) -> [obra::relpath $out]"
