# ngspice.tcl -- run one ngspice deck in a fresh folder at one corner and
# return its results as a Tcl dict.
#
# A deck includes "setup.inc", which this runner writes: the kit corner
# sections (optionally the _mismatch ones), .temp, the supply as .param vdd
# and as .csparam vdd0 (usable in .control), any extra -params, and the
# netlists under test. The deck reports figures as lines "RESULT name value", and
# per-sample Monte Carlo values as "SAMPLE i v..." (returned under key _samples).

source [file join [file dirname [info script]] common.tcl]

proc obra::ngspice {deck corner args} {
    set opt [dict merge {-mismatch 0 -netlists {} -params {} -rundir {} -timeout 900 -expect {}} $args]
    set c [obra::corner $corner]
    set pdk [obra::pdk_root]
    if {![file readable $deck]} { obra::die "deck $deck not found" }
    if {[auto_execok ngspice] eq ""} { obra::die "ngspice is not on PATH" }

    set rundir [dict get $opt -rundir]
    if {$rundir eq ""} {
        set rundir [file join $obra::root build runs [file rootname [file tail $deck]]_$corner]
    }
    file delete -force $rundir
    file mkdir $rundir
    file copy [file join $pdk ihp-sg13g2 libs.tech ngspice .spiceinit] $rundir
    # one thread per ngspice: make -j runs many at once, and OpenMP threads that spin
    # while waiting slowed parallel Monte Carlo by up to 50x on a loaded machine
    set h [open [file join $rundir .spiceinit] a]; puts $h "set num_threads=1"; close $h

    set mm [expr {[dict get $opt -mismatch] ? "_mismatch" : ""}]
    set s "* setup.inc written by flow/ngspice.tcl: corner $corner mismatch [dict get $opt -mismatch]\n"
    append s ".lib cornerMOSlv.lib [dict get $c mos]$mm\n"
    append s ".lib cornerCAP.lib [dict get $c cap]$mm\n"
    append s ".temp [dict get $c temp]\n"
    append s ".param vdd=[dict get $c vdd]\n"
    append s ".csparam vdd0=[dict get $c vdd]\n"
    append s ".csparam tempc=[dict get $c temp]\n"
    dict for {k v} [dict merge $obra::protocol [dict get $opt -params]] {
        append s ".param $k=$v\n.csparam $k=$v\n"
    }
    foreach n [dict get $opt -netlists] {
        if {![file readable $n]} { obra::die "netlist $n not found" }
        append s ".include [file normalize $n]\n"
    }
    obra::write_atomic [file join $rundir setup.inc] $s
    file copy $deck [file join $rundir deck.cir]

    set ::env(PDK) ihp-sg13g2
    # one thread per ngspice: make -j runs many at once, and threads only contend
    set ::env(OMP_NUM_THREADS) 1
    set log [file join $rundir ngspice.log]
    set cmd [list timeout [dict get $opt -timeout] ngspice -b deck.cir]
    set here [pwd]
    cd $rundir
    set rc [catch {exec {*}$cmd >& $log} err]
    cd $here
    set f [open $log]; set text [read $f]; close $f
    set tail [join [lrange [split [string trim $text] \n] end-12 end] "\n    "]
    if {$rc && [string match "*CHILDSTATUS * 124*" $::errorCode]} {
        error "ngspice on [file tail $deck] at $corner timed out after [dict get $opt -timeout] s (see $log)"
    }
    if {$rc} {
        error "ngspice failed on [file tail $deck] at $corner (see $log):\n    $tail"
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
    if {[regexp -line {^.*(Error|error:|Timestep too small|no such vector).*$} $text m]} {
        error "ngspice on [file tail $deck] at $corner reported: [string trim $m] (see $log)"
    }
    if {[llength $samples]} { dict set res _samples $samples }
    return $res
}
