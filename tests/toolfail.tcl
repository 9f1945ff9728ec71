#!/usr/bin/env tclsh
# tests/toolfail.tcl -- the layout sign-off steps when a tool cannot run (flow/layout.tcl: exit 2, one
# line, no report; the Makefile's rule fails its step).
#   tclsh tests/toolfail.tcl [-v]   prints "ok" and exits 0 when every case behaves, else one line per
#                              failing case and exits 1 (two steps at a time; bitcell, ~1 min on two cores;
#                              -v: each case's exit code, time and output first).
# For each tool and each step that runs it -- netgen: lvs; klayout: drc, lvs (the kit's run_drc.py and
# run_lvs.py call the `klayout` found on PATH through the shell, also for their version check);
# magic: drc, lvs, pex -- and each way the tool fails:
#   missing  not on PATH: PATH is a folder of links to every other program the steps call (tclsh, magic,
#            netgen, klayout, $PYTHON_EXE), then /usr/bin:/bin -- or, when the tool is in /usr/bin too
#            (this machine's /usr/bin/klayout), a folder of links to everything in /usr/bin but the tool;
#   crash    a script first on PATH that prints a line (klayout: its version, so that the kit scripts'
#            version check passes and the run itself crashes) and kills itself with SIGSEGV;
#   silent   a script first on PATH that prints nothing and exits 0;
# it runs `tclsh flow/layout.tcl STEP bitcell -dir D` on a copy D of build/bitcell/bitcell.{mag,gds}
# holding a stale report that says clean (drc.txt, lvs.txt, bitcell_pex.spice) and asserts: exit code 2,
# exactly one line of output, "error: ..." naming the tool (or, for Magic, its ext2spice/extresist output)
# outside the paths it prints, and no report left in D (a crashing klayout: its log says the KLayout run
# itself exited 139, past the version check).
# Through make: a copy of the source tree (build/tests/toolfail/tree) with build/bitcell/bitcell.{mag,gds}
# and a stale clean lvs.txt older than its prerequisites (make -n must plan that one recipe and nothing
# else), `make -C tree build/bitcell/lvs.txt` with a crashing netgen first on PATH: make exits non-zero,
# its output holds the step's netgen line, and no tree/build/bitcell/lvs.txt is left.
# Everything is written under build/tests/toolfail/.
source [file join [file dirname [file normalize [info script]]] .. flow signoff_lib.tcl]
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]   ;# obra::tree_copy
set root $obra::root
set T [file join $root build tests toolfail]
file delete -force $T; file mkdir $T
set bad {}
proc setup_fail {msg} { puts "FAIL setup: $msg"; exit 1 }
# a library's stop (no kit) is a setup failure here
proc obra::die {msg} { setup_fail $msg }

# ---- the programs the steps call, as this PATH finds them
if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} {
    # as .ci/run: the first python on PATH that imports klayout.db
    foreach p {python3 python} {
        set x [auto_execok $p]
        if {$x ne "" && ![catch {exec {*}$x -c {import klayout.db} 2>@1}]} { set ::env(PYTHON_EXE) [lindex $x 0]; break }
    }
    if {![info exists ::env(PYTHON_EXE)]} { setup_fail "no python with the klayout module (set PYTHON_EXE)" }
}
# (else every KLayout case would fail on the python, not on klayout)
if {[catch {exec $::env(PYTHON_EXE) -c {import klayout.db} 2>@1} err]} { setup_fail "PYTHON_EXE=$::env(PYTHON_EXE) does not import klayout.db: $err" }
obra::pdk_root
set progs [dict create]
foreach p {tclsh magic netgen klayout} {
    set x [auto_execok $p]
    if {$x eq ""} { setup_fail "$p is not on PATH" }
    dict set progs $p [file normalize [lindex $x 0]]
}
dict set progs [file tail $::env(PYTHON_EXE)] $::env(PYTHON_EXE)
foreach f {bitcell.mag bitcell.gds} {
    if {![file isfile [file join $root build bitcell $f]]} { setup_fail "no build/bitcell/$f (run: make build/bitcell/bitcell.gds)" }
}
set base $::env(PATH)

# ---- PATHs
# without TOOL: links to every other program, then /usr/bin:/bin (or a copy of /usr/bin without TOOL)
proc path_without {tool} {
    global T progs
    set d [file join $T path no_$tool]
    file mkdir $d/bin
    dict for {p x} $progs { if {$p ne $tool} { file link -symbolic $d/bin/$p $x } }
    set path $d/bin
    if {[file exists /usr/bin/$tool] || [file exists /bin/$tool]} {
        file mkdir $d/usrbin
        foreach f [glob -nocomplain -tails -directory /usr/bin *] {
            if {$f ne $tool} { file link -symbolic $d/usrbin/$f /usr/bin/$f }
        }
        append path :$d/usrbin
    } else { append path :/usr/bin:/bin }
    return $path
}
# a stub of TOOL first on PATH: crash (prints a line, SIGSEGV) or silent (nothing, exit 0)
proc path_stub {tool mode} {
    global T base
    set d [file join $T stub ${tool}_$mode]
    file mkdir $d
    set first [dict get {klayout "KLayout 0.30.8" magic "Magic 8.3 revision 629" netgen "Netgen 1.5"} $tool]
    if {$mode eq "crash"} {
        set s "#!/bin/sh\n# tests/toolfail.tcl: $tool that crashes\necho '$first'\nulimit -c 0 2>/dev/null\nkill -SEGV \$\$\nexit 139\n"
    } else {
        set s "#!/bin/sh\n# tests/toolfail.tcl: $tool that prints nothing and exits 0\nexit 0\n"
    }
    obra::write_atomic $d/$tool $s
    file attributes $d/$tool -permissions 0755
    return $d:$base
}
# where PATH finds P ("" when it does not)
proc which {path p} {
    if {[catch {exec /usr/bin/env PATH=$path /bin/sh -c "command -v $p" 2>@1} w]} { return "" }
    return [string trim $w]
}

# ---- the cases
set steps {netgen {lvs} klayout {drc lvs} magic {drc lvs pex}}
set names {klayout {(?i)klayout} netgen {(?i)netgen} magic {(?i)magic|ext2spice|extresist}}
set reports {drc drc.txt lvs lvs.txt pex bitcell_pex.spice}
set jobs {}
foreach {tool tsteps} $steps {
    foreach mode {missing crash silent} {
        set path [expr {$mode eq "missing" ? [path_without $tool] : [path_stub $tool $mode]}]
        # the PATH is what the case says it is
        set w [which $path $tool]
        if {$mode eq "missing" && $w ne ""} { setup_fail "$tool still found at $w on the PATH without it" }
        if {$mode ne "missing" && $w ne [file join $T stub ${tool}_$mode $tool]} { setup_fail "the $mode $tool stub is not first on PATH ($w)" }
        foreach p [dict keys $progs] {
            if {$p ne $tool && [which $path $p] eq ""} { setup_fail "$p not found on the PATH of case $tool $mode" }
        }
        foreach step $tsteps {
            set id "$tool $mode: $step"
            set d [file join $T ${tool}_${mode}_$step]
            file mkdir $d
            foreach f {bitcell.mag bitcell.gds} { file copy -force [file join $root build bitcell $f] $d }
            set rep [file join $d [dict get $reports $step]]
            switch $step {
                drc { obra::write_atomic $rep "# stale clean report (tests/toolfail.tcl)\n[obra::drc_lines bitcell {} 0 0]" }
                lvs { obra::write_atomic $rep "# stale clean report (tests/toolfail.tcl)\n[obra::lvs_lines bitcell match match 0 match]" }
                pex { obra::write_atomic $rep "* stale extraction (tests/toolfail.tcl)\n.subckt bitcell BL BLB WL VDD VSS\n.ends\n" }
            }
            if {$step in {drc lvs} && [obra::${step}_verdict $rep] ne "ok"} { setup_fail "the stale $rep is not clean" }
            lappend jobs [list $id [list /usr/bin/env PATH=$path tclsh [file join $root flow layout.tcl] $step bitcell -dir $d] \
                              [list step $tool $rep]]
        }
    }
}
# the longest first: the magic DRC cases run the KLayout deck (~20 s) before Magic
set jobs [concat [lsearch -all -inline -glob $jobs {magic *: drc*}] [lsearch -all -inline -not -glob $jobs {magic *: drc*}]]

# make: a copy of the source tree, the bitcell's layout and a stale clean lvs.txt older than its prerequisites
set tree [obra::tree_copy [file join $T tree]]
set tb [file join $tree build bitcell]
file mkdir $tb
foreach f {bitcell.mag bitcell.gds} { file copy [file join $root build bitcell $f] $tb }
set tlvs [file join $tb lvs.txt]
obra::write_atomic $tlvs "# stale clean report (tests/toolfail.tcl)\n[obra::lvs_lines bitcell match match 0 match]"
set now [clock seconds]
file mtime $tlvs [expr {$now - 3600}]
file mtime [file join $tb bitcell.gds] $now
set menv [list /usr/bin/env -u MAKEFLAGS -u MAKELEVEL -u MFLAGS]
if {[catch {exec {*}$menv make -n -C $tree --no-print-directory build/bitcell/lvs.txt 2>@1} plan]
    || [llength [split [string trim $plan] \n]] != 1 || ![string match "*flow/layout.tcl lvs bitcell*" $plan]} {
    setup_fail "make -n in $tree does not plan the one LVS recipe: $plan"
}
lappend jobs [list "make build/bitcell/lvs.txt, netgen crash" \
                  [list {*}$menv PATH=[path_stub netgen crash] make -C $tree --no-print-directory build/bitcell/lvs.txt] \
                  [list make $tlvs]]

# ---- run them, two at a time
set slots 2; set running 0; set queue $jobs
proc launch {} {
    global queue running slots
    while {$running < $slots && [llength $queue]} {
        set queue [lassign $queue job]
        lassign $job id cmd
        set ch [open |[concat $cmd [list < /dev/null 2>@1]] r]
        fconfigure $ch -blocking 0
        set ::output($id) ""; set ::t0($id) [clock milliseconds]
        fileevent $ch readable [list collect $id $ch]
        incr running
    }
}
proc collect {id ch} {
    global running
    append ::output($id) [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc 0
    if {[catch {close $ch} err opts]} {
        set ec [dict get $opts -errorcode]
        set rc [switch -- [lindex $ec 0] { CHILDSTATUS { lindex $ec 2 } CHILDKILLED { list killed [lindex $ec 2] } default { list error $err } }]
    }
    set ::exitcode($id) $rc
    set ::secs($id) [expr {([clock milliseconds] - $::t0($id)) / 1000.0}]
    incr running -1
    launch
    set ::tick 1
}
launch
while {$running > 0} { vwait ::tick }

# ---- judge them (-v: every case's exit code, time and output first)
foreach job $jobs {
    lassign $job id - check
    set rc $::exitcode($id); set out [string trim $::output($id)]
    if {"-v" in $argv} { puts "$id: exit $rc, $::secs($id) s: [string map {\n { | }} $out]" }
    set why {}
    switch [lindex $check 0] {
        step {
            lassign $check - tool rep
            set lines [split $out \n]
            if {$rc ne "2"} { lappend why "exit $rc, expected 2" }
            if {[llength $lines] != 1} { lappend why "[llength $lines] lines of output, expected 1" }
            # the tool named in the words of the line, not in a path it prints (the case folders and logs carry tool names)
            regsub -all {\S*/\S*} $out {} words
            if {![regexp {^error: } $out] || ![regexp [dict get $names $tool] $words]} { lappend why "the line does not name $tool" }
            if {[file exists $rep]} { lappend why "[obra::relpath $rep] left" }
            # the crashing klayout passed the kit script's version check and crashed in the run itself
            set klog [file join [file dirname $rep] [expr {[string match *drc* $id] ? "drc_klayout.log" : "lvs_klayout.log"}]]
            if {[string match "klayout crash*" $id] && !([file exists $klog] && [regexp {exit (status|code) 139} [obra::read_file $klog]])} {
                lappend why "[obra::relpath $klog] does not say the KLayout run exited 139"
            }
        }
        make {
            lassign $check - rep
            if {$rc eq "0"} { lappend why "make exited 0" }
            if {![regexp {(?n)^error: netgen failed} $out]} { lappend why "no 'error: netgen failed' line from the LVS step" }
            if {[file exists $rep]} { lappend why "[obra::relpath $rep] left" }
        }
    }
    if {[llength $why]} {
        lappend bad "FAIL $id ($::secs($id) s): [join $why {; }]; output: [string map {\n { | }} [string range $out 0 600]]"
    }
}
if {[llength $bad]} { puts [join $bad \n]; exit 1 }
puts ok
exit 0
