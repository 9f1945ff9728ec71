#!/usr/bin/env tclsh
# check.tcl -- hold measured figures against the specification table.
#   tclsh spec/check.tcl ?-results DIR? ?-post DIR? ?-committed DIR? ?-stage pre|layout|all? ?-spec FILE? ?-out FILE? ?-title T? ?-cols CORNERS? ?-rows IDS?
# -rows "ID ...": hold these rows only (make test's short Monte Carlo runs: the rows their benches measure); an ID
# the table does not hold stops the check (exit 2).
# -listed-may-pass 1: for a short run (fewer Monte Carlo samples than the run the list describes): a listed
# figure that passes here is printed with ~ and does not fail the check (the sample that fails the full run need
# not be among the short run's); a listed figure that fails is NOT MET as always, an unlisted one FAILS.
# -cols "fs sf ss_cold:ss ff_hot:ff": columns are these corners instead of tt/ss/ff; a column
# CORNER:BASE (BASE tt when left out) holds every row the table sets at corner BASE (a BASE=BASE
# entry) with the same limit at CORNER too: the skew corners under the typical rows, ss at -40 C
# under the ss rows, ff at 125 C under the ff rows.
# Results: DIR/<bench>_<corner>.txt with lines "figure value" (flow/bench.tcl -out).
# Prints  row | brief | limit | tt | ss | ff | margin | PASS/FAIL  and exits 1 on any
# FAIL or missing figure, 2 on bad input (one readable line).
# The list of figures not yet met (-notmet, spec/notmet.tcl: "notmet ROW CORNER STAGE {...}", STAGE
# pre = the -results figures, post = the -post figures): a failing figure on it is printed as
# NOT MET and does not fail the check; a figure on it that passes FAILS the check (the list must not
# go stale); the list is printed after the table. -listed-out FILE: the list entries this run
# evaluated ("ROW CORNER STAGE still-failing|passes"), so a test can see every entry was held.
# Every result file names its inputs ("# input PATH HASH", flow/bench.tcl): a result whose input
# changed since it was written is stale and stops the check (exit 2).
# -result-stage pre|v2: the stage the -results figures are listed under (default pre; v2: the version-2 amplifier,
# build/results_v2, issue 49).
# -committed DIR: a result missing from -results / -post is read from DIR/results / DIR/results_post,
# the committed copies `make xcorners` writes (flow/freeze.tcl; their "# input" lines name the sources
# they were made from, so a changed netlist or script makes them stale and stops the check). Figures
# read there are marked ^. No row is skipped: a figure neither run nor committed is MISSING (FAIL).
# The checker refuses the impossible: a figure or limit that is not a finite number (NaN, Inf, text),
# a stage other than pre or layout, min > max, a limit outside the row's physical bound, each stop
# with one line (exit 2); a figure outside the row's physical bound ("bound {lo hi}": a sigma, time,
# power, area or count below 0, a bitline swing beyond the supply, ...) FAILS as impossible, and the
# list of figures not yet met does not excuse it.
# Items of the list (spec/notmet.tcl "item ID {...}": cells, features, planted faults not built) are
# printed after the rows; flow/notmet.tcl runs their checks.
source [file join [file dirname [info script]] .. flow notmet_lib.tcl]

set opt [dict create -results [file join $obra::root build results] -stage pre \
    -spec [file join $obra::root spec table.tcl] -out "" -title "pre-layout" -post "" -cols "" \
    -notmet [file join $obra::root spec notmet.tcl] -listed-out "" -committed "" -rows "" -listed-may-pass 0 -result-stage pre]
if {[llength $argv] % 2} { obra::die "usage: check.tcl ?-results DIR? ?-post DIR? ?-committed DIR? ?-stage pre|layout|all? ?-spec FILE? ?-out FILE? ?-notmet FILE? ?-cols CORNERS?" }
foreach {k v} $argv {
    if {![dict exists $opt $k]} { obra::die "unknown option $k" }
    dict set opt $k $v
}
set stage [dict get $opt -stage]
# columns: name -> base column of the table (tt ss ff for the table's own columns)
set cols {}
foreach c [dict get $opt -cols] {
    if {![regexp {^(\w+?)(?::(tt|ss|ff))?$} $c -> cn base]} { obra::die "-cols entry '$c' is not CORNER or CORNER:tt|ss|ff" }
    obra::corner $cn
    dict set cols $cn [expr {$base eq "" ? "tt" : $base}]
}
set colnames [expr {[dict size $cols] ? [dict keys $cols] : {tt ss ff}}]
if {$stage ni {pre layout all}} { obra::die "unknown stage '$stage' (pre, layout, all)" }
# the stage of the -results figures on the not-met list: pre (the schematics), or v2 (the version-2 amplifier's
# schematic among the extracted other cells, build/results_v2: issue 49); the -post figures are post
set rstage [dict get $opt -result-stage]
if {$rstage ni {pre v2}} { obra::die "-result-stage '$rstage' is neither pre nor v2" }
set maypass [dict get $opt -listed-may-pass]
if {$maypass ni {0 1}} { obra::die "-listed-may-pass '$maypass' is neither 0 nor 1" }
set nmaypass 0

# --- read the spec table ---------------------------------------------------
set rows {}
# a finite decimal number (no NaN, Inf, hex or text)
proc finite {v} {
    expr {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]{1,3})?$} $v] && abs(double($v)) < 1e300}
}
# V outside the physical bound B {lo hi} ("" = no bound on that side)
proc outside {v b} {
    lassign $b lo hi
    expr {($lo ne "" && $v < $lo) || ($hi ne "" && $v > $hi)}
}
# a corner row of the spec (the MOS section, the MiM corner paired with it, temperature, supply): it must
# be the corner flow/common.tcl runs the benches at, field by field
set spec_corners {}
proc corner {name body} {
    global spec_corners
    if {[catch {dict size $body}]} { obra::die "spec corner '$name': body is not a key/value list" }
    if {[lsort [dict keys $body]] ne {cap mos temp vdd}} { obra::die "spec corner '$name': fields [lsort [dict keys $body]] (want mos cap temp vdd)" }
    if {![dict exists $obra::corners $name]} { obra::die "spec corner '$name': flow/common.tcl has no such corner" }
    set run [obra::corner $name]
    foreach k {mos cap temp vdd} {
        set a [dict get $body $k]; set b [dict get $run $k]
        if {$a ne $b && !([string is double -strict $a] && [string is double -strict $b] && $a == $b)} {
            obra::die "spec corner '$name': $k is $a in the spec, $b in flow/common.tcl"
        }
    }
    dict set spec_corners $name $body
}
proc row {id body} {
    global rows
    set need {brief min max unit corners bench figure stage reason bound}
    if {[catch {dict size $body}]} { obra::die "spec row '$id': body is not a key/value list" }
    foreach k $need {
        if {![dict exists $body $k]} { obra::die "spec row '$id': field '$k' missing" }
    }
    foreach k [dict keys $body] {
        if {$k ni $need} { obra::die "spec row '$id': unknown field '$k'" }
    }
    foreach k {min max} {
        set v [dict get $body $k]
        if {$v ne "" && ![finite $v]} { obra::die "spec row '$id': $k '$v' is not a number" }
    }
    set min [dict get $body min]; set max [dict get $body max]
    if {$min eq "" && $max eq ""} { obra::die "spec row '$id': no limit" }
    if {$min ne "" && $max ne "" && $min > $max} { obra::die "spec row '$id': min $min > max $max" }
    if {[dict get $body stage] ni {pre layout}} { obra::die "spec row '$id': stage '[dict get $body stage]' is not pre or layout" }
    # the physical bound {lo hi} ("" = none on that side): at least one side, lo <= hi, the limits inside it
    set b [dict get $body bound]
    if {[catch {llength $b} n] || $n != 2} { obra::die "spec row '$id': bound '$b' is not {lo hi}" }
    lassign $b lo hi
    foreach v [list $lo $hi] { if {$v ne "" && ![finite $v]} { obra::die "spec row '$id': bound '$v' is not a number" } }
    if {$lo eq "" && $hi eq ""} { obra::die "spec row '$id': bound has no side" }
    if {$lo ne "" && $hi ne "" && $lo > $hi} { obra::die "spec row '$id': bound lo $lo > hi $hi" }
    foreach v [list $min $max] {
        if {$v ne "" && [outside $v $b]} { obra::die "spec row '$id': limit $v outside its physical bound {$lo $hi}" }
    }
    foreach c [dict get $body corners] {
        if {![regexp {^(tt|ss|ff)=(\w+)$} $c -> col cor]} { obra::die "spec row '$id': corner '$c' is not col=corner with col tt, ss or ff" }
        obra::corner $cor
    }
    if {[dict exists $rows $id]} { obra::die "spec row '$id' defined twice" }
    dict set rows $id $body
}
set specfile [dict get $opt -spec]
if {![file readable $specfile]} { obra::die "spec file $specfile not found" }
if {[catch {source $specfile} err]} { obra::die "spec file $specfile: $err" }
if {![dict size $rows]} { obra::die "spec file $specfile holds no rows" }
set only [dict get $opt -rows]
foreach id $only { if {![dict exists $rows $id]} { obra::die "-rows: the spec holds no row '$id'" } }
foreach c [dict keys $obra::corners] { if {![dict exists $spec_corners $c]} { obra::die "spec file $specfile has no corner row for $c (flow/common.tcl runs it)" } }

# --- the list of figures not yet met (obra::read_notmet: rows and items) --------------------------------
set notmet [dict create]; set items [dict create]
set nmfile [dict get $opt -notmet]
if {$nmfile ne ""} {
    set nm [obra::read_notmet $nmfile]
    set notmet [dict get $nm rows]; set items [dict get $nm items]
    foreach k [dict keys $notmet] { if {![dict exists $rows [lindex $k 0]]} { obra::die "not-met list: no spec row '[lindex $k 0]'" } }
}
set listed_seen {}

# --- hold figures against limits --------------------------------------------
proc fmt {v} { if {$v eq ""} { return "-" }; return [format %.6g $v] }
set dirs [list [dict get $opt -results]]
if {[dict get $opt -post] ne ""} { lappend dirs [dict get $opt -post] }
set cache [dict create]
set comm [dict get $opt -committed]
if {$comm ne "" && ![file isdirectory $comm]} { obra::die "committed results folder $comm not found" }
set ncommitted 0
set lines {}
set nfail 0; set npass 0; set nnotmet 0
set w [expr {[llength $dirs] == 2 ? 19 : 9}]
set hdr [expr {[llength $dirs] == 2 ? " (pre / post)" : ""}]
set cfmt [string repeat "%-${w}s | " [llength $colnames]]
lappend lines [format "%-18s | %-52s | %-13s | $cfmt%-10s | %s" row brief limit \
    {*}[lreplace $colnames 0 0 [lindex $colnames 0]$hdr] margin result]
lappend lines [string repeat - [expr {101 + ($w + 3)*[llength $colnames]}]]
dict for {id r} $rows {
    if {$stage ne "all" && [dict get $r stage] ne $stage} continue
    if {[llength $only] && $id ni $only} continue
    set min [dict get $r min]; set max [dict get $r max]; set unit [dict get $r unit]
    set lim [expr {$min eq "" ? "<= $max" : ($max eq "" ? ">= $min" : "$min..$max")}]
    set col [dict create]
    foreach cn $colnames { dict set col $cn "" }
    set status PASS; set margin ""
    set rc [dict get $r corners]
    if {[dict size $cols]} {
        # extra corners: column X:BASE holds the row if the table sets it at BASE
        set rc {}
        dict for {cn base} $cols { if {"$base=$base" in [dict get $r corners]} { lappend rc $cn=$cn } }
        if {![llength $rc]} continue
    }
    set nlisted 0; set stale {}; set impossible {}; set overb {}
    foreach c $rc {
        regexp {^(\w+?)=(\w+)$} $c -> cn cor
        set cells {}
        foreach resdir $dirs stg [list $rstage post] {
            if {$resdir eq ""} continue
            set fname [dict get $r bench]_$cor.txt
            set f [file join $resdir $fname]
            set mark ""
            # a figure not run here: the committed copy (make xcorners), if there is one
            set cf [expr {$comm ne "" ? [file join $comm [dict get {pre results post results_post v2 results_v2} $stg] $fname] : ""}]
            if {![file exists $f] && $cf ne "" && [file exists $cf]} { set f $cf; set mark ^; set ncommitted 1 }
            if {![dict exists $cache $f]} {
                if {[file exists $f]} {
                    set bad [obra::stale_inputs $f]
                    if {$bad ne ""} { obra::die "stale result [obra::relpath $f]: $bad (re-run its bench[expr {$mark ne "" ? "; make xcorners writes the committed copy" : ""}])" }
                }
                dict set cache $f [expr {[file exists $f] ? [obra::read_results $f] : {}}]
            }
            set res [dict get $cache $f]
            set key "$id $cor $stg"
            set listed [dict exists $notmet $key]
            # Monte Carlo samples over ngspice's budget (flow/ngspice.tcl) are undefined: the row fails,
            # whatever the list says
            if {[dict exists $res n_overbudget] && [dict get $res n_overbudget] != 0} {
                lappend cells "OVERBUDGET$mark"; lappend overb "$cor $stg [dict get $res n_overbudget] sample(s) over the ngspice budget (undefined)"
                if {$listed} { lappend listed_seen "$key overbudget" }
                continue
            }
            if {![dict exists $res [dict get $r figure]]} {
                lappend cells MISSING; set status FAIL; continue
            }
            set v [dict get $res [dict get $r figure]]
            if {![finite $v]} { obra::die "[obra::relpath $f]: figure [dict get $r figure] '$v' is not a finite number" }
            # outside the physical bound: impossible, whatever the list says
            if {[outside $v [dict get $r bound]]} {
                lappend cells "[fmt $v]!"; lappend impossible "$cor $stg [fmt $v] outside {[dict get $r bound]}"
                if {$listed} { lappend listed_seen "$key impossible [fmt $v]" }
                continue
            }
            set m {}
            if {$min ne ""} { lappend m [expr {$v - $min}] }
            if {$max ne ""} { lappend m [expr {$max - $v}] }
            set m [tcl::mathfunc::min {*}$m]
            if {$listed} {
                lappend listed_seen "$key [expr {$m < 0 ? "still-failing" : "passes"}] [fmt $v]"
                if {$m < 0} { lappend cells "[fmt $v]*$mark"; incr nlisted; continue }
                if {$maypass} { lappend cells "[fmt $v]~$mark"; incr nmaypass; continue }
                lappend stale $key; set status FAIL
            }
            lappend cells [fmt $v]$mark
            if {$margin eq "" || $m < $margin} { set margin $m }
            if {$m < 0} { set status FAIL }
        }
        dict set col $cn [join $cells " / "]
    }
    if {$status ne "FAIL" && $nlisted} { set status "NOT MET (listed*)" }
    if {[llength $stale]} { set status "FAIL (listed as not met, but passes: [join $stale {, }])" }
    if {[llength $impossible]} { set status "FAIL (impossible: [join $impossible {, }])" }
    if {[llength $overb]} { set status "FAIL (undefined: [join $overb {, }])" }
    if {$status eq "FAIL" || [string match "FAIL*" $status]} { incr nfail } elseif {$status eq "PASS"} { incr npass } else { incr nnotmet }
    set mtxt [expr {$margin eq "" ? "-" : "[fmt $margin] $unit"}]
    lappend lines [format "%-18s | %-52s | %-13s | $cfmt%-10s | %s" $id \
        [string range [dict get $r brief] 0 51] "$lim $unit" {*}[dict values $col] $mtxt $status]
    if {[dict get $r reason] ne ""} { lappend lines "    revised: [dict get $r reason]" }
}
# results folders as printed: relative to the project root when inside it (no machine path in a report)
set resdir [join [lmap d $dirs {obra::relpath $d}] " | "]
lappend lines "spec check ([dict get $opt -title], stage $stage, results $resdir): $npass rows PASS, $nfail rows FAIL, $nnotmet rows NOT MET (on the list)"
if {$ncommitted} { lappend lines "^ = figure from the committed results in [obra::relpath $comm] (make xcorners; their inputs unchanged)" }
lappend lines "! = outside the row's physical bound: impossible, a FAIL whatever the list says"
if {$nmaypass} { lappend lines "~ = listed as not met for the run the list describes, passes in this shorter run ($nmaypass figure(s); -listed-may-pass)" }
lappend lines "figures not yet met ([expr {$nmfile eq "" ? "no list" : [file tail $nmfile]}]: [dict size $notmet] rows, [dict size $items] items; * in the table = listed):"
if {![dict size $notmet] && ![dict size $items]} { lappend lines "    (none)" }
dict for {k b} $notmet {
    lappend lines [format "    row  %-30s measured %-10s %s (issue %s)" $k [dict get $b measured] [dict get $b reason] [dict get $b issue]]
}
dict for {k b} $items {
    lappend lines [format "    item %-30s %s; today: %s (issue %s)" $k [dict get $b what] [dict get $b best] [dict get $b issue]]
}
set text [join $lines \n]\n
puts -nonewline $text
if {[dict get $opt -out] ne ""} { obra::write_atomic [dict get $opt -out] $text }
if {[dict get $opt -listed-out] ne ""} { obra::write_atomic [dict get $opt -listed-out] [join $listed_seen \n]\n }
exit [expr {$nfail ? 1 : 0}]
