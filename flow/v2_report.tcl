#!/usr/bin/env tclsh
# v2_report.tcl -- the version-2 amplifier's rows (issue 49): cells/nsrsa2's schematic among the extracted other cells,
# its wiring estimated from today's extraction (flow/wire_est.tcl), every spec row of the amplifier at the seven
# corners against the specification's limits, and the issue's targets.
#
#   tclsh flow/v2_report.tcl -results DIR ?-today DIR? ?-notmet FILE? ?-out FILE? ?-listed-out FILE? ?-committed DIR?
#       the report: spec/check.tcl on DIR (build/results_v2) at tt/ss/ff (with the supply rows at tt_lv/tt_hv and QB's
#       hold at ss_cold/ff_hot) and again at fs, sf, ss_cold (ss rows), ff_hot (ff rows), the not-met list's v2 entries
#       (-result-stage v2), then the targets below against today's amplifier (-today: build/results_post, the extracted
#       nsrsa); -committed DIR: a result missing from DIR is read from DIR/results_v2 (make xcorners' committed copies,
#       spec/check.tcl -committed: make test's run). Exit 1 when a check fails or a target misses without its item on the not-met list (or is met while
#       listed); 2 on bad input (one line).
#   tclsh flow/v2_report.tcl -rows          the rows the report holds (the table's pre rows but the bitcell's read SNM)
#   tclsh flow/v2_report.tcl -target NAME ?-results DIR? ?-today DIR? ?-committed DIR?   one target: prints its figure, exit 0 when met,
#       1 when not (or a result is missing), 2 on a result that does not parse:
#       the check command of its item on the not-met list (flow/notmet.tcl)
#
# The targets (issue 49, "Targets"), each on the seven corners tt ss ff fs sf ss_cold ff_hot:
#   thr6      every 6T threshold row (column_threshold thr_r_mv, thr_w_mv) inside 60..120 mV with 10 mV on both sides
#   thr8      the same for the 8T column (column8t_threshold)
#   spread    the 6T threshold rows' spread over the corners (max - min) at most half of today's
#   power     reset_power_mc (nsrsa_power_mc p_m3s_uw) at most 36 uW (the 40 uW limit with 10 % to spare)
#   wlqb      wl_to_qb_mc at ss (column_bounce_mc t_wl_qb_m3s_ps, and its worst column) at most 1800 ps (2000 with 10 %)
source [file join [file dirname [info script]] notmet_lib.tcl]
set argv0 v2_report.tcl
set root $obra::root
set corners {tt ss ff fs sf ss_cold ff_hot}
set targets {thr6 thr8 spread power wlqb}

proc table_rows {} {
    namespace eval ::tbl {
        proc corner {args} {}
        proc row {id body} { lappend ::tbl::rows [list $id $body] }
        variable rows {}
    }
    if {[catch {namespace eval ::tbl [list source [file join $::root spec table.tcl]]} err]} { obra::die "spec/table.tcl: $err" }
    set ids {}
    foreach r $::tbl::rows {
        lassign $r id body
        if {[dict get $body stage] eq "pre" && $id ne "read_snm"} { lappend ids $id }
    }
    return $ids
}

# a figure of DIR/<bench>_<corner>.txt; "" when the result is missing (a stale one stops: obra::read_results)
proc fig {dir bench corner name} {
    set f [file join $dir ${bench}_$corner.txt]
    # a result not run here: the committed copy (-committed: COMMITTED/<the folder's name>), if there is one
    if {![file exists $f] && $::committed ne ""} { set f [file join $::committed [file tail [file normalize $dir]] ${bench}_$corner.txt] }
    if {![file exists $f]} { return "" }
    set r [obra::read_results $f]
    if {![dict exists $r $name]} { obra::die "[obra::relpath $f] has no figure $name" }
    set v [dict get $r $name]
    if {![string is double -strict $v] || $v != $v || abs($v) == Inf} { obra::die "[obra::relpath $f]: $name '$v' is not a finite number" }
    return $v
}
# the 6T threshold rows' figures at the seven corners: list of {corner figure value}; "" entries for missing results
proc thr_figs {dir bench} {
    set out {}
    foreach c $::corners { foreach n {thr_r_mv thr_w_mv} { lappend out [list $c $n [fig $dir $bench $c $n]] } }
    return $out
}
# target NAME on DIR (today: TODAY) -> {met figure-text limit-text}; met is 0 when any figure is missing
proc target {name dir today} {
    switch -- $name {
        thr6 - thr8 {
            set bench [expr {$name eq "thr6" ? "column_threshold" : "column8t_threshold"}]
            set worst ""; set met 1; set miss {}; set out {}
            foreach e [thr_figs $dir $bench] {
                lassign $e c n v
                if {$v eq ""} { set met 0; lappend miss "$c $n"; continue }
                set m [expr {min($v - 70.0, 110.0 - $v)}]
                if {$m < 0} { set met 0; lappend out "$c [string range $n 4 4] [format %.1f $v]" }
                if {$worst eq "" || $m < [lindex $worst 0]} { set worst [list $m $c $n $v] }
            }
            if {[llength $miss]} { return [list 0 "missing: [join $miss {, }]" "70..110 mV"] }
            lassign $worst m c n v
            set txt "least margin [format %.1f $m] mV ($c [string map {thr_r_mv read thr_w_mv write} $n] [format %.1f $v])"
            if {[llength $out]} { append txt "; outside: [join $out {, }]" }
            return [list $met $txt "70..110 mV"]
        }
        spread {
            set sp {}
            foreach d [list $dir $today] {
                set vs {}
                foreach e [thr_figs $d column_threshold] {
                    if {[lindex $e 2] eq ""} { return [list 0 "missing: [obra::relpath $d] column_threshold [lindex $e 0]" "<= half of today's"] }
                    lappend vs [lindex $e 2]
                }
                lappend sp [expr {[tcl::mathfunc::max {*}$vs] - [tcl::mathfunc::min {*}$vs]}]
            }
            lassign $sp s t
            return [list [expr {$s <= $t/2.0}] "[format %.1f $s] mV (today [format %.1f $t])" "<= [format %.1f [expr {$t/2.0}]] mV"]
        }
        power {
            set worst ""; set miss {}
            foreach c $::corners {
                set v [fig $dir nsrsa_power_mc $c p_m3s_uw]
                if {$v eq ""} { lappend miss $c; continue }
                if {$worst eq "" || $v > [lindex $worst 0]} { set worst [list $v $c] }
            }
            if {[llength $miss]} { return [list 0 "missing: nsrsa_power_mc [join $miss {, }]" "<= 36 uW"] }
            lassign $worst v c
            return [list [expr {$v <= 36.0}] "greatest [format %.2f $v] uW ($c)" "<= 36 uW"]
        }
        wlqb {
            set m3 [fig $dir column_bounce_mc ss t_wl_qb_m3s_ps]
            set mx [fig $dir column_bounce_mc ss t_wl_qb_max_ps]
            if {$m3 eq "" || $mx eq ""} { return [list 0 "missing: column_bounce_mc ss" "<= 1800 ps"] }
            set w [expr {max($m3, $mx)}]
            return [list [expr {$w <= 1800.0}] "mean+3 sigma [format %.0f $m3] ps, worst column [format %.0f $mx] ps" "<= 1800 ps"]
        }
        default { obra::die "unknown target '$name' ([join $::targets {, }])" }
    }
}

set opt [dict create -results [file join $root build results_v2] -today [file join $root build results_post] \
    -notmet [file join $root spec notmet.tcl] -out "" -listed-out "" -committed "" -target ""]
if {$argv eq "-rows"} { puts [table_rows]; exit 0 }
if {[llength $argv] % 2} { obra::die "usage: v2_report.tcl -results DIR ?-today DIR? ?-notmet FILE? ?-out FILE? ?-listed-out FILE? ?-committed DIR? | -rows | -target NAME ?-results DIR? ?-today DIR? ?-committed DIR?" }
foreach {k v} $argv {
    if {![dict exists $opt $k]} { obra::die "unknown option $k" }
    dict set opt $k $v
}
set committed [dict get $opt -committed]
if {[dict get $opt -target] ne ""} {
    set tn [dict get $opt -target]
    lassign [target $tn [dict get $opt -results] [dict get $opt -today]] met txt lim
    puts "v2 target $tn: $txt (target $lim): [expr {$met ? "met" : "not met"}]"
    exit [expr {$met ? 0 : 1}]
}
set dir [dict get $opt -results]
if {![file isdirectory $dir]} { obra::die "no results folder $dir (make v2-sim)" }
set nm [obra::read_notmet [dict get $opt -notmet]]
set rows [table_rows]

set text "# the amplifier, version 2 (cells/nsrsa2, issue 49): its schematic among the extracted other cells, its wiring\n"
append text "# estimated from today's extraction (flow/wire_est.tcl); results [obra::relpath $dir]; written by flow/v2_report.tcl\n\n"
set rc 0
set listed ""
set i 0
foreach {title cols} [list "nsrsa2, tt / ss / ff" "" "nsrsa2, extra corners" "fs sf ss_cold:ss ff_hot:ff"] {
    set lo [file join [file dirname [dict get $opt -out] ] .v2_listed_[pid]_[incr i]]
    if {[dict get $opt -out] eq ""} { set lo [file join [pwd] .v2_listed_[pid]_$i] }
    set cmd [list tclsh [file join $root spec check.tcl] -results $dir -result-stage v2 -stage pre -rows $rows \
        -notmet [dict get $opt -notmet] -title $title -listed-out $lo]
    if {$cols ne ""} { lappend cmd -cols $cols }
    if {[dict get $opt -committed] ne ""} { lappend cmd -committed [dict get $opt -committed] }
    set crc [catch {exec {*}$cmd 2>@1} out opts]
    if {$crc} {
        set code [lindex [dict get $opts -errorcode] end]
        if {[lindex [dict get $opts -errorcode] 0] ne "CHILDSTATUS" || $code != 1} { file delete -force $lo; obra::die "spec check ($title) could not run: [lindex [split $out \n] end]" }
        set rc 1
    }
    if {![file exists $lo]} { obra::die "spec check ($title) wrote no list of the entries it held" }
    append listed [obra::read_file $lo]; file delete -force $lo
    # the table and its verdict; of the not-met list only its v2 entries (the rest are today's cells' own)
    set keep {}; set inlist 0
    foreach l [split $out \n] {
        if {$l eq "child process exited abnormally"} continue
        if {[string match "figures not yet met*" $l]} { set inlist 1; lappend keep "the not-met list's v2 entries (spec/notmet.tcl; * in the table = listed):"; continue }
        if {$inlist} { if {[regexp {^\s+row\s+\S+ \S+ v2\s} $l]} { lappend keep $l }; continue }
        lappend keep $l
    }
    append text "[join $keep \n]\n\n"
}

# the targets: met, or not met with its item v2_<name> on the not-met list
set items [dict get $nm items]
append text "issue 49's targets (seven corners; today = [obra::relpath [dict get $opt -today]], the extracted nsrsa):\n"
append text [format "%-8s | %-13s | %-72s | %s\n" target target figure result]
foreach t $targets {
    lassign [target $t $dir [dict get $opt -today]] met txt lim
    set it v2_$t
    if {$met && [dict exists $items $it]} { set res "FAIL (met, but item $it is on the not-met list)"; set rc 1
    } elseif {$met} { set res MET
    } elseif {[dict exists $items $it]} { set res "NOT MET (item $it on the list)"
    } else { set res "FAIL (not met, and no item $it on the list)"; set rc 1 }
    append text [format "%-8s | %-13s | %-72s | %s\n" $t $lim $txt $res]
}
puts -nonewline $text
if {[dict get $opt -out] ne ""} { obra::write_atomic [dict get $opt -out] $text }
if {[dict get $opt -listed-out] ne ""} { obra::write_atomic [dict get $opt -listed-out] $listed }
exit $rc
