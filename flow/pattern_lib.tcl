# pattern_lib.tcl -- the per-word figures of the array pattern (benches/array_pattern.cir); sourced by
# flow/pattern_words.tcl and by any script that compares two pattern results (kept out of common.tcl,
# which every bench result names as an input).
source [file join [file dirname [info script]] common.tcl]

# The figures the deck prints per word read (row r, pattern p: 0 the checkerboard, 1 its inverse):
# RESULT word_r<r>_p<p>_<figure>, and the key each one has in a word's dict.
set obra::pattern_figures {bits bits errors errors latch_errors latch_errors t_wl_qb_ps t_ps}

# The words of one result (a dict of obra::read_results): word "r<r>_p<p>" -> {bits B errors E
# latch_errors L t_ps T}, ordered by row, then pattern. A result without word lines gives an empty dict;
# a word line of another name, or a word lacking one of its figures, stops with one line (exit 2) naming
# WHAT (the result's file, when the caller knows it).
proc obra::pattern_words {res {what "array pattern result"}} {
    set words [dict create]
    dict for {k v} $res {
        if {![string match word_* $k]} continue
        if {![regexp {^word_r(\d+)_p([01])_(\w+)$} $k -> r p f] || ![dict exists $obra::pattern_figures $f]} {
            obra::die "$what: '$k' is not a word figure (word_r<row>_p<0|1>_[join [dict keys $obra::pattern_figures] |])"
        }
        dict set words r[scan $r %d]_p$p [dict get $obra::pattern_figures $f] $v
    }
    set out [dict create]
    foreach w [lsort -command obra::pattern_word_order [dict keys $words]] {
        foreach {- f} $obra::pattern_figures {
            if {![dict exists $words $w $f]} { obra::die "$what: word $w has no $f line" }
            dict set out $w $f [dict get $words $w $f]
        }
    }
    return $out
}
# order of two word names r<r>_p<p>: by row, then pattern
proc obra::pattern_word_order {a b} {
    scan $a r%d_p%d ra pa; scan $b r%d_p%d rb pb
    expr {$ra != $rb ? ($ra < $rb ? -1 : 1) : ($pa - $pb)}
}
# row and pattern name (checkerboard / inverse) of a word name
proc obra::pattern_word_row {w} { scan $w r%d_p%d r p; return $r }
proc obra::pattern_word_pattern {w} { scan $w r%d_p%d r p; lindex {checkerboard inverse} $p }
# The verdict of a word's dict: PASS when all 16 bits were read and the NSR-SAs made no error, else FAIL
# (the latch SAs, a comparison, are printed, not judged).
proc obra::pattern_verdict {fig} {
    expr {[dict get $fig bits] == 16 && [dict get $fig errors] == 0 ? "PASS" : "FAIL"}
}

# Compare the per-word verdicts of two pattern results (e.g. the one-word form short=2 and a held
# short=1 result) on the words both read. SHORT and HELD are result dicts (obra::read_results) or word
# dicts (obra::pattern_words). Returns "ok", or one line: the words whose verdict or NSR-SA error count
# differ, or that the two share no word.
proc obra::pattern_compare {short held} {
    set ws [obra::pattern_as_words $short]; set wh [obra::pattern_as_words $held]
    set both {}
    foreach w [dict keys $ws] { if {[dict exists $wh $w]} { lappend both $w } }
    if {![llength $both]} {
        return "no word read by both (first: [obra::pattern_word_list $ws]; second: [obra::pattern_word_list $wh])"
    }
    set bad {}
    foreach w $both {
        set a [dict get $ws $w]; set b [dict get $wh $w]
        set va [obra::pattern_verdict $a]; set vb [obra::pattern_verdict $b]
        if {$va ne $vb || [dict get $a errors] != [dict get $b errors]} {
            lappend bad "word $w: $va (errors [dict get $a errors], bits [dict get $a bits]) against $vb (errors [dict get $b errors], bits [dict get $b bits])"
        }
    }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
# a result dict or a word dict as a word dict (a word dict's keys are all r<r>_p<p>)
proc obra::pattern_as_words {d} {
    if {[catch {dict size $d}]} { obra::die "array pattern: '[string range $d 0 40]' is not a dict" }
    foreach k [dict keys $d] { if {![regexp {^r\d+_p[01]$} $k]} { return [obra::pattern_words $d] } }
    return $d
}
proc obra::pattern_word_list {words} {
    expr {[dict size $words] ? [join [dict keys $words] ,] : "none"}
}
