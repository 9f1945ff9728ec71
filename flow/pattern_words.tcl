#!/usr/bin/env tclsh
# pattern_words.tcl FILE... -- the array pattern's verdict per word: reads results of
# benches/array_pattern.cir (flow/bench.tcl array_pattern CORNER ... -out FILE) and prints one line per
# word read: corner, netlist (pre, post, or custom: a planted fault's netlists), row, pattern
# (checkerboard / inverse), bits read, NSR-SA errors, latch-SA errors, the word's slowest WL -> QB of a
# correctly read 0 (ps; 0 when none), PASS or FAIL (FAIL: an NSR-SA error, or not 16 bits read).
# Exit 0 when every word passes, 1 when any fails; 2 (one line, nothing printed) on a missing, stale or
# malformed file, a file without word lines, or one whose word figures do not add up to its totals.
source [file join [file dirname [info script]] pattern_lib.tcl]

if {![llength $argv]} { obra::die "usage: pattern_words.tcl FILE... (results of benches/array_pattern.cir)" }
# every file checked before a line is printed
set rows {}
foreach f $argv {
    set res [obra::read_results $f]
    set head [lindex [split [obra::read_file $f] \n] 0]
    if {![regexp {^# array_pattern corner=(\S+) mismatch=\S+ netlist=(\S+) params=} $head -> corner netl]} {
        obra::die "$f: not an array_pattern result (first line '[string range $head 0 60]')"
    }
    set stage [expr {[regexp {^(pre|post)(\+.*)?$} $netl -> s] ? $s : "custom"}]
    set words [obra::pattern_words $res $f]
    if {![dict size $words]} { obra::die "$f: no word lines (word_r<row>_p<pattern>_*; a result of the deck before per-word figures: re-run it)" }
    foreach {tot fig} {errors errors bits_read bits latch_errors latch_errors} {
        if {![dict exists $res $tot]} { obra::die "$f: no $tot line" }
        set sum 0
        dict for {w d} $words { set sum [expr {$sum + [dict get $d $fig]}] }
        if {$sum != [dict get $res $tot]} { obra::die "$f: the words' $fig add up to $sum, the result's $tot is [dict get $res $tot]" }
    }
    if {[dict exists $res words_read] && [dict get $res words_read] != [dict size $words]} {
        obra::die "$f: [dict size $words] words with figures, the result's words_read is [dict get $res words_read]"
    }
    dict for {w d} $words { lappend rows [list $corner $stage $w $d] }
}
set fail 0
foreach row $rows {
    lassign $row corner stage w d
    set v [obra::pattern_verdict $d]
    if {$v ne "PASS"} { set fail 1 }
    puts [format "%-7s %-6s row %2d  %-12s  bits %2s  errors %s  latch_errors %s  t_wl_qb_ps %-8s  %s" $corner $stage \
        [obra::pattern_word_row $w] [obra::pattern_word_pattern $w] [dict get $d bits] [dict get $d errors] \
        [dict get $d latch_errors] [dict get $d t_ps] $v]
}
exit $fail
