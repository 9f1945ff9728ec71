#!/usr/bin/env tclsh
# plots.tcl -- butterfly (read and hold) and N-curve PNGs per corner into build/plots/,
# from the data the bitcell benches leave in their run folders (make sim first).
source [file join [file dirname [info script]] plot.tcl]
proc table {f} {
    if {![file exists $f]} { obra::die "$f missing: run make sim first" }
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
foreach c {tt ss ff} {
    set vdd [dict get [obra::corner $c] vdd]
    set res [obra::read_results [file join $obra::root build results bitcell_butterfly_$c.txt]]
    set rows [table [file join $obra::root build runs bitcell_butterfly_${c}_pre butterfly.txt]]
    set lo -0.02; set hi [expr {$vdd+0.02}]
    obra::plot_xy [file join $out butterfly_read_$c.png] \
        "read butterfly $c: read SNM [format %.0f [dict get $res read_snm_mv]] mV" "Q (V)" "QB (V)" \
        [list [concat [cols $rows 1 2 $lo $hi] red] [concat [cols $rows 3 4 $lo $hi] blue]]
    obra::plot_xy [file join $out butterfly_hold_$c.png] \
        "hold butterfly $c: hold SNM [format %.0f [dict get $res hold_snm_mv]] mV" "Q (V)" "QB (V)" \
        [list [concat [cols $rows 5 6 $lo $hi] red] [concat [cols $rows 7 8 $lo $hi] blue]]
    set nres [obra::read_results [file join $obra::root build results bitcell_ncurve_$c.txt]]
    set rows [table [file join $obra::root build runs bitcell_ncurve_${c}_pre ncurve.txt]]
    set xs {}; set ys {}
    foreach r $rows { lappend xs [lindex $r 0]; lappend ys [expr {[lindex $r 1]*1e6}] }
    set zero [list [list [lindex $xs 0] [lindex $xs end]] {0 0} gray]
    obra::plot_xy [file join $out ncurve_$c.png] \
        "N-curve $c: SVNM [format %.0f [dict get $nres svnm_mv]] mV SINM [format %.0f [dict get $nres sinm_ua]] uA WTI [format %.1f [dict get $nres wti_ua]] uA" \
        "V(Q) forced (V)" "I into Q (uA)" [list [list $xs $ys red] $zero]
    puts "plots for $c written to $out"
}
