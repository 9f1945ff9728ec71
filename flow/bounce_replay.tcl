#!/usr/bin/env tclsh
# bounce_replay.tcl ?-sign dn|up? ?-once? RESULT OUT -- the supply the worst amplifier of sixteen saw
# (benches/column_bounce.cir), as supply sources a column bench replays (benches/column_threshold.cir and
# benches/column_qbvalid.cir, bnc = 1):
#   VDD vdd vss (the macro's VDD pin), VSA vsa vss and VGS gsa vss (the amplifier's own VDD and VSS), each
#   against the macro's VSS pin (the bench's vss, the node its other sources are referred to); top-level
#   sources, not a subcircuit: ngspice resolves the subcircuit of an X line even inside a false .if branch.
# -sign dn (the default): the amplifier with the worst droop, figures bounce_col, bounce_pat, bounce_mv, the
#   run folder's bounce_wave.txt; -sign up: the amplifier with the largest overshoot, figures over_col,
#   over_pat, bounce_over_mv, the run folder's bounce_wave_over.txt.
# RESULT is a column_bounce result; its run folder holds the wave (time, the amplifier's VDD and VSS, the pins'
# VDD and VSS: ngspice wrdata pairs, 8 columns). Time is moved so that column_bounce's release (trel_ps) falls
# p_rst after the cycle start (obra::protocol), as in the column benches: the waveform holds its first
# (settled reset) value from the cycle start to the recorded span, then
#   without -once: runs as recorded to the end of the column bench's word line (p_wl + 0.25 ns after WL),
#     returns to the first value at the bench's cycle period {tcB-tcA}, and repeats every period from the
#     bench's first cycle start {tcA} (PWL r=0 td={tcA}): one replay per read cycle;
#   with -once: one read from the bench's cycle start {tcA} (PWL td={tcA}, no r=): runs as recorded to the end
#     of the recording and then holds the last recorded value (the amplifiers have left reset: the supply does
#     not return to the reset level) for the rest of the transient. The bench defines tcA (column_qbvalid:
#     .param tcA={tc}).
# The points are thinned to those a straight line between them reproduces within 0.5 mV (each PWL corner is a
# breakpoint the column bench must step through; in a trial on issue 48's branch the extracted column bench at ff ran
# 25 s at 0.5 mV instead of 43 s at 0.1 mV, and its threshold moved 0.008 mV: far inside the rows' resolution).
# Stops with one line (exit 2) on a bad option, a missing, stale or malformed input; writes OUT whole or not at all.
source [file join [file dirname [info script]] common.tcl]
set usage "usage: bounce_replay.tcl ?-sign dn|up? ?-once? RESULT OUT"
set sign dn; set once 0
while {[llength $argv] && [string match -* [lindex $argv 0]]} {
    set argv [lassign $argv opt]
    switch -- $opt {
        -once { set once 1 }
        -sign {
            if {![llength $argv]} { obra::die "-sign wants dn or up ($usage)" }
            set argv [lassign $argv sign]
            if {$sign ni {dn up}} { obra::die "-sign '$sign': want dn or up ($usage)" }
        }
        default { obra::die "unknown option '$opt' ($usage)" }
    }
}
if {[llength $argv] != 2} { obra::die $usage }
lassign $argv res out
# the figures and the wave of the sign: column, pattern, size (mV) and the run folder's file
if {$sign eq "dn"} {
    lassign {bounce_col bounce_pat bounce_mv bounce_wave.txt droop} kcol kpat kmv wfile what
} else {
    lassign {over_col over_pat bounce_over_mv bounce_wave_over.txt overshoot} kcol kpat kmv wfile what
}
set r [obra::read_results $res]
foreach k [list trel_ps $kcol $kpat $kmv] {
    if {![dict exists $r $k]} { obra::die "[obra::relpath $res] has no figure $k (not a column_bounce result[expr {$sign eq "up" ? " with the overshoot figures" : ""}])" }
}
set wave [obra::result_rundir $res $wfile]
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
# (-once: to the end of the recording, which must still reach that point)
set tcut [expr {$prst + [dict get $obra::protocol p_rw] + [dict get $obra::protocol p_wl] + 0.25e-9}]
set keep [list [lindex $pts 0]]
foreach p [lrange $pts 1 end] { if {[lindex $p 0] > [lindex $keep end 0] && ($once || [lindex $p 0] <= $tcut)} { lappend keep $p } }
if {[lindex $keep end 0] < $tcut - 0.1e-9} { obra::die "$wave ends [format %.3g [expr {$tcut - [lindex $keep end 0]}]] s before the column bench's word line falls (a cut transient?)" }
# fewer breakpoints for the column bench: a point is dropped while the straight line between the points kept
# on either side stays within 0.5 mV of every dropped one, in all three supplies (each PWL corner is a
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
    while {$j + 1 < $n && [within $keep $i [expr {$j + 1}] 5e-4]} { incr j }
    lappend thin [lindex $keep $j]
    set i $j
}
set nrec [llength $keep]
set keep $thin
set txt "* bounce supply -- written by flow/bounce_replay.tcl[expr {$once ? " -once" : ""}] -sign $sign from [obra::relpath $res] (column [dict get $r $kcol],\n"
if {$once} {
    append txt "* pattern [dict get $r $kpat], $what [dict get $r $kmv] mV): the amplifier's supply, replayed once from {tcA}, its last value held\n"
} else {
    append txt "* pattern [dict get $r $kpat], $what [dict get $r $kmv] mV): the amplifier's supply, replayed per cycle\n"
}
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
    if {$once} {
        append txt ") td={tcA}\n"
    } else {
        append txt "\n+ {tcB-tcA} [format %.6e $v0]) r=0 td={tcA}\n"
    }
}
obra::write_atomic $out $txt
puts "bounce_replay:[expr {$once ? " -once" : ""}] -sign $sign: [llength $keep] of $nrec points (within 0.5 mV) -> [obra::relpath $out]"
