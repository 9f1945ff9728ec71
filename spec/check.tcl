#!/usr/bin/env tclsh
# check.tcl -- hold measured figures against the specification table.
#   tclsh spec/check.tcl ?-results DIR? ?-post DIR? ?-stage pre|layout|all? ?-skip BENCHES? ?-spec FILE? ?-out FILE? ?-title T? ?-cols CORNERS?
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
source [file join [file dirname [info script]] .. flow common.tcl]

set opt [dict create -results [file join $obra::root build results] -stage pre \
    -spec [file join $obra::root spec table.tcl] -out "" -title "pre-layout" -post "" -skip "" -cols "" \
    -notmet [file join $obra::root spec notmet.tcl] -listed-out ""]
if {[llength $argv] % 2} { obra::die "usage: check.tcl ?-results DIR? ?-post DIR? ?-stage pre|layout|all? ?-skip BENCHES? ?-spec FILE? ?-out FILE?" }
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

# --- read the spec table ---------------------------------------------------
set rows {}
proc row {id body} {
    global rows
    set need {brief min max unit corners bench figure stage reason}
    if {[catch {dict size $body}]} { obra::die "spec row '$id': body is not a key/value list" }
    foreach k $need {
        if {![dict exists $body $k]} { obra::die "spec row '$id': field '$k' missing" }
    }
    foreach k [dict keys $body] {
        if {$k ni $need} { obra::die "spec row '$id': unknown field '$k'" }
    }
    foreach k {min max} {
        set v [dict get $body $k]
        if {$v ne "" && ![string is double -strict $v]} { obra::die "spec row '$id': $k '$v' is not a number" }
    }
    if {[dict get $body min] eq "" && [dict get $body max] eq ""} { obra::die "spec row '$id': no limit" }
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

# --- the list of figures not yet met --------------------------------------------------
set notmet [dict create]
proc notmet {id corner stage body} {
    global notmet rows
    if {![dict exists $rows $id]} { obra::die "not-met list: no spec row '$id'" }
    obra::corner $corner
    if {$stage ni {pre post}} { obra::die "not-met list: $id $corner: stage '$stage' is not pre or post" }
    if {[catch {dict size $body}]} { obra::die "not-met list: $id $corner $stage: body is not a key/value list" }
    foreach k {measured reason issue} {
        if {![dict exists $body $k] || [string trim [dict get $body $k]] eq ""} { obra::die "not-met list: $id $corner $stage: field '$k' missing" }
    }
    if {[dict exists $notmet "$id $corner $stage"]} { obra::die "not-met list: $id $corner $stage listed twice" }
    dict set notmet "$id $corner $stage" $body
}
set nmfile [dict get $opt -notmet]
if {$nmfile ne ""} {
    if {![file readable $nmfile]} { obra::die "not-met list $nmfile not found" }
    if {[catch {source $nmfile} err]} { obra::die "not-met list $nmfile: $err" }
}
set listed_seen {}

# --- hold figures against limits --------------------------------------------
proc fmt {v} { if {$v eq ""} { return "-" }; return [format %.4g $v] }
set dirs [list [dict get $opt -results]]
if {[dict get $opt -post] ne ""} { lappend dirs [dict get $opt -post] }
set cache [dict create]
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
    # -skip: rows measured by these benches are left out (CI's post-layout check skips the MC rows,
    # which `make post` covers)
    if {[dict get $r bench] in [dict get $opt -skip]} continue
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
    set nlisted 0; set stale {}
    foreach c $rc {
        regexp {^(\w+?)=(\w+)$} $c -> cn cor
        set cells {}
        foreach resdir $dirs stg {pre post} {
            if {$resdir eq ""} continue
            set f [file join $resdir [dict get $r bench]_$cor.txt]
            if {![dict exists $cache $f]} {
                if {[file exists $f]} {
                    set bad [obra::stale_inputs $f]
                    if {$bad ne ""} { obra::die "stale result $f: $bad (re-run its bench)" }
                }
                dict set cache $f [expr {[file exists $f] ? [obra::read_results $f] : {}}]
            }
            set res [dict get $cache $f]
            set key "$id $cor $stg"
            set listed [dict exists $notmet $key]
            if {![dict exists $res [dict get $r figure]]} {
                lappend cells MISSING; set status FAIL; continue
            }
            set v [dict get $res [dict get $r figure]]
            set m {}
            if {$min ne ""} { lappend m [expr {$v - $min}] }
            if {$max ne ""} { lappend m [expr {$max - $v}] }
            set m [tcl::mathfunc::min {*}$m]
            if {$listed} {
                lappend listed_seen "$key [expr {$m < 0 ? "still-failing" : "passes"}] [fmt $v]"
                if {$m < 0} { lappend cells "[fmt $v]*"; incr nlisted; continue }
                lappend stale $key; set status FAIL
            }
            lappend cells [fmt $v]
            if {$margin eq "" || $m < $margin} { set margin $m }
            if {$m < 0} { set status FAIL }
        }
        dict set col $cn [join $cells " / "]
    }
    if {$status ne "FAIL" && $nlisted} { set status "NOT MET (listed*)" }
    if {[llength $stale]} { set status "FAIL (listed as not met, but passes: [join $stale {, }])" }
    if {$status eq "FAIL" || [string match "FAIL*" $status]} { incr nfail } elseif {$status eq "PASS"} { incr npass } else { incr nnotmet }
    set mtxt [expr {$margin eq "" ? "-" : "[fmt $margin] $unit"}]
    lappend lines [format "%-18s | %-52s | %-13s | $cfmt%-10s | %s" $id \
        [string range [dict get $r brief] 0 51] "$lim $unit" {*}[dict values $col] $mtxt $status]
    if {[dict get $r reason] ne ""} { lappend lines "    revised: [dict get $r reason]" }
}
# results folders as printed: relative to the project root when inside it (no machine path in a report)
set resdir [join [lmap d $dirs {obra::relpath $d}] " | "]
lappend lines "spec check ([dict get $opt -title], stage $stage, results $resdir): $npass rows PASS, $nfail rows FAIL, $nnotmet rows NOT MET (on the list)"
lappend lines "figures not yet met ([file tail $nmfile]: [dict size $notmet] entries; * in the table = listed):"
if {![dict size $notmet]} { lappend lines "    (none)" }
dict for {k b} $notmet {
    lappend lines [format "    %-34s measured %-10s %s (issue %s)" $k [dict get $b measured] [dict get $b reason] [dict get $b issue]]
}
set text [join $lines \n]\n
puts -nonewline $text
if {[dict get $opt -out] ne ""} { obra::write_atomic [dict get $opt -out] $text }
if {[dict get $opt -listed-out] ne ""} { obra::write_atomic [dict get $opt -listed-out] [join $listed_seen \n]\n }
exit [expr {$nfail ? 1 : 0}]
