# signoff_lib.tcl -- reading the sign-off tools' verdicts and judging the per-cell reports.
# flow/layout.tcl writes build/CELL/drc.txt and build/CELL/lvs.txt with the parsers and report
# lines below; flow/layout_report.tcl and tests/run.tcl judge those reports with obra::drc_verdict
# and obra::lvs_verdict ("ok" or the reason); tests/judges.tcl feeds every piece one violation.
if {[info procs ::obra::die] eq ""} { source [file join [file dirname [file normalize [info script]]] common.tcl] }

# ---------------------------------------------------------------- DRC
# KLayout .lyrdb reports FILES -> dict rule -> number of violations (every <item> carries one
# <category>'RULE'</category>; a rule without items is not in the dict).
proc obra::lyrdb_counts {files} {
    set d [dict create]
    foreach f $files {
        foreach {- body} [regexp -all -inline {<item>(.*?)</item>} [obra::read_file $f]] {
            if {[regexp {<category>'?([^<']+)'?</category>} $body -> r]} { dict incr d $r }
        }
    }
    return $d
}
# The deck's density rules (global/window densities of a filled tile), counted apart from the
# geometric rules.
proc obra::is_density_rule {r} {
    regexp {^(AFil\.g\d?|GFil\.g|LBE\.i|Slt\.i|M\d\.[jk]|M\d?Fil\.[hk]|TM[12]\.[cd])$} $r
}
# KLayout counts KD (rule -> n) -> {geometric density}
proc obra::drc_split {kd} {
    set nk 0; set nd 0
    dict for {r n} $kd { if {[obra::is_density_rule $r]} { incr nd $n } else { incr nk $n } }
    return [list $nk $nd]
}
# The count lines that end drc.txt: KLayout counts KD, Magic's total NM, DENS = the cell is checked
# with the density rules (drc_density line). drc_errors = the geometric rules (deck + Magic); the
# density rules are reported, not waived, but not in drc_errors.
proc obra::drc_lines {cell kd nm dens} {
    lassign [obra::drc_split $kd] nk nd
    set t "$cell drc_klayout $nk\n$cell drc_magic $nm\n"
    if {$dens} { append t "$cell drc_density $nd\n" }
    append t "$cell drc_errors [expr {$nk + $nm}]\n"
    return $t
}

# ---------------------------------------------------------------- LVS
# netgen's LVS output TEXT -> dict {netgen match|mismatch property_errors N}. netgen prints
# "Circuits match uniquely" and exits 0 with wrong device sizes too: a size out of tolerance only
# shows as "Property errors were found" and one "(delta=..., cutoff=...)" line per property.
proc obra::netgen_verdict {text} {
    set nprop [llength [regexp -all -inline -line {^.*\(delta=.*$} $text]]
    set propflag [regexp {Property errors were found} $text]
    if {$propflag && $nprop == 0} { set nprop 1 }
    set ok [expr {[regexp {Circuits match uniquely} $text] && !$propflag && $nprop == 0}]
    return [dict create netgen [expr {$ok ? "match" : "mismatch"}] property_errors $nprop]
}
# KLayout run_lvs.py exits 0 either way: match only when its log TEXT says so.
proc obra::klayout_lvs_verdict {text} {
    expr {[regexp {Congratulations! Netlists match\.} $text] ? "match" : "mismatch"}
}
# The verdict lines of lvs.txt
proc obra::lvs_lines {cell ng kl nprop} {
    return "$cell lvs_netgen $ng\n$cell lvs_klayout $kl\n$cell property_errors $nprop\n"
}

# ---------------------------------------------------------------- judges
# REPORT: a build/CELL/drc.txt of flow/layout.tcl. "ok" when it holds drc_errors 0, else the reason.
proc obra::drc_verdict {report} {
    set f [obra::relpath $report]
    if {![file exists $report]} { return "no DRC report $f" }
    set d [obra::read_report $report]
    if {![dict exists $d drc_errors]} { return "no drc_errors line in $f" }
    set n [dict get $d drc_errors]
    if {![string is integer -strict $n] || $n < 0} { return "drc_errors '$n' is not a count in $f" }
    if {$n == 0} { return ok }
    set by {}
    foreach k {drc_klayout drc_magic} { if {[dict exists $d $k]} { lappend by "[string range $k 4 end] [dict get $d $k]" } }
    return "drc_errors $n ([join $by {, }]) in $f"
}
# REPORT: a build/CELL/lvs.txt. "ok" when netgen and KLayout match and there is no property error,
# else what failed.
proc obra::lvs_verdict {report} {
    set f [obra::relpath $report]
    if {![file exists $report]} { return "no LVS report $f" }
    set d [obra::read_report $report]
    set why {}
    foreach k {lvs_netgen lvs_klayout property_errors} {
        if {![dict exists $d $k]} { lappend why "no $k line" }
    }
    if {[llength $why]} { return "[join $why {, }] in $f" }
    foreach {k tool} {lvs_netgen netgen lvs_klayout klayout} {
        if {[dict get $d $k] ne "match"} { lappend why "$tool [dict get $d $k]" }
    }
    set np [dict get $d property_errors]
    if {![string is integer -strict $np] || $np < 0} {
        lappend why "property_errors '$np' is not a count"
    } elseif {$np > 0} { lappend why "property errors $np" }
    expr {[llength $why] ? "[join $why {, }] in $f" : "ok"}
}
