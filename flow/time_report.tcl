#!/usr/bin/env tclsh
# time_report.tcl ?OUT? -- how long each step of the last build took, from what the steps wrote:
# time_s in the header of every bench result (build/results, build/results_post), the KLayout /
# Magic / netgen seconds in build/<cell>/drc.txt and lvs.txt, pex_s in build/<cell>/pex_time.txt.
# Seconds are each job's wall time, summed: a job is one single-threaded tool run, so on an idle
# core that is its CPU time; with more jobs than cores (make -j) they wait and the sum exceeds the
# CPU time (the CI's `time` gives that). The short forms of the held results (build/short, issue 47) count as
# their own steps. Information for the CI budget; exit 1 if nothing was found.
source [file join [file dirname [info script]] common.tcl]
set root $obra::root
set out [lindex $argv 0]
set steps [dict create]
proc add {step s} { global steps; dict set steps $step [list \
    [expr {([dict exists $steps $step] ? [lindex [dict get $steps $step] 0] : 0) + 1}] \
    [expr {([dict exists $steps $step] ? [lindex [dict get $steps $step] 1] : 0) + $s}]] }
foreach {sub tag} {results schematic results_post extracted short/results "schematic, short form of a held result" short/results_post "extracted, short form of a held result"} {
    foreach f [glob -nocomplain -directory [file join $root build {*}[file split $sub]] *.txt] {
        set h [open $f]; set head [gets $h]; set second [gets $h]; close $h
        # a result make test's build step took from reports/held (flow/hold.tcl): counted, not run
        if {[string match "# held: *" $second]} { add "held, not run (reports/held), $tag" 0; continue }
        if {![regexp {time_s=([0-9.]+)} $head -> s]} continue
        set name [file rootname [file tail $f]]
        regexp {_(tt|ss|ff|fs|sf|tt_lv|tt_hv|ss_cold|ff_hot)$} $name -> cor
        set kind [expr {[string match *array_pattern* $name] ? "array pattern" :
                        [regexp {_mc_} $name] ? ([regexp {nmc (\d+)} $head -> nmc] ? "Monte Carlo ($nmc samples)" : "Monte Carlo") : "nominal benches"}]
        if {$cor in {fs sf ss_cold ff_hot}} { set kind "$kind, extra corners" }
        add "$kind, $tag" $s
    }
}
foreach d [glob -nocomplain -type d [file join $root build *]] {
    foreach {file step} {drc.txt "DRC (KLayout + Magic)" lvs.txt "LVS (netgen + KLayout)"} {
        set f [file join $d $file]
        if {![file exists $f]} continue
        set h [open $f]; set t [read $h]; close $h
        set s 0
        foreach {- v} [regexp -all -inline {([0-9.]+) s\M} $t] { set s [expr {$s + $v}] }
        if {$s > 0} { add $step $s }
    }
    set f [file join $d pex_time.txt]
    if {[file exists $f]} { add "extraction (Magic)" [dict get [obra::read_results $f] pex_s] }
}
if {![dict size $steps]} { puts "time_report: no timed step found under build/"; exit 1 }
set txt "# wall seconds per step of the last build, summed over its jobs (one thread each; >= CPU seconds)\n"
append txt [format "%-50s %5s %10s\n" step jobs seconds]
set tot 0
foreach k [lsort [dict keys $steps]] {
    lassign [dict get $steps $k] n s
    append txt [format "%-50s %5d %10.0f\n" $k $n $s]
    set tot [expr {$tot + $s}]
}
append txt [format "%-50s %5s %10.0f  (%.1f min)\n" total "" $tot [expr {$tot/60.}]]
append txt "# not counted: the second simulations (build/xcheck, build/short/xcheck: their results record no run time), planted faults (their\n# own times are printed by faults/run.tcl) and the tests themselves\n"
if {$out ne ""} { obra::write_atomic $out $txt }
puts -nonewline $txt
