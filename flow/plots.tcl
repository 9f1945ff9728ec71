#!/usr/bin/env tclsh
# plots.tcl -- butterfly (read and hold) and N-curve PNGs per corner into build/plots/,
# from the data the bitcell benches leave in their run folders (make sim first): each result names
# its run folder (obra::result_rundir), where the deck wrote its table. Usage: plots.tcl ?-results DIR? ?-out DIR?
source [file join [file dirname [info script]] plot.tcl]
proc table {f} {
    set h [open $f]; set rows {}
    foreach line [lrange [split [string trim [read $h]] \n] 1 end] { lappend rows $line }
    close $h
    return $rows
}
proc cols {rows i j lo hi} {
    set xs {}; set ys {}
    foreach r $rows {
        set x [lindex $r $i]; set y [lindex $r $j]
        if {$x < $lo || $x > $hi || $y < $lo || $y > $hi} continue
        lappend xs $x; lappend ys $y
    }
    list $xs $ys
}
set out [file join $obra::root build plots]
set resdir [file join $obra::root build results]
foreach {k v} $argv {
    switch -- $k { -results { set resdir $v } -out { set out $v } default { obra::die "plots.tcl: unknown option $k" } }
}
foreach c {tt ss ff} {
    set vdd [dict get [obra::corner $c] vdd]
    set bres [file join $resdir bitcell_butterfly_$c.txt]
    set res [obra::read_results $bres]
    set rows [table [obra::result_rundir $bres butterfly.txt]]
    set lo -0.02; set hi [expr {$vdd+0.02}]
    obra::plot_xy [file join $out butterfly_read_$c.png] \
        "read butterfly $c: read SNM [format %.0f [dict get $res read_snm_mv]] mV" "Q (V)" "QB (V)" \
        [list [concat [cols $rows 1 2 $lo $hi] red] [concat [cols $rows 3 4 $lo $hi] blue]]
    obra::plot_xy [file join $out butterfly_hold_$c.png] \
        "hold butterfly $c: hold SNM [format %.0f [dict get $res hold_snm_mv]] mV" "Q (V)" "QB (V)" \
        [list [concat [cols $rows 5 6 $lo $hi] red] [concat [cols $rows 7 8 $lo $hi] blue]]
    set nfile [file join $resdir bitcell_ncurve_$c.txt]
    set nres [obra::read_results $nfile]
    set rows [table [obra::result_rundir $nfile ncurve.txt]]
    set xs {}; set ys {}
    foreach r $rows { lappend xs [lindex $r 0]; lappend ys [expr {[lindex $r 1]*1e6}] }
    set zero [list [list [lindex $xs 0] [lindex $xs end]] {0 0} gray]
    obra::plot_xy [file join $out ncurve_$c.png] \
        "N-curve $c: SVNM [format %.0f [dict get $nres svnm_mv]] mV SINM [format %.0f [dict get $nres sinm_ua]] uA WTI [format %.1f [dict get $nres wti_ua]] uA" \
        "V(Q) forced (V)" "I into Q (uA)" [list [list $xs $ys red] $zero]
    puts "plots for $c written to $out"
}
