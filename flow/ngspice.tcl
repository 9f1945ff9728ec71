# ngspice.tcl -- run one ngspice deck in a fresh folder at one corner and
# return its results as a Tcl dict.
#
# A deck includes "setup.inc", which this runner writes: the kit corner
# sections (optionally the _mismatch ones), .temp, the supply as .param vdd
# and as .csparam vdd0 (usable in .control), any extra -params, the netlists
# under test, and ngspice's own limits. The deck reports figures as lines "RESULT name value", and
# per-sample Monte Carlo values as "SAMPLE i v..." (returned under key _samples).
#
# Limits by count, never by seconds. ngspice is bounded by its own counts: itl1/itl2 (Newton
# iterations of an operating point / a DC sweep point), itl4 (per time point before the step is cut),
# gminsteps/srcsteps, and the deck's budget, a header line
#   * budget: points=P iterations=I
# per analysis: setup.inc arms "stop after P" (ngspice interrupts an analysis that needs more than P
# points; a deck re-arms it after each "reset" with "stop after $obra_points"), and the deck prints
# "rusage totiter traniter tranpoints" after every analysis, from which this runner reads each
# analysis's iterations (the growth of "Total iterations") and holds them against I. An analysis
# that needed more than P points or took more than I iterations is over budget: in a nominal run the
# run fails; in a Monte Carlo run the sample it belongs to (the analyses before its SAMPLE line) is
# undefined: counted in the figure n_overbudget (spec/check.tcl fails every row of such a result),
# never dropped, and an ngspice error inside that sample (a measure on the cut transient) is its
# consequence, not a failure of the run. An analysis without its rusage line is an error of the deck.

source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] netlist_lib.tcl]

# ngspice's own iteration limits (its defaults, written out so that a result states them)
set obra::ngspice_limits {itl1 100 itl2 50 itl4 10 gminsteps 1 srcsteps 1}

# the budget a deck declares: dict points P iterations I
proc obra::deck_budget {deck} {
    set text [obra::read_file $deck]
    if {![regexp -line {^\*\s*budget:\s*points=(\d+)\s+iterations=(\d+)(?:\s.*)?$} $text -> p i]} {
        obra::die "deck [obra::relpath $deck] declares no budget (a header line '* budget: points=P iterations=I')"
    }
    if {$p < 1 || $i < 1} { obra::die "deck [obra::relpath $deck]: budget points=$p iterations=$i must be positive" }
    # every analysis of the deck's control section is followed by its rusage line
    set lines [split $text \n]
    for {set k 0} {$k < [llength $lines]} {incr k} {
        if {[regexp {^\s*(tran|op|dc|ac|noise)\s} "[lindex $lines $k] "]} {
            if {![regexp {^\s*rusage totiter traniter tranpoints\s*$} [lindex $lines $k+1]]} {
                obra::die "deck [obra::relpath $deck] line [expr {$k+1}]: analysis not followed by 'rusage totiter traniter tranpoints'"
            }
        }
        if {[regexp {^\s*reset\s*$} [lindex $lines $k]] && ![regexp {^\s*stop after \$obra_points\s*$} [lindex $lines $k+1]]} {
            obra::die "deck [obra::relpath $deck] line [expr {$k+1}]: reset not followed by 'stop after \$obra_points' (the budget is lost on reset)"
        }
    }
    return [dict create points $p iterations $i]
}

# Read an ngspice log (stdout and stderr in order): the analyses, each with its iterations, and whether
# it was interrupted at the points budget; the error lines; SAMPLE lines close a sample. Returns a dict:
#   over {{sample what} ...}  errors {{sample line} ...}  (sample -1: after the last SAMPLE line, or a
#   run without samples)  nana N  max_iter I  max_points P (the most data rows of an analysis)
proc obra::budget_scan {text budget} {
    set P [dict get $budget points]; set I [dict get $budget iterations]
    set base 0; set open 0; set stopped 0; set nana 0; set kind ""
    set cur {}; set cerr {}; set over {}; set errors {}; set maxi 0; set maxr 0
    foreach line [split $text \n] {
        if {[string match "Reset re-loads circuit*" $line]} { set base 0; continue }
        if {[string first "Doing analysis at TEMP" $line] >= 0} {
            if {$open} { error "analysis $nana has no rusage line after it (the deck must print one after every analysis)" }
            set open 1; set stopped 0; incr nana; continue
        }
        if {[regexp {(\w+) simulation interrupted} $line -> kind]} { set stopped 1; continue }
        if {[regexp {No\. of Data Rows : (\d+)} $line -> nr]} { set maxr [expr {max($maxr, $nr)}]; continue }
        if {[regexp {Total iterations = (\d+)} $line -> tot]} {
            if {!$open} continue
            set it [expr {$tot - $base}]; set base $tot
            set open 0; set maxi [expr {max($maxi, $it)}]
            if {$stopped} { lappend cur "analysis $nana ($kind) stopped at $P points" }
            if {$it > $I} { lappend cur "analysis $nana took $it iterations > $I" }
            continue
        }
        if {[regexp {(Error|error:|Timestep too small|no such vector)} $line]} { lappend cerr [string trim $line]; continue }
        if {[regexp {^SAMPLE\s+(\S+)} $line -> s]} {
            foreach w $cur { lappend over [list $s $w] }
            foreach e $cerr { lappend errors [list $s $e] }
            set cur {}; set cerr {}
        }
    }
    if {$open} { error "analysis $nana has no rusage line after it (the deck must print one after every analysis)" }
    foreach w $cur { lappend over [list -1 $w] }
    foreach e $cerr { lappend errors [list -1 $e] }
    dict create over $over errors $errors nana $nana max_iter $maxi max_points $maxr
}

proc obra::ngspice {deck corner args} {
    set opt [dict merge {-mismatch 0 -netlists {} -params {} -rundir {} -expect {}} $args]
    set c [obra::corner $corner]
    set pdk [obra::pdk_root]
    if {![file readable $deck]} { obra::die "deck $deck not found" }
    foreach t {ngspice stdbuf} { if {[auto_execok $t] eq ""} { obra::die "$t is not on PATH" } }
    set budget [obra::deck_budget $deck]
    # the netlists under test: each one parses (X/C/R lines complete, nothing after the parameters)
    obra::check_netlists [dict get $opt -netlists]

    set rundir [dict get $opt -rundir]
    if {$rundir eq ""} {
        set rundir [file join $obra::root build runs [file rootname [file tail $deck]]_$corner]
    }
    obra::claim_rundir $rundir
    file copy [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit] $rundir
    # one thread per ngspice: make -j runs many at once, and OpenMP threads that spin
    # while waiting slowed parallel Monte Carlo by up to 50x on a loaded machine
    set h [open [file join $rundir .spiceinit] a]; puts $h "set num_threads=1"; close $h

    set mm [expr {[dict get $opt -mismatch] ? "_mismatch" : ""}]
    set s "* setup.inc written by flow/ngspice.tcl: corner $corner mismatch [dict get $opt -mismatch]\n"
    append s ".lib cornerMOSlv.lib [dict get $c mos]$mm\n"
    append s ".lib cornerCAP.lib [dict get $c cap]$mm\n"
    append s ".temp [dict get $c temp]\n"
    append s ".options[join [lmap {k v} $obra::ngspice_limits {string cat " " $k = $v}] {}]\n"
    append s ".param vdd=[dict get $c vdd]\n"
    append s ".csparam vdd0=[dict get $c vdd]\n"
    append s ".csparam tempc=[dict get $c temp]\n"
    dict for {k v} [dict merge $obra::protocol $obra::environ [dict get $opt -params]] {
        append s ".param $k=$v\n.csparam $k=$v\n"
    }
    foreach n [dict get $opt -netlists] {
        append s ".include [file normalize $n]\n"
    }
    # the deck's budget, armed before its own control section runs
    append s ".control\nset obra_points = [dict get $budget points]\nstop after [dict get $budget points]\n.endc\n"
    obra::write_atomic [file join $rundir setup.inc] $s
    file copy $deck [file join $rundir deck.cir]

    set ::env(PDK) ihp-sg13g2
    # one thread per ngspice: make -j runs many at once, and threads only contend
    set ::env(OMP_NUM_THREADS) 1
    set log [file join $rundir ngspice.log]
    # stdout and stderr line-buffered into one log: the budget's stop messages (stderr) stay in order
    # with the deck's rusage and SAMPLE lines (stdout)
    set cmd [list stdbuf -oL -eL ngspice -b deck.cir]
    set here [pwd]
    cd $rundir
    set rc [catch {exec {*}$cmd >& $log} err]
    cd $here
    obra::release_rundir $rundir
    set text [obra::read_file $log]
    set tail [join [lrange [split [string trim $text] \n] end-12 end] "\n    "]
    if {$rc} {
        # a deck that stops itself on a bad input says why in one "error: ..." line of its own (echo, then quit 1)
        set own [lsearch -inline -regexp [split $text \n] {^error: }]
        if {$own ne ""} { error "ngspice on [file tail $deck] at $corner stopped: [string range $own 7 end] (see $log)" }
        error "ngspice failed on [file tail $deck] at $corner (see $log):\n    $tail"
    }
    if {[catch {obra::budget_scan $text $budget} scan]} {
        error "ngspice on [file tail $deck] at $corner: $scan (see $log)"
    }
    # over budget: a nominal run fails; a Monte Carlo sample is undefined (n_overbudget)
    set overs [dict get $scan over]
    set bad_samples [lsort -unique [lmap o $overs {lindex $o 0}]]
    if {[llength $overs] && (![dict get $opt -mismatch] || -1 in $bad_samples)} {
        error "ngspice on [file tail $deck] at $corner over its budget (points=[dict get $budget points] iterations=[dict get $budget iterations]): [obra::first_few [lmap o $overs {lindex $o 1}]] (see $log)"
    }
    set res [dict create]
    set samples {}
    foreach line [split $text \n] {
        if {[regexp {^SAMPLE\s+(.*\S)} $line -> rest]} { lappend samples $rest; continue }
        if {[regexp {^RESULT\s+(\S+)\s+=?\s*(\S+)} $line -> k v]} {
            if {![string is double -strict $v] || [string match -nocase *nan* $v]} {
                error "ngspice on [file tail $deck] at $corner: figure $k is '$v' (see $log)"
            }
            dict set res $k $v
        }
    }
    foreach k [dict get $opt -expect] {
        if {![dict exists $res $k]} {
            error "ngspice on [file tail $deck] at $corner: no figure '$k' (see $log):\n    $tail"
        }
    }
    # an error line of ngspice fails the run, unless it lies inside a sample already undefined by the budget
    set errs {}
    foreach e [dict get $scan errors] { if {[lindex $e 0] ni $bad_samples} { lappend errs [lindex $e 1] } }
    if {[llength $errs]} {
        error "ngspice on [file tail $deck] at $corner reported: [lindex $errs 0] (see $log)"
    }
    if {[llength $samples]} { dict set res _samples $samples }
    dict set res n_overbudget [llength $bad_samples]
    dict set res _budget [dict create points [dict get $budget points] iterations [dict get $budget iterations] \
        analyses [dict get $scan nana] max_iter [dict get $scan max_iter] max_points [dict get $scan max_points] \
        over [obra::first_few [lmap o $overs {string cat "sample " [lindex $o 0] ": " [lindex $o 1]}]]]
    return $res
}

# the first three of a list of findings, and how many more
proc obra::first_few {l} {
    set t [join [lrange $l 0 2] "; "]
    if {[llength $l] > 3} { append t "; and [expr {[llength $l] - 3}] more" }
    return $t
}

# A run folder belongs to one writer at a time: a lock file created exclusively, holding the writer's
# pid and the start time of that process (a pid alone is reused by the system). A second writer of a
# live folder stops with one line and leaves it alone; a lock whose writer is gone (a killed run) is
# taken over.
proc obra::proc_start {pid} {
    if {[catch {obra::read_file /proc/$pid/stat} st]} { return "" }
    # the fields after the command name (which may hold spaces): field 22 is the start time
    lindex [string range $st [expr {[string last ")" $st] + 2}] end] 19
}
proc obra::claim_rundir {rundir} {
    file mkdir [file dirname $rundir]
    set lock $rundir.lock
    set me "[pid] [obra::proc_start [pid]]"
    if {[catch {open $lock {WRONLY CREAT EXCL}} h]} {
        set owner ""
        catch {set owner [string trim [obra::read_file $lock]]}
        lassign $owner pid start
        if {[string is integer -strict $pid] && $pid != [pid] && $start ne "" && [obra::proc_start $pid] eq $start} {
            obra::die "run folder [obra::relpath $rundir] is in use by process $pid (another run of the same bench, corner, stage, tag and parameters)"
        }
        file delete -force $lock
        if {[catch {open $lock {WRONLY CREAT EXCL}} h]} { obra::die "run folder [obra::relpath $rundir] was claimed by another run just now" }
    }
    puts $h $me; close $h
    file delete -force $rundir
    file mkdir $rundir
}
proc obra::release_rundir {rundir} {
    file delete -force $rundir.lock
}
