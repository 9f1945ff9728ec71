# signoff_lib.tcl -- reading the sign-off tools' verdicts and judging the per-cell reports.
# flow/layout.tcl writes build/CELL/drc.txt and build/CELL/lvs.txt with the parsers and report
# lines below; flow/layout_report.tcl and tests/run.tcl judge those reports with obra::drc_verdict
# and obra::lvs_verdict ("ok" or the reason); tests/judges.tcl feeds every piece one violation and
# garbled input. The parsers fail closed: a tool output they cannot read in full stops the step
# (obra::die: one line, exit 2, no report), never counts as clean.
if {[info procs ::obra::die] eq ""} { source [file join [file dirname [file normalize [info script]]] common.tcl] }

# ---------------------------------------------------------------- DRC
# KLayout .lyrdb reports FILES -> dict rule -> number of violations. Every <item> must carry one
# readable <category> (the deck writes 'RULE'; a CDATA section or XML entities are read as XML
# has them) and, when it has one, an integer <multiplicity> (the item counts that many); the file
# must be a whole report database. Anything else stops: an item that cannot be read is never
# dropped. A rule without items is not in the dict.
proc obra::xml_text {s} {
    set s [string trim $s]
    if {[regexp {^<!\[CDATA\[(.*)\]\]>$} $s -> inner]} { return $inner }
    if {[string first < $s] >= 0} { return -code error "markup inside the element" }
    return [string map {&lt; < &gt; > &quot; \" &apos; ' &amp; &} $s]
}
proc obra::lyrdb_counts {files} {
    set d [dict create]
    if {![llength $files]} { obra::die "no KLayout DRC report to read" }
    foreach f $files {
        set rel [obra::relpath $f]
        if {![file exists $f]} { obra::die "KLayout DRC report $rel missing" }
        set t [obra::read_file $f]
        if {![regexp {<report-database>} $t] || ![regexp {</report-database>\s*$} $t]} {
            obra::die "KLayout DRC report $rel is not a whole report database (empty or truncated)"
        }
        set nopen [regexp -all {<item>} $t]
        set bodies [regexp -all -inline {<item>(.*?)</item>} $t]
        if {[llength $bodies]/2 != $nopen} { obra::die "KLayout DRC report $rel: $nopen <item> tags, [expr {[llength $bodies]/2}] closed" }
        set i 0
        foreach {- body} $bodies {
            incr i
            set cats [regexp -all -inline {<category>(.*?)</category>} $body]
            if {[llength $cats] != 2 || [catch {obra::xml_text [lindex $cats 1]} r]} {
                obra::die "KLayout DRC report $rel: item $i has no readable category"
            }
            set r [string map {\n \\n \r \\r} [string trim $r]]
            if {[string index $r 0] eq "'" && [string index $r end] eq "'" && [string length $r] >= 2} { set r [string range $r 1 end-1] }
            if {![regexp {^[A-Za-z0-9_.+:-]+$} $r]} { obra::die "KLayout DRC report $rel: item $i has category '$r', not a rule name" }
            set n 1
            if {[regexp {<multiplicity>(.*?)</multiplicity>} $body -> m]} {
                set m [string map {\n \\n \r \\r} [string trim $m]]
                if {![string is integer -strict $m] || $m < 1} { obra::die "KLayout DRC report $rel: item $i has multiplicity '$m'" }
                set n $m
            }
            dict incr d $r $n
        }
    }
    return $d
}
# Magic's count lines, as flow/layout.tcl's DRC script prints them: "MAGICDRC {WHY} N" per rule and
# one "MAGICDRC_TOTAL N". TEXT -> {total dict(why -> n)}. Every such line must parse with an integer
# count and the rule counts must add up to the total, else the step stops.
proc obra::magic_drc_counts {text} {
    set totals [regexp -all -inline -line {^MAGICDRC_TOTAL.*$} $text]
    if {[llength $totals] != 1 || ![regexp {^MAGICDRC_TOTAL (\d+)$} [lindex $totals 0] -> nm]} {
        obra::die "Magic DRC gave [expr {[llength $totals] ? "an unreadable total '[lindex $totals 0]'" : "no count"}]"
    }
    set md [dict create]; set sum 0
    foreach line [regexp -all -inline -line {^MAGICDRC .*$} $text] {
        if {[catch {llength $line} nl] || $nl != 3 || ![string is integer -strict [lindex $line 2]] || [lindex $line 2] < 0} {
            obra::die "Magic DRC: unreadable count line '$line'"
        }
        dict incr md [lindex $line 1] [lindex $line 2]
        incr sum [lindex $line 2]
    }
    if {$sum != $nm} { obra::die "Magic DRC: the rule counts add up to $sum, the total says $nm" }
    return [list $nm $md]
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
# with the density rules (drc_density line). drc_errors = the geometric rules (deck + Magic);
# drc_density = the density rules of a filled tile. The DRC verdict fails on either.
# The tile's density minima are on the list of what is not yet met (spec/notmet.tcl item tile_density):
# a DRC verdict V of CELL that fails on them alone -> that item's id (the caller holds it against the
# list), else "".
proc obra::drc_density_miss {cell v} {
    expr {$cell eq "array16" && [regexp {^drc_density \d+ \([^)]*\) in \S+$} $v] ? "tile_density" : ""}
}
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
# The output must hold netgen's "Final result:" line with a verdict it is known to print
# (netgen.tcl's lvs procedure: "Circuits match uniquely." or a failure); an output without it
# (truncated, empty) or with another text stops the step.
proc obra::netgen_verdict {text} {
    set finals [regexp -all -inline -line {^Final result: ?.*$} $text]
    if {[llength $finals] != 1} {
        obra::die "netgen output has [expr {[llength $finals] ? "[llength $finals] 'Final result' lines" : "no 'Final result' line (empty or truncated)"}]"
    }
    set fin [string trim [string range [lindex $finals 0] 13 end]]
    # the verdict may stand on the next line when the final line only opens it
    if {$fin eq ""} {
        regexp -line {^Final result: *\n(.*)$} $text -> fin
        set fin [string trim $fin]
    }
    switch -regexp -- $fin {
        {^Circuits match uniquely\.$} { set match 1 }
        {^Netlists do not match\.$} - {^Subcell\(s\) failed matching\.$} - {^Top level cell failed pin matching\.$} -
        {^Circuits match uniquely with port errors\.$} - {^Circuits match with \d+ symmetr(y|ies)\.$} { set match 0 }
        default { obra::die "netgen output: unknown final result '$fin'" }
    }
    set nprop [llength [regexp -all -inline -line {^.*\(delta=.*$} $text]]
    set propflag [regexp {Property errors were found|The following cells had property errors} $text]
    if {$propflag && $nprop == 0} { set nprop 1 }
    set ok [expr {$match && !$propflag && $nprop == 0}]
    return [dict create netgen [expr {$ok ? "match" : "mismatch"}] property_errors $nprop]
}
# KLayout run_lvs.py exits 0 either way: match only when its log TEXT says so, mismatch only when it
# says that; a log that says neither, or that never reached the run's end line, stops the step.
proc obra::klayout_lvs_verdict {text} {
    set m [regexp {Congratulations! Netlists match\.} $text]
    set x [regexp {Netlists don't match|ERROR : Netlists don.t match} $text]
    if {![regexp {LVS Total Run time} $text]} { obra::die "KLayout LVS log has no 'LVS Total Run time' line (the run did not finish)" }
    if {$m == $x} { obra::die "KLayout LVS log says [expr {$m ? "both match and mismatch" : "neither match nor mismatch"}]" }
    expr {$m ? "match" : "mismatch"}
}
# Port order: the .subckt line of the schematic SCH, of the extracted layout LAY and the PIN order of
# the LEF (each a list of names; LEF may be {} when the cell has no LEF) -> "" when all three agree,
# else one line naming the first two ports that differ.
proc obra::port_order_diff {sch lay lef} {
    foreach {what other} [list layout $lay LEF $lef] {
        if {$what eq "LEF" && ![llength $other]} continue
        if {$other eq $sch} continue
        if {[lsort $other] ne [lsort $sch]} {
            return "the $what ports {$other} are not the schematic's {$sch}"
        }
        for {set i 0} {$i < [llength $sch]} {incr i} {
            if {[lindex $sch $i] ne [lindex $other $i]} {
                set a [lindex $sch $i]; set b [lindex $other $i]
                return "port order: the schematic has $a at position [expr {$i+1}] where the $what has $b ($a and $b swapped or moved)"
            }
        }
    }
    return ""
}
# The verdict lines of lvs.txt (PORTS: match|mismatch, the port-order comparison; no default, so that a
# caller cannot leave it out and write a match)
proc obra::lvs_lines {cell ng kl nprop ports} {
    return "$cell lvs_netgen $ng\n$cell lvs_klayout $kl\n$cell property_errors $nprop\n$cell lvs_ports $ports\n"
}

# ---------------------------------------------------------------- judges
# A report's count lines, read strictly: every line that is not a comment or blank must be
# "CELL KEY VALUE" with KEY one of KEYS and one CELL throughout; -> dict KEY VALUE, or an error
# naming the first line that is not so (an unparsed line is never skipped).
proc obra::strict_report {report keys} {
    set d [dict create]; set cell ""
    set n 0
    foreach line [split [obra::read_file $report] \n] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} nl] || $nl != 3} { return -code error "unparsed line $n '$line'" }
        lassign $line c k v
        if {[lindex $line 0] in {klayout magic}} continue
        if {$k ni $keys} { return -code error "unknown key on line $n '$line'" }
        if {$cell eq ""} { set cell $c } elseif {$c ne $cell} { return -code error "line $n names cell $c, not $cell" }
        if {[dict exists $d $k]} { return -code error "$k twice (line $n)" }
        dict set d $k $v
    }
    return $d
}
# REPORT: a build/CELL/drc.txt of flow/layout.tcl. "ok" when it holds drc_errors 0 (and, for a tile
# checked with the density rules, drc_density 0), else the reason. Every count must be a
# non-negative integer and drc_errors = drc_klayout + drc_magic.
proc obra::drc_verdict {report} {
    set f [obra::relpath $report]
    if {![file exists $report]} { return "no DRC report $f" }
    if {[catch {obra::strict_report $report {drc_klayout drc_magic drc_density drc_errors}} d]} { return "$d in $f" }
    foreach k {drc_klayout drc_magic drc_errors} { if {![dict exists $d $k]} { return "no $k line in $f" } }
    dict for {k n} $d {
        if {![string is integer -strict $n] || $n < 0} { return "$k '$n' is not a count in $f" }
    }
    set n [dict get $d drc_errors]
    if {$n != [dict get $d drc_klayout] + [dict get $d drc_magic]} {
        return "drc_errors $n is not drc_klayout [dict get $d drc_klayout] + drc_magic [dict get $d drc_magic] in $f"
    }
    set why {}
    if {$n > 0} { lappend why "drc_errors $n (klayout [dict get $d drc_klayout], magic [dict get $d drc_magic])" }
    if {[dict exists $d drc_density] && [dict get $d drc_density] > 0} { lappend why "drc_density [dict get $d drc_density] (density rules of the filled tile)" }
    expr {[llength $why] ? "[join $why {, }] in $f" : "ok"}
}
# REPORT: a build/CELL/lvs.txt. "ok" when netgen and KLayout match, there is no property error and
# the port order agrees, else what failed.
proc obra::lvs_verdict {report} {
    set f [obra::relpath $report]
    if {![file exists $report]} { return "no LVS report $f" }
    if {[catch {obra::strict_report $report {lvs_netgen lvs_klayout property_errors lvs_ports}} d]} { return "$d in $f" }
    set why {}
    foreach k {lvs_netgen lvs_klayout property_errors lvs_ports} {
        if {![dict exists $d $k]} { lappend why "no $k line" }
    }
    if {[llength $why]} { return "[join $why {, }] in $f" }
    foreach {k tool} {lvs_netgen netgen lvs_klayout klayout lvs_ports "port order"} {
        if {[dict get $d $k] ne "match"} { lappend why "$tool [dict get $d $k]" }
    }
    set np [dict get $d property_errors]
    if {![string is integer -strict $np] || $np < 0} {
        lappend why "property_errors '$np' is not a count"
    } elseif {$np > 0} { lappend why "property errors $np" }
    expr {[llength $why] ? "[join $why {, }] in $f" : "ok"}
}
