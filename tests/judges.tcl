#!/usr/bin/env tclsh
# tests/judges.tcl -- the DRC and LVS judges and the tool-output parsers (flow/signoff_lib.tcl) fed one
# violation, one property error and unreadable input. Inputs in tests/cases/ (each file says how it was
# made), their broken variants made from them here under build/judges/; no tool runs.
#   tclsh tests/judges.tcl   prints "ok" and exits 0 when every case behaves, else one line per
#                            failing case and exits 1.
# A parser's stop (obra::die: the step exits 2 with one line and writes no report) is the right answer to
# unreadable input: here obra::die raises an error, and a case wanting a stop passes only on that error
# with a one-line message (a count or verdict returned for unreadable input, or another Tcl error, fails).
# (a) a KLayout .lyrdb with exactly one <item> counts 1 and its drc.txt fails the DRC judge; the same
#     report without the item counts 0 and passes;
# (b) drc.txt with drc_errors 1 fails, 0 passes, without the drc_errors line fails, no file fails;
# (c) a real netgen output with one property error gives property_errors 1 and mismatch, and its
#     lvs.txt fails the LVS judge; a clean netgen output gives match, 0 and passes; a KLayout LVS log
#     that ran to its end line reads match only on its "Congratulations" line;
# (d) lvs.txt with property_errors 1 (both tools match) fails, with only KLayout mismatching fails,
#     all clean passes, no file fails;
# (e) the one-item lyrdb with its category CDATA-wrapped ('MIM.b' and MIM.b) or written with XML
#     entities counts 1 for MIM.b, and its drc.txt fails the DRC judge;
# (f) a lyrdb the parser cannot read in full stops: an item with no readable category (none, empty,
#     markup inside, two of them, an unclosed CDATA), the file cut at every point before its
#     </report-database> end tag, an empty file, an item with a multiplicity that is not a positive
#     integer (1.5, two, empty, 0, -1);
# (g) netgen output that cannot be read stops: cut at every point before its "Final result" verdict is
#     whole, empty, or with an unknown final result text;
# (h) a KLayout LVS log (tests/cases/klayout_lvs_match.log: match) that never reached its "LVS Total Run
#     time" line (that line taken out, or the log cut at every point before it) stops;
# (i) Magic's count lines (tests/cases/magic_drc_violations.log: 3 rules, 16 boxes) read as 16; a
#     count that is not a non-negative integer or a count line cut short (also with the total of the
#     other lines), counts that do not add up to the total, no total, two totals, an empty log stop;
# (j) drc.txt with a count that is not a non-negative integer (drc_klayout / drc_errors 0.0, x, -1) fails,
#     and drc_errors not equal to drc_klayout + drc_magic (0 with a KLayout violation) fails;
# (k) drc.txt that is not whole fails: an unparsed garbage line, the file cut at every point before its
#     last count is whole (mid-line cuts included), an empty file;
# (l) a tile's drc.txt with drc_density 1 and drc_errors 0 fails (density is inside the verdict);
#     drc_density 0 passes;
# (m) lvs.txt that is not whole fails: cut at every point before its last line is whole, empty,
#     property_errors 'x' or '0.0', an unparsed line;
# (n) lvs.txt with one verdict off fails: lvs_ports mismatch (the others match), lvs_netgen mismatch
#     alone, lvs_klayout mismatch alone; the clean one passes.
# (o) obra::drc_density_miss names the not-met item tile_density for a tile verdict failing on density alone,
#     and nothing for a geometric error (with or without density), density on another cell, or a pass.
source [file join [file dirname [file normalize [info script]]] .. flow signoff_lib.tcl]
set cases [file join $obra::root tests cases]
set tmp [file join $obra::root build judges]
file delete -force $tmp; file mkdir $tmp
set bad {}
# case NAME: SCRIPT must return "ok", else its result is the reason
proc case {name script} {
    global bad
    # (a case ends with its last command's value or returns its reason early)
    if {[catch {uplevel 1 $script} r] == 1} { set r "error: $r" }
    if {$r ne "ok"} { lappend bad "FAIL $name: $r" }
}
proc in {f} { file join $::cases $f }
# "ok" when VERDICT passes / fails as WANT (pass|fail)
proc want {want verdict} {
    if {($verdict eq "ok") == ($want eq "pass")} { return ok }
    return "judge gave '$verdict', expected $want"
}
proc total {d} { set n 0; dict for {- v} $d { incr n $v }; return $n }
# a parser's stop raises an error here (flow/layout.tcl: one line on stderr, exit 2)
proc obra::die {msg} { return -code error -errorcode {OBRA DIE} $msg }
# "ok" when SCRIPT stops (obra::die with a one-line message), else what it did instead
proc stops {script} {
    set rc [catch {uplevel 1 $script} r opts]
    if {$rc == 1 && [dict get $opts -errorcode] eq {OBRA DIE}} {
        if {$r eq "" || [string first \n $r] >= 0} { return "stopped, but not with one line: '$r'" }
        return ok
    }
    if {$rc == 1} { return "Tcl error, not a stop: $r" }
    return "no stop: gave '$r'"
}
# the text of case file F with each regexp RE (-line) replaced by SUB (every RE must match; a case file
# that changed under a test stops the run) -> written to build/judges/NAME, returns its path
proc edited {f name args} {
    set t [obra::read_file [in $f]]
    foreach {re sub} $args {
        if {![regsub -all -line -- $re $t $sub t]} { puts "FAIL setup: '$re' not in tests/cases/$f"; exit 1 }
    }
    set out [file join $::tmp $name]
    obra::write_atomic $out $t
    return $out
}
# "ok" when every cut of TEXT shorter than N characters gives "ok" from TEST (a command prefix called
# with the cut text), else the first cut that does not
proc every_cut {text n test} {
    for {set i 0} {$i < $n} {incr i} {
        set r [{*}$test [string range $text 0 [expr {$i - 1}]]]
        if {$r ne "ok"} { return "cut after $i of $n characters: $r" }
    }
    return ok
}
# TEXT written to build/judges/NAME -> its path
proc as_file {name text} {
    set f [file join $::tmp $name]
    obra::write_atomic $f $text
    return $f
}

# ---- (a) lyrdb -> counts -> drc.txt lines -> DRC judge
set one [in drc_one_item.lyrdb]
set zero [file join $tmp drc_no_item.lyrdb]
set t [obra::read_file $one]
if {[regsub {<item>.*?</item>\s*} $t {} t] != 1} { lappend bad "FAIL (a) setup: no <item> to take out of $one" }
obra::write_atomic $zero $t
foreach {f n verdict} [list $one 1 fail $zero 0 pass] {
    case "(a) [file tail $f]: count $n, DRC judge ${verdict}s" {
        set kd [obra::lyrdb_counts [list $f]]
        if {[total $kd] != $n} { return "count [total $kd] ($kd), expected $n" }
        set rep [file join $tmp [file rootname [file tail $f]]_drc.txt]
        obra::write_atomic $rep "# from [file tail $f]\n[obra::drc_lines judges $kd 0 0]"
        want $verdict [obra::drc_verdict $rep]
    }
}
case "(a) one item of a density rule on a density cell: drc_errors 0, drc_density 1" {
    set l [obra::drc_lines judges {M1.j 1} 0 1]
    expr {[string match "*judges drc_density 1\n*" $l] && [string match "*judges drc_errors 0\n" $l] ? "ok" : "lines: $l"}
}

# ---- (b) drc.txt -> DRC judge
foreach {f verdict} {drc_one_error.txt fail drc_clean.txt pass drc_no_total.txt fail no_such_drc.txt fail} {
    case "(b) $f: DRC judge ${verdict}s" { want $verdict [obra::drc_verdict [in $f]] }
}

# ---- (c) netgen output -> verdict -> lvs.txt lines -> LVS judge
foreach {f ng np verdict} {netgen_property_error.out mismatch 1 fail netgen_clean.out match 0 pass} {
    case "(c) $f: netgen $ng, property_errors $np, LVS judge ${verdict}s" {
        set v [obra::netgen_verdict [obra::read_file [in $f]]]
        if {[dict get $v netgen] ne $ng || [dict get $v property_errors] != $np} { return "netgen_verdict gave $v" }
        set rep [file join $tmp [file rootname $f]_lvs.txt]
        obra::write_atomic $rep "# from $f\n[obra::lvs_lines judges [dict get $v netgen] match [dict get $v property_errors] match]"
        want $verdict [obra::lvs_verdict $rep]
    }
}
case "(c) KLayout's log: match only on its 'Congratulations' line" {
    set end "LVS Total Run time 1.0 seconds\n"
    set a [obra::klayout_lvs_verdict "INFO : Congratulations! Netlists match.\n$end"]
    set b [obra::klayout_lvs_verdict "ERROR : Netlists don't match\n$end"]
    expr {$a eq "match" && $b eq "mismatch" ? "ok" : "gave $a / $b"}
}

# ---- (d) lvs.txt -> LVS judge
foreach {f verdict} {lvs_property_error.txt fail lvs_klayout_mismatch.txt fail lvs_clean.txt pass no_such_lvs.txt fail} {
    case "(d) $f: LVS judge ${verdict}s" { want $verdict [obra::lvs_verdict [in $f]] }
}

# ---- (e) lyrdb category in CDATA or with XML entities: read as XML has it
foreach {name sub} {
    cdata_quoted {<category><![CDATA['MIM.b']]></category>}
    cdata_bare   {<category><![CDATA[MIM.b]]></category>}
    entities     {<category>&apos;MIM.b&apos;</category>}
} {
    case "(e) lyrdb category $sub: counts 1 for MIM.b, DRC judge fails" {
        set f [edited drc_one_item.lyrdb drc_$name.lyrdb {^(\s*)<category>'MIM.b'</category>} "\\1[string map {& \\&} $sub]"]
        set kd [obra::lyrdb_counts [list $f]]
        if {$kd ne {MIM.b 1}} { return "counts '$kd', expected MIM.b 1" }
        set rep [file join $tmp drc_${name}_drc.txt]
        obra::write_atomic $rep "# from [file tail $f]\n[obra::drc_lines judges $kd 0 0]"
        want fail [obra::drc_verdict $rep]
    }
}

# ---- (f) lyrdb the parser cannot read in full: stops
foreach {name re sub} {
    no_category      {^\s*<category>'MIM.b'</category>\n} {}
    empty_category   {<category>'MIM.b'</category>} {<category></category>}
    blank_cdata      {<category>'MIM.b'</category>} {<category><![CDATA[]]></category>}
    markup_category  {<category>'MIM.b'</category>} {<category><b>MIM.b</b></category>}
    two_categories   {<category>'MIM.b'</category>} {<category>'MIM.b'</category><category>'MIM.a'</category>}
    unclosed_cdata   {<category>'MIM.b'</category>} {<category><![CDATA['MIM.b'</category>}
    not_a_rule       {<category>'MIM.b'</category>} {<category>'MIM b?'</category>}
    unclosed_item    {^\s*</item>\n} {}
    mult_fraction    {<multiplicity>1</multiplicity>} {<multiplicity>1.5</multiplicity>}
    mult_word        {<multiplicity>1</multiplicity>} {<multiplicity>two</multiplicity>}
    mult_empty       {<multiplicity>1</multiplicity>} {<multiplicity></multiplicity>}
    mult_zero        {<multiplicity>1</multiplicity>} {<multiplicity>0</multiplicity>}
    mult_negative    {<multiplicity>1</multiplicity>} {<multiplicity>-1</multiplicity>}
} {
    case "(f) lyrdb $name: the parser stops" {
        set f [edited drc_one_item.lyrdb drc_$name.lyrdb $re $sub]
        stops { obra::lyrdb_counts [list $f] }
    }
}
proc lyrdb_stops {f} { stops { obra::lyrdb_counts [list $f] } }
proc lyrdb_text_stops {text} { lyrdb_stops [as_file drc_cut.lyrdb $text] }
case "(f) lyrdb cut at every point before its </report-database> end tag is whole: the parser stops" {
    set t [obra::read_file [in drc_one_item.lyrdb]]
    set end [string first </report-database> $t]
    if {$end < 0} { return "setup: no end tag" }
    every_cut $t [expr {$end + [string length </report-database>]}] lyrdb_text_stops
}
case "(f) an empty lyrdb file: the parser stops" {
    set f [file join $tmp drc_empty.lyrdb]
    obra::write_atomic $f ""
    lyrdb_stops $f
}
case "(f) the whole lyrdb after the cuts still counts 1 (the cut test's control)" {
    set f [file join $tmp drc_whole.lyrdb]
    obra::write_atomic $f [obra::read_file [in drc_one_item.lyrdb]]
    set kd [obra::lyrdb_counts [list $f]]
    expr {$kd eq {MIM.b 1} ? "ok" : "counts '$kd'"}
}

# ---- (g) netgen output the parser cannot read: stops
proc netgen_text_stops {text} { stops { obra::netgen_verdict $text } }
proc netgen_stops {f} { netgen_text_stops [obra::read_file $f] }
case "(g) netgen output cut at every point before its 'Final result' verdict is whole: the parser stops" {
    set t [obra::read_file [in netgen_clean.out]]
    set fin "Final result: Circuits match uniquely."
    set i [string first $fin $t]
    if {$i < 0} { return "setup: no '$fin' in netgen_clean.out" }
    set r [every_cut $t [expr {$i + [string length $fin]}] netgen_text_stops]
    if {$r ne "ok"} { return $r }
    # the control: cut right after the verdict, it is read as a match
    set v [obra::netgen_verdict [string range $t 0 [expr {$i + [string length $fin] - 1}]]]
    expr {[dict get $v netgen] eq "match" ? "ok" : "the cut after the verdict gave $v"}
}
case "(g) an empty netgen output: the parser stops" { stops { obra::netgen_verdict "" } }
foreach {name sub} {
    unknown_text  {Final result: Circuits match somewhat.}
    extra_words   {Final result: Circuits match uniquely. Netlists do not match.}
    no_text       {Final result:}
} {
    case "(g) netgen output with final result '$sub': the parser stops" {
        netgen_stops [edited netgen_clean.out netgen_$name.out {^Final result: Circuits match uniquely\.$} $sub]
    }
}

# ---- (h) KLayout LVS log that never reached its end line: stops
proc klayout_text_stops {text} { stops { obra::klayout_lvs_verdict $text } }
proc klayout_stops {f} { klayout_text_stops [obra::read_file $f] }
case "(h) the KLayout LVS log of a match reads match (control)" {
    set v [obra::klayout_lvs_verdict [obra::read_file [in klayout_lvs_match.log]]]
    expr {$v eq "match" ? "ok" : "gave $v"}
}
case "(h) the KLayout LVS log without its 'LVS Total Run time' line: the parser stops" {
    klayout_stops [edited klayout_lvs_match.log klayout_no_end.log {^.*LVS Total Run time.*\n?} {}]
}
case "(h) the KLayout LVS log cut at every point before 'LVS Total Run time': the parser stops" {
    set t [obra::read_file [in klayout_lvs_match.log]]
    set i [string first "LVS Total Run time" $t]
    if {$i < 0} { return "setup: no end line in klayout_lvs_match.log" }
    every_cut $t [expr {$i + [string length "LVS Total Run time"]}] klayout_text_stops
}

# ---- (i) Magic's count lines
case "(i) Magic's log with three rules reads 16 boxes (M1.a 11, M1.b 4, M1.d 1)" {
    lassign [obra::magic_drc_counts [obra::read_file [in magic_drc_violations.log]]] nm md
    set want {{Metal1 minimum area < 0.09 (M1.d)} 1 {Metal1 width < 0.16 (M1.a)} 11 {Metal1 spacing < 0.18 (M1.b)} 4}
    expr {$nm == 16 && $md eq $want ? "ok" : "gave $nm, $md"}
}
proc magic_stops {f} { stops { obra::magic_drc_counts [obra::read_file $f] } }
set m1a {^(MAGICDRC \{Metal1 width < 0.16 \(M1.a\)\}) 11$}
set tot {^MAGICDRC_TOTAL 16$}
foreach {name edits} [list \
    count_fraction [list $m1a {\1 11.0}] \
    count_word     [list $m1a {\1 eleven}] \
    count_negative [list $m1a {\1 -11}] \
    count_missing  [list $m1a {\1}] \
    line_cut       [list {^(MAGICDRC \{Metal1 width < 0.16) \(M1.a\)\} 11$} {\1}] \
    count_fraction_total_of_the_others [list $m1a {\1 11.0} $tot {MAGICDRC_TOTAL 5}] \
    line_cut_total_of_the_others [list {^(MAGICDRC \{Metal1 width < 0.16) \(M1.a\)\} 11$} {\1} $tot {MAGICDRC_TOTAL 5}] \
    total_fraction [list $tot {MAGICDRC_TOTAL 16.0}] \
    sum_short      [list $tot {MAGICDRC_TOTAL 15}] \
    sum_over       [list $tot {MAGICDRC_TOTAL 17}] \
    rule_lost      [list {^MAGICDRC \{Metal1 spacing < 0.18 \(M1.b\)\} 4\n} {}] \
    no_total       [list {^MAGICDRC_TOTAL 16\n} {}] \
    two_totals     [list $tot "MAGICDRC_TOTAL 16\nMAGICDRC_TOTAL 16"] \
] {
    case "(i) Magic's log with $name: the parser stops" {
        magic_stops [edited magic_drc_violations.log magic_$name.log {*}$edits]
    }
}
case "(i) an empty Magic log: the parser stops" { stops { obra::magic_drc_counts "" } }

# ---- (j) drc.txt counts that are not counts or do not add up: the DRC judge fails
foreach {name f re sub} {
    klayout_fraction drc_clean.txt     {^nsrsa drc_klayout 0$} {nsrsa drc_klayout 0.0}
    klayout_word     drc_clean.txt     {^nsrsa drc_klayout 0$} {nsrsa drc_klayout x}
    klayout_negative drc_clean.txt     {^nsrsa drc_klayout 0$} {nsrsa drc_klayout -1}
    magic_word       drc_clean.txt     {^nsrsa drc_magic 0$}   {nsrsa drc_magic x}
    errors_fraction  drc_clean.txt     {^nsrsa drc_errors 0$}  {nsrsa drc_errors 0.0}
    errors_word      drc_clean.txt     {^nsrsa drc_errors 0$}  {nsrsa drc_errors x}
    errors_negative  drc_clean.txt     {^nsrsa drc_errors 0$}  {nsrsa drc_errors -1}
    errors_not_sum   drc_one_error.txt {^nsrsa drc_errors 1$}  {nsrsa drc_errors 0}
} {
    case "(j) drc.txt with $name ([string map {\\ {}} $sub]): DRC judge fails" {
        want fail [obra::drc_verdict [edited $f drc_$name.txt $re $sub]]
    }
}

# ---- (k) drc.txt that is not whole: the DRC judge fails
foreach {name re sub} {
    garbage_line   {^nsrsa drc_magic 0$} "nsrsa drc_magic 0\nSegmentation fault (core dumped)"
    garbage_word   {^nsrsa drc_magic 0$} "nsrsa drc_magic 0\ngarbage"
    extra_field    {^nsrsa drc_errors 0$} {nsrsa drc_errors 0 0}
    open_brace     {^nsrsa drc_errors 0$} "nsrsa drc_errors \{0"
} {
    case "(k) drc.txt with an unparsed line ($name): DRC judge fails" {
        want fail [obra::drc_verdict [edited drc_clean.txt drc_$name.txt $re $sub]]
    }
}
proc drc_fails {f} { want fail [obra::drc_verdict $f] }
proc drc_text_fails {text} { drc_fails [as_file drc_cut.txt $text] }
# a clean report CLEAN cut at every point before its last line is whole fails JUDGE (KIND drc|lvs), the
# whole one (the control, its trailing newline cut) passes, an empty one fails
proc cut_cases {tag kind clean judge} {
    case "$tag $kind.txt cut at every point before its last line is whole (mid-line cuts included): [string toupper $kind] judge fails" [list apply {{kind clean judge} {
        set t [obra::read_file [in $clean]]
        set r [every_cut $t [string length [string trimright $t]] ${kind}_text_fails]
        if {$r ne "ok"} { return $r }
        set f [file join $::tmp ${kind}_cut.txt]
        obra::write_atomic $f [string trimright $t]
        want pass [$judge $f]
    }} $kind $clean $judge]
    case "$tag an empty $kind.txt: [string toupper $kind] judge fails" [list apply {{kind} {
        set f [file join $::tmp ${kind}_empty.txt]
        obra::write_atomic $f ""
        ${kind}_fails $f
    }} $kind]
}
cut_cases (k) drc drc_clean.txt obra::drc_verdict

# ---- (l) density inside the tile's DRC verdict
foreach {n verdict} {1 fail 0 pass} {
    case "(l) a tile's drc.txt with drc_density $n and drc_errors 0: DRC judge ${verdict}s" {
        want $verdict [obra::drc_verdict [edited drc_clean.txt drc_density_$n.txt {^nsrsa drc_errors 0$} "nsrsa drc_density $n\nnsrsa drc_errors 0"]]
    }
}

# ---- (m) lvs.txt that is not whole: the LVS judge fails
proc lvs_fails {f} { want fail [obra::lvs_verdict $f] }
proc lvs_text_fails {text} { lvs_fails [as_file lvs_cut.txt $text] }
cut_cases (m) lvs lvs_clean.txt obra::lvs_verdict
foreach {name re sub} {
    property_x    {^nsrsa property_errors 0$} {nsrsa property_errors x}
    property_0.0  {^nsrsa property_errors 0$} {nsrsa property_errors 0.0}
    garbage_line  {^nsrsa lvs_klayout match$} "nsrsa lvs_klayout match\nSegmentation fault (core dumped)"
    short_line    {^nsrsa lvs_klayout match$} "nsrsa lvs_klayout match\nnsrsa lvs_netgen"
} {
    case "(m) lvs.txt with $name: LVS judge fails" {
        lvs_fails [edited lvs_clean.txt lvs_$name.txt $re $sub]
    }
}

# ---- (n) lvs.txt with one verdict off
foreach {name re sub} {
    ports_mismatch   {^nsrsa lvs_ports match$}   {nsrsa lvs_ports mismatch}
    netgen_mismatch  {^nsrsa lvs_netgen match$}  {nsrsa lvs_netgen mismatch}
    klayout_mismatch {^nsrsa lvs_klayout match$} {nsrsa lvs_klayout mismatch}
} {
    case "(n) lvs.txt with only $name: LVS judge fails" {
        lvs_fails [edited lvs_clean.txt lvs_$name.txt $re $sub]
    }
}
case "(n) lvs_clean.txt (every verdict match, 0 property errors): LVS judge passes" {
    want pass [obra::lvs_verdict [edited lvs_clean.txt lvs_clean_copy.txt {^nsrsa lvs_ports match$} {nsrsa lvs_ports match}]]
}

# ---- (o) a listed miss (make test and flow/layout_report.tcl): only a verdict that fails on the tile's density
# minima alone is the not-met item tile_density; a geometric error, with or without density, or density on
# another cell is not
foreach {cell v want} {
    array16 {drc_density 6 (density rules of the filled tile) in build/array16/drc.txt} tile_density
    array16 {drc_errors 1 (klayout 1, magic 0), drc_density 6 (density rules of the filled tile) in build/array16/drc.txt} {}
    array16 {drc_errors 1 (klayout 1, magic 0) in build/array16/drc.txt} {}
    nsrsa   {drc_density 1 (density rules of the filled tile) in build/nsrsa/drc.txt} {}
    array16 ok {}
} {
    case "(o) $cell verdict '$v': listed miss '$want'" {
        set got [obra::drc_density_miss $cell $v]
        expr {$got eq $want ? "ok" : "gave '$got'"}
    }
}

if {[llength $bad]} { puts [join $bad \n]; exit 1 }
puts ok
exit 0
