#!/usr/bin/env tclsh
# tests/judges.tcl -- the DRC and LVS judges (flow/signoff_lib.tcl) fed one violation and one
# property error. Inputs in tests/cases/ (each file says how it was made); no tool runs.
#   tclsh tests/judges.tcl   prints "ok" and exits 0 when every case behaves, else one line per
#                            failing case and exits 1.
# (a) a KLayout .lyrdb with exactly one <item> counts 1 and its drc.txt fails the DRC judge; the same
#     report without the item counts 0 and passes;
# (b) drc.txt with drc_errors 1 fails, 0 passes, without the drc_errors line fails, no file fails;
# (c) a real netgen output with one property error gives property_errors 1 and mismatch, and its
#     lvs.txt fails the LVS judge; a clean netgen output gives match, 0 and passes;
# (d) lvs.txt with property_errors 1 (both tools match) fails, with only KLayout mismatching fails,
#     all clean passes, no file fails.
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
        obra::write_atomic $rep "# from $f\n[obra::lvs_lines judges [dict get $v netgen] match [dict get $v property_errors]]"
        want $verdict [obra::lvs_verdict $rep]
    }
}
case "(c) KLayout's log: match only on its 'Congratulations' line" {
    set a [obra::klayout_lvs_verdict "INFO : Congratulations! Netlists match.\n"]
    set b [obra::klayout_lvs_verdict "ERROR : Netlists don't match\n"]
    expr {$a eq "match" && $b eq "mismatch" ? "ok" : "gave $a / $b"}
}

# ---- (d) lvs.txt -> LVS judge
foreach {f verdict} {lvs_property_error.txt fail lvs_klayout_mismatch.txt fail lvs_clean.txt pass no_such_lvs.txt fail} {
    case "(d) $f: LVS judge ${verdict}s" { want $verdict [obra::lvs_verdict [in $f]] }
}

if {[llength $bad]} { puts [join $bad \n]; exit 1 }
puts ok
exit 0
