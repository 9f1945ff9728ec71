# held_short_tests.tcl -- sourced by tests/run.tcl (issue 47): CI simulates what it judges. Every result make test
# holds (reports/held) also runs here in a short form (make held-short, in the build step: build/short/...), and
# the short runs are judged: their figures against the specification's rows, their samples against the held
# run's, the array pattern per word. Planted cases edit copies under $tmp, never build/ or the product.
set hs_script [file join $root flow held_short.tcl]
set hs_dir [file join $tmp held_short]
file delete -force $hs_dir; file mkdir $hs_dir
# the rows the short Monte Carlo runs measure: every row whose bench is a held Monte Carlo bench (id -> body)
set hs_rowdefs {}
namespace eval hsspec {
    proc corner {args} {}
    proc row {id body} { if {[dict get $body bench] in {column_threshold_mc column_noflip_mc column8t_threshold_mc column_qbvalid_mc column_bounce_mc}} { dict set ::hs_rowdefs $id $body } }
}
namespace eval hsspec [list source [file join $root spec table.tcl]]
set hs_rows [dict keys $hs_rowdefs]
set hs_nmc [string trim [exec make -C $root --no-print-directory -s print-SHORT_MC]]

t "every result make test holds has a short form simulated in this run (make held-short), and each agrees with its held result: the Monte Carlo samples one by one, the array pattern word by word (tests/held_short.tcl, flow/held_short.tcl)" {
    lassign [run tclsh [file join $root tests held_short.tcl]] rc out
    foreach l [split [string trim $out] \n] { if {$l ne "ok"} { puts "      $l" } }
    expr {$rc == 0 && [lindex [split [string trim $out] \n] end] eq "ok" ? "ok" : $out}
}
t "the held-short check fails on a Makefile copy with one held result added that has no short form (build/results/column_read_mc_tt.txt), naming it alone, and stops on a Makefile make cannot read" {
    set mk [obra::read_file [file join $root Makefile]]
    set f [file join $hs_dir Makefile.extra]
    obra::write_atomic $f "$mk\n# deliberate test bug (tests/held_short_tests.tcl): a held result with no short form\nHELD += build/results/column_read_mc_tt.txt\n"
    lassign [run tclsh [file join $root tests held_short.tcl] -makefile $f] rc out
    set bad {}
    if {$rc != 1 || ![string match "*build/results/column_read_mc_tt.txt: no short form*" $out] || [regexp -all {: no short form|: make -n runs|: build/short/\S+ (was not|is not|is copied)} $out] != 1} {
        lappend bad "extra held result: rc=$rc $out"
    }
    set g [file join $hs_dir Makefile.garbled]
    obra::write_atomic $g "HELD = \$(error garbled)\n"
    lassign [run tclsh [file join $root tests held_short.tcl] -makefile $g] rc out
    if {$rc != 2} { lappend bad "garbled Makefile: rc=$rc $out" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}

# a copy of FILE with TEXT -> the lambda SET applied to its text; returns the copy's path
proc hs_plant {name file set} {
    set d [file join $::hs_dir plant]; file mkdir $d
    set p [file join $d $name]
    obra::write_atomic $p [apply $set [obra::read_file $file]]
    if {[file exists $file.samples]} { file copy -force $file.samples $p.samples }
    return $p
}
# sample I's field K (0 the first field after the index) moved by D in a held copy's text
proc hs_move {text i k d} {
    set out {}; set hit 0
    foreach l [split $text \n] {
        if {[regexp "^# sample $i (.*)$" $l -> rest]} {
            set v [regexp -all -inline {\S+} $rest]
            lset v $k [format %.6f [expr {[lindex $v $k] + $d}]]
            set l "# sample $i [join $v]"; incr hit
        }
        lappend out $l
    }
    if {$hit != 1} { error "sample $i not found once" }
    join $out \n
}
t "the reproduced samples: the comparison fails on a held copy with one sample's threshold or step margin moved just past its tolerance (3 counts of the resolution), passes just inside it, and stops on a copy without samples, with a garbled sample or missing, or fails on a short run of another seed or one that is not shorter" {
    set hs_s [file join $root build short results_post column_threshold_mc_ss.txt]
    set hs_h [file join $root build results_post column_threshold_mc_ss.txt]
    if {![file exists $hs_s] || ![file exists $hs_h]} { return "no short or held column_threshold_mc_ss result" }
    # the fine search's resolution: 24 mV / 2^nfine
    if {![regexp {params=.* nfine (\d+)} [lindex [split [obra::read_file $hs_h] \n] 0] -> nf]} { return "no nfine in the held result's header" }
    set tol [expr {3*24.0/(2**$nf)}]
    set ht [obra::read_file $hs_h]
    set cases [list \
        thr_past   1 "*sample 3 thr_w*" [list t "hs_move \$t 3 0 [expr {$tol + 0.01}]"] held \
        thr_inside 0 "ok *"             [list t "hs_move \$t 3 0 [expr {$tol - 0.01}]"] held \
        thr_r_past 1 "*sample 5 thr_r*" [list t "hs_move \$t 5 1 -[expr {$tol + 0.01}]"] held \
        step_past  1 "*sample 0 step_margin*" [list t "hs_move \$t 0 2 3.01"] held \
        step_inside 0 "ok *"            [list t "hs_move \$t 0 2 2.99"] held \
        nosamples  2 "*carries 0 samples*" [list t {regsub -all -line {^# sample .*\n} $t ""}] held \
        seed       1 "*parameter seed*" [list t {regsub {seed 1 } $t {seed 2 }}] short \
        notshorter 1 "*not shorter*"    [list t "regsub {nmc 40 } \$t {nmc $::hs_nmc }"] held \
        garbled    2 "*is not a number*" [list t {regsub -line {^(# sample 2 )\S+} $t {\1x1.5}}] held]
    set bad {}
    foreach {name want pat set which} $cases {
        if {$which eq "held"} {
            set p [hs_plant $name.txt $hs_h [list t [lindex $set 1]]]
            lassign [run tclsh $::hs_script $hs_s $p] rc out
        } else {
            set p [hs_plant $name.txt $hs_s [list t [lindex $set 1]]]
            lassign [run tclsh $::hs_script $p $hs_h] rc out
        }
        if {[obra::read_file $p] eq [obra::read_file [expr {$which eq "held" ? $hs_h : $hs_s}]]} { lappend bad "$name: the case changed nothing"; continue }
        if {$rc != $want || ![string match $pat [string trim $out]]} { lappend bad "$name: want rc $want '$pat', got rc $rc '[string trim $out]'" }
    }
    lassign [run tclsh $::hs_script $hs_s [file join $::hs_dir plant no_such.txt]] rc out
    if {$rc != 2 || ![string match "*missing*" $out]} { lappend bad "missing held result: rc $rc $out" }
    puts "      tolerance: 3 counts of the fine search's [format %.4g [expr {$tol/3}]] mV = [format %.4g $tol] mV; step margin 3 counts of 1 ps"
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
t "the short Monte Carlo runs ($hs_nmc samples, seed 1; the WL-to-QB Monte Carlo its first draw of sixteen columns) held against the specification's Monte Carlo rows ([join $hs_rows {, }]) at every corner and stage each row names, as the 40-sample results are (a figure the list holds as not met for the 40-sample run may pass here: ~); each short figure printed beside the held 40-sample figure" {
    lassign [run tclsh $check -results [file join $root build short results] -post [file join $root build short results_post] -stage pre \
        -rows $hs_rows -listed-may-pass 1 -title "short Monte Carlo, $hs_nmc samples" -out [file join $hs_dir spec_short.txt]] rc out
    puts $out
    # beside: row, corner, stage, the short run's figure, the held run's
    set lines {}
    dict for {id r} $hs_rowdefs {
        foreach c [dict get $r corners] {
            regexp {=(\w+)$} $c -> cor
            foreach {sub stg} {results pre results_post post} {
                set f [dict get $r bench]_$cor.txt
                # {figure samples} of the short run and of the held one
                set fig {}
                foreach g [list [file join $root build short $sub $f] [file join $root build $sub $f]] {
                    if {[file exists $g]} { set res [obra::read_results $g]; lappend fig [dict get $res [dict get $r figure]] [dict get $res nsamp] } else { lappend fig MISSING - }
                }
                lappend lines [format "      %-22s %-7s %-4s short %-10s (%s samples)  held %-10s (%s samples) %s" $id $cor $stg {*}$fig [dict get $r unit]]
            }
        }
    }
    puts [join $lines \n]
    expr {$rc == 0 ? "ok" : "rows failing: [join [lsearch -all -inline -regexp [split $out \n] {(FAIL|MISSING)}] {; }]"}
}
t "the array pattern word by word (flow/pattern_words.tcl): the extracted tile at ss (simulated in this run), the schematic at tt/ss/ff (held) and their one-word short forms (simulated in this run); every word passes" {
    set files {}
    foreach c {tt ss ff} { lappend files [file join $root build results array_pattern_$c.txt] [file join $root build short results array_pattern_$c.txt] }
    lappend files [file join $root build results_post array_pattern_ss.txt]
    lassign [run tclsh [file join $root flow pattern_words.tcl] {*}$files] rc out
    foreach l [split [string trim $out] \n] { puts "      $l" }
    expr {$rc == 0 ? "ok" : "rc $rc: [lindex [split [string trim $out] \n] end]"}
}
t "spec/check.tcl -listed-may-pass (the short runs' check) and -rows: a listed figure that passes fails the check without the option and is marked ~ with it; a listed figure that fails stays NOT MET; an unlisted failing figure fails with it; a bad option value or an unknown row stops it" {
    set d [file join $hs_dir maypass]
    set nm [file join $hs_dir maypass_notmet.tcl]
    obra::write_atomic $nm "notmet 8t_threshold_sigma tt pre {\n    measured 17.27 limit \"<= 15 mV\"\n    reason \"planted for the test\"\n    issue \"#47 test\"\n}\n"
    set bad {}
    set args0 [list -stage pre -rows 8t_threshold_sigma -notmet $nm]
    # 1. the listed figure passes (14.99 mV): FAIL without the option, PASS with ~ with it
    write_base $d $base
    lassign [run tclsh $check -results $d {*}$args0] rc out
    if {$rc != 1 || ![string match "*listed as not met, but passes*" $out]} { lappend bad "listed passes, no option: rc=$rc" }
    lassign [run tclsh $check -results $d {*}$args0 -listed-may-pass 1] rc out
    if {$rc != 0 || ![regexp {14\.99~} $out] || ![string match "*~ = listed as not met*" $out]} { lappend bad "listed passes, -listed-may-pass 1: rc=$rc $out" }
    # 2. the listed figure fails (15.01 mV): NOT MET with the option
    write_base $d $base 0 {column8t_threshold_mc_tt thr_sigma_mv 15.01}
    lassign [run tclsh $check -results $d {*}$args0 -listed-may-pass 1] rc out
    if {$rc != 0 || ![string match "*NOT MET*" $out]} { lappend bad "listed fails: rc=$rc" }
    # 3. an unlisted figure fails (ss 15.01 mV): FAIL with the option
    write_base $d $base 0 {column8t_threshold_mc_ss thr_sigma_mv 15.01}
    lassign [run tclsh $check -results $d {*}$args0 -listed-may-pass 1] rc out
    if {$rc != 1 || ![regexp -line {^8t_threshold_sigma .*FAIL} $out]} { lappend bad "unlisted fails: rc=$rc" }
    # 4. refused input
    lassign [run tclsh $check -results $d {*}$args0 -listed-may-pass 2] rc out
    if {$rc != 2} { lappend bad "-listed-may-pass 2: rc=$rc" }
    lassign [run tclsh $check -results $d -stage pre -rows {8t_threshold_sigma no_such_row} -notmet $nm] rc out
    if {$rc != 2 || ![string match "*no row 'no_such_row'*" $out]} { lappend bad "unknown row: rc=$rc $out" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
t "the per-word pattern gate fails on a copy of the extracted tile's result with one word's NSR-SA errors set to 1 (its total with it) and stops on a garbled copy (a word line without its value, word figures not adding up to the total); the held-short comparison fails on a held copy whose row-15 checkerboard word failed" {
    set f [file join $root build results_post array_pattern_ss.txt]
    if {![file exists $f]} { return "no extracted-tile pattern result" }
    set t [obra::read_file $f]
    set bad {}
    set one [regsub -line {^errors 0$} [regsub -line {^word_r15_p1_errors 0$} $t {word_r15_p1_errors 1}] {errors 1}]
    set garbled [regsub -line {^(word_r0_p0_t_wl_qb_ps) \S+$} $t {\1}]
    set nosum [regsub -line {^word_r0_p1_errors 0$} $t {word_r0_p1_errors 1}]
    foreach {name text want} [list one $one 1 garbled $garbled 2 nosum $nosum 2] {
        if {$text eq $t} { lappend bad "$name: the case changed nothing"; continue }
        set p [file join $hs_dir pattern_$name.txt]; obra::write_atomic $p $text
        lassign [run tclsh [file join $root flow pattern_words.tcl] $p] rc out
        if {$rc != $want} { lappend bad "$name: rc $rc (want $want): [lindex [split [string trim $out] \n] end]" }
    }
    set hs_h [file join $root build results array_pattern_ss.txt]
    set hs_s [file join $root build short results array_pattern_ss.txt]
    set ht [obra::read_file $hs_h]
    set p [file join $hs_dir pattern_held_r15.txt]
    obra::write_atomic $p [regsub -line {^errors 0$} [regsub -line {^word_r15_p0_errors 0$} $ht {word_r15_p0_errors 2}] {errors 2}]
    lassign [run tclsh $hs_script $hs_s $p] rc out
    if {$rc != 1 || ![string match "*word r15_p0*" $out]} { lappend bad "held word r15_p0 failed: rc $rc $out" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
t "flow/freeze.tcl -by held on the held copy make test's build step left in build/ (its samples in '# sample' lines, no .samples file needed) writes the committed reports/held file again, byte for byte" {
    set d [file join $hs_dir refreeze]; file delete -force $d
    set f build/results_post/column_threshold_mc_ss.txt
    set sf [file join $root $f].samples
    if {[file exists $sf]} { return "$f.samples exists: not the held copy of make test's build step" }
    lassign [run tclsh [file join $root flow freeze.tcl] -by held $d [file join $root $f]] rc out
    if {$rc} { return "freeze: rc $rc $out" }
    set a [obra::read_file [file join $d results_post column_threshold_mc_ss.txt]]
    set b [obra::read_file [file join $root reports held results_post column_threshold_mc_ss.txt]]
    expr {$a eq $b && [regexp -all -line {^# sample } $a] == 40 ? "ok" : "the re-frozen copy differs from reports/held ([regexp -all -line {^# sample } $a] sample lines)"}
}
# the "# input" lines of a committed result in the order of the names they write (flow/freeze.tcl): "" or what is out of order
proc hs_inputs_sorted {f} {
    set names [lmap {- n} [regexp -all -inline -line {^# input (\S+) \S+$} [obra::read_file $f]] {set n}]
    if {![llength $names]} { return "[obra::relpath $f] names no input" }
    expr {$names eq [lsort $names] ? "" : "[obra::relpath $f]: inputs not in the order of their names"}
}
t "every committed reports/held and reports/xcorners result lists its inputs in the order of their names, so freeze.tcl writes it alike wherever the project is cloned (a clone before or after \$PDK_ROOT in the file tree); the check fails on a copy with two input lines swapped and on one with no input line" {
    set files [concat [glob -directory [file join $root reports held] */*.txt] [glob -directory [file join $root reports xcorners] */*.txt]]
    set bad {}
    foreach f $files { set e [hs_inputs_sorted $f]; if {$e ne ""} { lappend bad $e } }
    if {[llength $files] < 38} { lappend bad "only [llength $files] committed results" }
    set t [obra::read_file [file join $root reports held results_post column_threshold_mc_ss.txt]]
    set ins [regexp -all -inline -line {^# input .*$} $t]
    set sw [file join $hs_dir swapped.txt]
    obra::write_atomic $sw [string map [list [lindex $ins 0]\n [lindex $ins 1]\n [lindex $ins 1]\n [lindex $ins 0]\n] $t]
    if {[hs_inputs_sorted $sw] eq ""} { lappend bad "two input lines swapped: not caught" }
    set none [file join $hs_dir noinput.txt]
    obra::write_atomic $none [regsub -all -line {^# input .*\n} $t ""]
    if {[hs_inputs_sorted $none] eq ""} { lappend bad "no input line: not caught" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
