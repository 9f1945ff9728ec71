#!/usr/bin/env tclsh
# notmet.tcl CMD ?-list FILE? ?-readme FILE? -- the list of figures not yet met (spec/notmet.tcl).
#   count    the number of entries (rows and items)
#   show     one line per entry: row ROW CORNER STAGE / item ID, what, best figure today, issue
#   items    runs every item's check (from the project root): each must exit 1 (still unbuilt or unmet)
#            and print "ID: figure today"; an item whose check passes (exit 0) or breaks (any other exit,
#            or another first line) is an error: exit 1, so the list cannot go stale and a broken check
#            cannot pass for an unmet item
#   release  exit 0 when the list is empty; else "release refused: ..." naming every entry, exit 1
#   readme   prints the README's status block for the list; -check: exit 1 unless README.md holds
#            exactly that block between its markers; -write: writes it there
# A malformed list stops with one line (exit 2). make release calls `release`; make test calls
# items and readme -check; spec/check.tcl holds the row entries against the figures.
source [file join [file dirname [info script]] notmet_lib.tcl]
set argv [lassign $argv cmd]
set opt [dict create -list [file join $obra::root spec notmet.tcl] -readme [file join $obra::root README.md]]
set mode ""
while {[llength $argv]} {
    set argv [lassign $argv k]
    if {$k in {-check -write}} { set mode $k; continue }
    if {![dict exists $opt $k] || ![llength $argv]} { obra::die "usage: notmet.tcl count|show|items|release|readme ?-list FILE? ?-readme FILE? ?-check|-write?" }
    set argv [lassign $argv v]; dict set opt $k $v
}
if {$cmd ni {count show items release readme}} { obra::die "usage: notmet.tcl count|show|items|release|readme ?-list FILE? ?-readme FILE? ?-check|-write?" }
set nm [obra::read_notmet [dict get $opt -list]]
set rows [dict get $nm rows]; set items [dict get $nm items]
set n [expr {[dict size $rows] + [dict size $items]}]
proc oneline {s} { regsub -all {\s+} [string trim $s] { } }

switch $cmd {
    count { puts $n }
    show {
        dict for {k b} $rows { puts "row  $k: measured [dict get $b measured][expr {[dict exists $b limit] ? " (limit [dict get $b limit])" : ""}]; [oneline [dict get $b reason]] (issue [oneline [dict get $b issue]])" }
        dict for {k b} $items { puts "item $k: [oneline [dict get $b what]]; today: [oneline [dict get $b best]] (issue [oneline [dict get $b issue]])" }
    }
    release {
        if {$n == 0} { puts "release: the list of figures not yet met is empty"; exit 0 }
        puts "release refused: [obra::relpath [dict get $opt -list]] holds $n entries not yet met:"
        dict for {k b} $rows { puts "  row  $k (measured [dict get $b measured])" }
        dict for {k b} $items { puts "  item $k ([oneline [dict get $b what]])" }
        exit 1
    }
    items {
        set bad 0
        dict for {k b} $items {
            set cmdl [dict get $b check]
            set here [pwd]; cd $obra::root
            lassign [obra::run {*}$cmdl] rc out
            cd $here
            set fig [oneline [lindex [split [string trim $out] \n] 0]]
            # a check names its item first ("ID: figure"): anything else on exit 1 is a broken command
            if {$rc == 1 && [string match "$k: ?*" $fig]} {
                puts "item $k: still not met (its check fails): $fig"
            } elseif {$rc == 0} {
                puts "item $k: ERROR: its check passes ($fig): the item is met, take it off the list"; incr bad
            } else {
                puts "item $k: ERROR: its check is broken (exit $rc): [oneline $out]"; incr bad
            }
        }
        puts "items: [dict size $items] on the list, $bad in error"
        exit [expr {$bad ? 1 : 0}]
    }
    readme {
        set begin "<!-- notmet: begin (flow/notmet.tcl readme -write writes this block from spec/notmet.tcl) -->"
        set end "<!-- notmet: end -->"
        set t "$begin\nNot yet met ([dict size $rows] spec-row figures, [dict size $items] items of the brief and the open issues;\n"
        append t "`make release` refuses while any stands; `tclsh flow/notmet.tcl show` prints them):\n"
        if {!$n} { append t "- (none)\n" }
        dict for {k b} $rows { append t "- row `$k`: measured [oneline [dict get $b measured]][expr {[dict exists $b limit] ? " (limit [oneline [dict get $b limit]])" : ""}]; [oneline [dict get $b reason]] ([oneline [dict get $b issue]])\n" }
        dict for {k b} $items { append t "- `$k`: [oneline [dict get $b what]]; today: [oneline [dict get $b best]] ([oneline [dict get $b issue]])\n" }
        append t $end
        set f [dict get $opt -readme]
        switch -- $mode {
            "" { puts $t }
            -check - -write {
                if {![file readable $f]} { obra::die "README $f not found" }
                set h [open $f]; set r [read $h]; close $h
                set i [string first $begin $r]; set j [string first $end $r]
                if {$i < 0 || $j < $i} { obra::die "[obra::relpath $f] has no block between '$begin' and '$end'" }
                set cur [string range $r $i [expr {$j + [string length $end] - 1}]]
                if {$mode eq "-check"} {
                    if {$cur ne $t} { puts "[obra::relpath $f]: the status block differs from spec/notmet.tcl (tclsh flow/notmet.tcl readme -write)"; exit 1 }
                    puts ok
                } else {
                    obra::write_atomic $f [string replace $r $i [expr {$j + [string length $end] - 1}] $t]
                    puts "wrote the status block of [obra::relpath $f]"
                }
            }
        }
    }
}
