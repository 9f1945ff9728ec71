# tests/infra.tcl -- the tests of the project's own machinery (issue 19): ignored files, ngspice's
# budget (limits by count), one run folder a worker, the tools check, stale results refused by the one
# reader, and bad input (the kit, a malformed netlist). Sourced by tests/run.tcl (uses its t, run, root,
# tmp). Each planted case passes only because the machinery refuses it.

# a copy of benches/DECK.cir with its budget line set to points=P iterations=I; returns its path
proc budget_deck {deck p i} {
    set d [file join $::tmp ${deck}_b${p}_$i.cir]
    set h [open $d w]
    puts -nonewline $h [regsub -line {^\* budget: .*$} [obra::read_file [file join $::root benches $deck.cir]] "* budget: points=$p iterations=$i"]
    close $h
    return $d
}
# wait until a background process has ended (it is gone, or a zombie)
proc wait_pid {pid} {
    while {[file exists /proc/$pid] && ![string match *Z* [lindex [split [obra::read_file /proc/$pid/stat]] 2]]} { after 200 }
}

# ---- 1. ignored files ------------------------------------------------------------------------------
t "git ignores one file of each generated kind (spef, def, log, ext, lyrdb, _pex.spice, raw, gds, png, build/), at the top and in a cell folder, and none of the committed sources or test cases" {
    set bad {}
    foreach f {x.spef x.def x.log x.ext x.lyrdb x_pex.spice x.raw x.gds x.png build/x.txt __pycache__/x.pyc} {
        foreach p [list $f cells/nsrsa/$f] {
            lassign [run git -C $root check-ignore --no-index -q $p] rc out
            if {$rc != 0} { lappend bad "$p not ignored" }
        }
    }
    lassign [run git -C $root ls-files] rc files
    if {$rc} { return "git ls-files: $files" }
    foreach p [split [string trim $files] \n] {
        lassign [run git -C $root check-ignore --no-index -q $p] rc out
        if {$rc == 0} { lappend bad "committed $p is ignored" }
    }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}

# ---- 2. limits by count: ngspice's budget ------------------------------------------------------------
t "no wall-clock limit in the flow: no 'timeout' command, no time-based wait in flow/, benches/, tests/, faults/, the Makefile" {
    set bad {}
    foreach f [concat [glob -directory [file join $root flow] *.tcl *.py] [glob -directory [file join $root benches] *] \
                      [glob -directory [file join $root faults] *.tcl] [glob -directory [file join $root tests] *.tcl] [file join $root Makefile]] {
        set n 0
        foreach line [split [obra::read_file $f] \n] {
            incr n
            if {[regexp {^\s*(#|\*)} $line]} continue
            if {[regexp {(^|[\s\[\{"])(timeout|ulimit -t)\s+[0-9-]} $line] || [regexp {\-timeout\s+\d} $line]} { lappend bad "[obra::relpath $f]:$n" }
        }
    }
    expr {[llength $bad] ? "time limits: [join $bad {, }]" : "ok"}
}
t "every deck declares its budget (points and iterations per analysis), prints rusage after every analysis and re-arms the budget after every reset (flow/ngspice.tcl obra::deck_budget)" {
    set sc [file join $tmp budget_decks.tcl]
    set h [open $sc w]
    puts $h "source [list [file join $root flow ngspice.tcl]]"
    puts $h {foreach d $argv { set b [obra::deck_budget $d]; puts "[file tail $d] [dict get $b points] [dict get $b iterations]" }}
    close $h
    # (the second bench family, benches/xcheck_*.cir, runs on its own runner with its own budget: the test below)
    set decks [lsearch -all -inline -not [glob -directory [file join $root benches] *.cir] */xcheck_*]
    lassign [run tclsh $sc {*}$decks] rc out
    if {$rc} { return $out }
    # a planted deck whose analysis has no rusage line after it, and one whose reset is not re-armed
    set bad {}
    set src [obra::read_file [file join $root benches nsrsa_threshold.cir]]
    foreach {what re sub} {norusage {(\n\s*tran [^\n]*)\n\s*rusage totiter traniter tranpoints} {\1}
                          norearm {(\n\s*reset)\n\s*stop after \$obra_points} {\1}
                          nobudget {\n\* budget: [^\n]*} {}} {
        set d [file join $tmp budget_$what.cir]
        set h [open $d w]; puts -nonewline $h [regsub $re $src $sub]; close $h
        lassign [run tclsh $sc $d] rc2 out2
        if {$rc2 != 2 || [llength [split [string trim $out2] \n]] != 1} { lappend bad "$what: rc=$rc2 $out2" }
    }
    puts "      [llength $decks] decks: [join [lmap l [split [string trim $out] \n] {lindex $l 0}] {, }]"
    expr {[llength $bad] ? "planted decks not refused: [join $bad {; }]" : "ok"}
}
# the second bench family's runner (flow/xcheck.tcl): every benches/xcheck_*.cir declares its budget and cells, re-arms
# the budget after a reset; a deck without them, an analysis past its points, an unknown corner and a kit named nokit
# are refused with one line and no result
t "xcheck runner: every benches/xcheck_*.cir declares '* xcheck budget: points=P' and its cells and re-arms the stop after each reset; a deck without a budget, a reset not re-armed, an analysis over its points (P one below what it needs), an unknown corner and PDK_ROOT holding nokit each stop with one line and write nothing" {
    set bad {}
    foreach d [glob -directory [file join $root benches] xcheck_*.cir] {
        set txt [obra::read_file $d]
        if {![regexp -line {^\*\s*xcheck budget:\s*points=\d+\s*$} $txt]} { lappend bad "[file tail $d]: no budget" }
        if {![regexp -line {^\*\s*xcheck cells:} $txt]} { lappend bad "[file tail $d]: no cells line" }
        set ls [split $txt \n]
        for {set k 0} {$k < [llength $ls]} {incr k} {
            if {[regexp {^\s*reset\s*$} [lindex $ls $k]] && ![regexp {^\s*stop after \$xc_points\s*$} [lindex $ls $k+1]]} { lappend bad "[file tail $d]:[expr {$k+1}] reset not re-armed" }
        }
    }
    set xcb "* xc test\n* xcheck cells: nsrsa\nVDD vdd 0 {vdd}\nVSS vss 0 0\nVRST rst 0 {vdd}\nVRSTB rstb 0 0\nVBL bl 0 PWL(0 {vdd} 1n {vdd} 1.1n 0)\nXS bl rst rstb qb vdd vss nsrsa\n"
    set xco "* xcheck budget: points=POINTS\n.control\ntran 10p 2n 0 10p\nlet n = length(time)\necho \"XC n_points \$&n\"\n.endc\n.end\n"
    proc xcdeck {name text} { set f [file join $::tmp $name.cir]; set h [open $f w]; puts -nonewline $h $text; close $h; return $f }
    set d [xcdeck xc_ok [string cat $xcb [string map {POINTS 100000} $xco]]]
    set out [file join $tmp xc_ok.txt]; file delete $out
    lassign [run tclsh [file join $root flow xcheck.tcl] $d tt -net pre -out $out] rc msg
    if {$rc || ![file exists $out]} { return "reference run failed: $msg" }
    set np [dict get [obra::read_results $out] n_points]
    foreach {what text corner want} [list \
        nobudget [string cat $xcb [regsub {\* xcheck budget: points=POINTS\n} $xco {}]] tt "declares no '* xcheck budget" \
        norearm [string cat $xcb [string map [list POINTS 100000 ".control\n" ".control\nreset\n"] $xco]] tt "not followed by 'stop after" \
        over [string cat $xcb [string map [list POINTS [expr {int($np) - 1}]] $xco]] tt "needed more than" \
        exact [string cat $xcb [string map [list POINTS [expr {int($np)}]] $xco]] tt "" \
        corner [string cat $xcb [string map {POINTS 100000} $xco]] xx "unknown corner 'xx'"] {
        set d [xcdeck xc_$what $text]
        set o [file join $tmp xc_$what.txt]; file delete $o
        lassign [run tclsh [file join $root flow xcheck.tcl] $d $corner -net pre -out $o] rc msg
        if {$want eq ""} {
            if {$rc || ![file exists $o]} { lappend bad "$what: a run needing exactly its points failed: $msg" }
        } elseif {$rc != 2 || [llength [split [string trim $msg] \n]] != 1 || ![string match "*$want*" $msg] || [file exists $o]} {
            lappend bad "$what: rc=$rc $msg"
        }
    }
    set save $::env(PDK_ROOT); set k [file join $tmp xc_nokit]; file delete -force $k; file mkdir [file join $k nokit]
    set ::env(PDK_ROOT) $k
    set o [file join $tmp xc_nokit.txt]; file delete $o
    lassign [run tclsh [file join $root flow xcheck.tcl] [file join $tmp xc_ok.cir] tt -net pre -out $o] rc msg
    set ::env(PDK_ROOT) $save
    if {$rc != 2 || ![string match "*no ihp-sg13g2 kit*nokit*" $msg] || [file exists $o]} { lappend bad "nokit: rc=$rc $msg" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
# the xcheck runner's defaults and Monte Carlo samples: a deck's default parameter, overridden by -param; the
# SAMPLE lines in OUT.samples; a run that prints none, or fails, leaves no old OUT.samples (nor an old OUT)
t "xcheck runner: '* xcheck defaults: k=3' gives k when no -param does (-param k=4 wins); SAMPLE lines go to OUT.samples ('# DECK corner=C seed=S', then a line per sample); a run without SAMPLE lines and a failed run (SAMPLE lines, no seed) remove an old OUT.samples, the failed one also OUT" {
    set bad {}
    set xcb "* xc samples\n* xcheck cells: nsrsa\n* xcheck budget: points=100000\n* xcheck defaults: k=3\nVBL bl 0 {vdd}\nVRST rst 0 0\nVRSTB rstb 0 {vdd}\nXS bl rst rstb qb bl 0 nsrsa\n"
    set xco ".control\ntran 10p 0.1n 0 10p\necho \"XC k \$&k\"\nlet s = 0\nwhile s lt 2\n  let v = k + s\n  echo \"SAMPLE \$&s v \$&v\"\n  let s = s + 1\nend\n.endc\n.end\n"
    set d [file join $tmp xc_smp.cir]; set h [open $d w]; puts -nonewline $h "$xcb$xco"; close $h
    set o [file join $tmp xc_smp.txt]; file delete $o $o.samples
    lassign [run tclsh [file join $root flow xcheck.tcl] $d tt -net pre -param seed=5 -out $o] rc msg
    if {$rc || ![file exists $o.samples]} { return "run with samples failed: $msg" }
    if {[dict get [obra::read_results $o] k] != 3} { lappend bad "default k: [dict get [obra::read_results $o] k]" }
    set want "# xc_smp corner=tt seed=5\n0 v 3\n1 v 4\n"
    if {[obra::read_file $o.samples] ne $want} { lappend bad "samples: '[obra::read_file $o.samples]'" }
    lassign [run tclsh [file join $root flow xcheck.tcl] $d tt -net pre -param seed=5 -param k=4 -out $o] rc msg
    if {$rc || [dict get [obra::read_results $o] k] != 4 || [lindex [split [obra::read_file $o.samples] \n] 1] ne "0 v 4"} { lappend bad "-param k=4: rc=$rc $msg" }
    lassign [run tclsh [file join $root flow xcheck.tcl] $d tt -net pre -out $o] rc msg
    if {$rc != 2 || [llength [split [string trim $msg] \n]] != 1 || ![string match "*SAMPLE*seed*" $msg] || [file exists $o] || [file exists $o.samples]} {
        lappend bad "no seed: rc=$rc $msg (result [file exists $o], samples [file exists $o.samples])"
    }
    lassign [run tclsh [file join $root flow xcheck.tcl] $d tt -net pre -param seed=5 -out $o] rc msg
    set d2 [file join $tmp xc_nosmp.cir]; set h [open $d2 w]; puts -nonewline $h [string map {SAMPLE NOTE} "$xcb$xco"]; close $h
    lassign [run tclsh [file join $root flow xcheck.tcl] $d2 tt -net pre -out $o] rc msg
    if {$rc || ![file exists $o] || [file exists $o.samples]} { lappend bad "run without samples: rc=$rc, old samples [expr {[file exists $o.samples] ? "kept" : "removed"}]" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
# the budget's two edges, on the cheapest deck (nsrsa_power: one transient): the run's own counts pass
# (an analysis that needs exactly P points is within budget), one point or one iteration fewer fails
# (a nominal run fails; nothing written)
t "ngspice budget edges (nsrsa_power at tt): points and iterations = what the run used pass; one point or one iteration fewer fails with one line and leaves no result" {
    set res [file join $tmp budget_ref.txt]
    lassign [run tclsh [file join $root flow bench.tcl] nsrsa_power tt -out $res] rc out
    if {$rc} { return "reference run: $out" }
    if {![regexp -line {^# budget per analysis: .* at most (\d+) points and (\d+) iterations} [obra::read_file $res] -> np ni]} { return "no budget line in the result" }
    set bad {}
    foreach {p i want} [list $np $ni pass [expr {$np - 1}] $ni fail $np [expr {$ni - 1}] fail] {
        set d [budget_deck nsrsa_power $p $i]
        set o [file join $tmp budget_out_${p}_$i.txt]
        lassign [run tclsh [file join $root flow bench.tcl] $d tt -out $o] rc out
        set got [expr {$rc == 0 && [file exists $o] ? "pass" : "fail"}]
        if {$got ne $want} { lappend bad "points=$p iterations=$i: $got ($out)" }
        if {$want eq "fail" && ([file exists $o] || ![string match "*over its budget*" $out] || [llength [split [string trim $out] \n]] != 1)} { lappend bad "points=$p iterations=$i: rc=$rc, result [file exists $o], '$out'" }
    }
    puts "      nsrsa_power tt: $np transient points, $ni iterations"
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
t "a Monte Carlo sample over the budget is undefined, counted, never dropped (nsrsa_threshold, 2 samples, a budget of 400 points: n_overbudget 2, nsamp 2)" {
    set d [budget_deck nsrsa_threshold 400 100000]
    set o [file join $tmp budget_mc.txt]
    lassign [run tclsh [file join $root flow bench.tcl] $d tt -mismatch 1 -param nmc=2 -tag mc -out $o] rc out
    if {$rc || ![file exists $o]} { return "rc=$rc $out" }
    set r [obra::read_results $o]
    expr {[dict get $r n_overbudget] == 2 && [dict get $r nsamp] == 2 ? "ok" : "n_overbudget [dict get $r n_overbudget], nsamp [dict get $r nsamp]"}
}
t "the checker fails a row whose result holds a sample over the budget, even when the row is on the not-met list (spec/check.tcl)" {
    # the row the first edge case holds, its result with n_overbudget 1
    lassign [lindex $edges 0] row bc fig
    set d [file join $tmp check_overbudget]; write_base $d $base 0 [list $bc n_overbudget 1]
    lassign [checkrun -results $d -stage all] rc bad out
    set d0 [file join $tmp check_overbudget0]; write_base $d0 $base 0 [list $bc n_overbudget 0]
    lassign [checkrun -results $d0 -stage all] rc0 bad0
    expr {$rc == 1 && [llength $bad] >= 1 && [string match "*undefined*over the ngspice budget*" $bad] && $rc0 == 0 ? "ok" : "rc=$rc ($bad), with 0: rc=$rc0 ($bad0)"}
}
t "the array pattern's time step is chosen by a count of time points (benches/gen_array_pattern.tcl: each form's length over its count, rounded up to a whole ps), in the committed deck" {
    set g [obra::read_file [file join $root benches gen_array_pattern.tcl]]
    if {![regexp -line {^set npts\s+(\d+)} $g -> n] || ![regexp -line {^set nptsw\s+(\d+)} $g -> nw] || ![regexp -line {^set nptsf\s+(\d+)} $g -> nf]} { return "no point counts in gen_array_pattern.tcl" }
    set d [obra::read_file [file join $root benches array_pattern.cir]]
    set tr [regexp -all -inline -line {^\s*tran (\d+)p ([0-9.]+)n$} $d]
    if {[llength $tr] != 9} { return "not three tran lines (short, word, full) in benches/array_pattern.cir" }
    set bad {}
    foreach {- st ts} $tr cnt [list $n $nw $nf] form {short word full} {
        if {$st != int(ceil($ts*1000.0/$cnt - 1e-9))} { lappend bad "$form form: step $st ps for $ts ns and $cnt points" }
    }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}

# ---- 3. one run folder a worker, one thread a run -----------------------------------------------------
t "the two formerly colliding runs (nsrsa_polarity at tt on the schematic and on the extraction, both custom netlists) side by side: both finish, in two run folders" {
    set pre [file join $root build results nostep_tt.spice]; set post [file join $root build results_post nostep_tt.spice]
    foreach f [list $pre $post] { if {![file exists $f]} { return "no [obra::relpath $f] (make test's build step makes it)" } }
    set outs {}; set pids {}
    foreach n [list $pre $post] s {pre post} {
        set o [file join $tmp polarity_$s.txt]; file delete -force $o; lappend outs $o
        lappend pids [exec tclsh [file join $root flow bench.tcl] nsrsa_polarity tt -netlist $n -out $o > $o.log 2>@1 &]
    }
    # wait for both (by polling their processes; no time limit)
    foreach p $pids { wait_pid $p }
    set bad {}; set dirs {}
    foreach o $outs {
        if {![file exists $o]} { lappend bad "[file tail $o] missing: [obra::read_file $o.log]"; continue }
        if {![regexp -line {^# nsrsa_polarity corner=tt} [obra::read_file $o]]} { lappend bad "[file tail $o] has no header" }
    }
    set rd [glob -nocomplain -directory [file join $root build runs] nsrsa_polarity_tt_*]
    expr {[llength $bad] ? [join $bad "; "] : ([llength [lsearch -all $rd *_pre_*]] >= 1 && [llength [lsearch -all $rd *_post_*]] >= 1 ? "ok" : "run folders: [lmap d $rd {file tail $d}]")}
}
t "a second writer of a live run folder stops with one line and leaves the first run's folder and result alone" {
    set o [file join $tmp live_first.txt]; file delete -force $o $o.log
    set args [list nsrsa_threshold tt -out $o]
    set p1 [exec tclsh [file join $root flow bench.tcl] {*}$args > $o.log 2>@1 &]
    # the first run's lock (its folder is claimed before ngspice starts): wait for it by polling
    set lock ""
    while {$lock eq "" && [file exists /proc/$p1]} {
        set lock [lindex [glob -nocomplain -directory [file join $root build runs] nsrsa_threshold_tt_pre_*.lock] 0]
        if {$lock eq ""} { after 20 }
    }
    if {$lock eq ""} { return "the first run never claimed its folder: [obra::read_file $o.log]" }
    lassign [run tclsh [file join $root flow bench.tcl] {*}$args] rc out
    wait_pid $p1
    set ok1 [expr {[file exists $o] && [dict exists [obra::read_results $o] thr_mv]}]
    expr {$rc == 2 && [llength [split [string trim $out] \n]] == 1 && [string match "*in use by process $p1*" $out] && $ok1 \
          ? "ok" : "second: rc=$rc '$out'; first result [expr {$ok1 ? "written" : "missing: [obra::read_file $o.log]"}]"}
}
t "KLayout DRC ran one thread a job for every cell (its logs: 'will use 1 thread(s)', never more)" {
    set bad {}; set n 0
    foreach c $lcells {
        set l [file join $root build $c drc_klayout.log]
        if {![file exists $l]} { lappend bad "$c: no drc_klayout.log"; continue }
        set th [regexp -all -inline -nocase {will use (\d+) thread} [obra::read_file $l]]
        if {![llength $th]} { lappend bad "$c: no thread count in its log" }
        foreach {- k} $th { incr n; if {$k != 1} { lappend bad "$c: $k threads" } }
    }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}

# ---- 4. the tools check ---------------------------------------------------------------------------------
t "the tools check stops with one line naming what is missing: a program the tests call (yosys, sta, xschem, iverilog, verilator, ImageMagick) off PATH, PYTHON_EXE unset or without the klayout module" {
    set bin [file join $tmp tools_bin]
    set bad {}
    foreach miss {yosys sta xschem iverilog verilator magick} {
        file delete -force $bin; file mkdir $bin
        foreach p {tclsh ngspice magic netgen klayout make iverilog vvp yosys sta verilator xschem md5sum stdbuf git magick convert} {
            if {$p eq $miss || ($miss eq "magick" && $p eq "convert")} continue
            set w [auto_execok $p]
            if {$w ne ""} { file link -symbolic [file join $bin $p] [lindex $w 0] }
        }
        set save $::env(PATH); set ::env(PATH) $bin
        lassign [run [lindex [auto_execok tclsh] 0] [file join $root flow check_tools.tcl]] rc out
        set ::env(PATH) $save
        set want [expr {$miss eq "magick" ? "ImageMagick" : $miss}]
        if {$rc != 2 || [llength [split [string trim $out] \n]] != 1 || ![string match "*$want*not on PATH*" $out]} { lappend bad "$miss: rc=$rc $out" }
    }
    set save $::env(PYTHON_EXE)
    foreach {v want} [list "" "PYTHON_EXE is not set" [lindex [auto_execok true] 0] "cannot import klayout.db"] {
        set ::env(PYTHON_EXE) $v
        lassign [run tclsh [file join $root flow check_tools.tcl]] rc out
        if {$rc != 2 || ![string match "*$want*" $out]} { lappend bad "PYTHON_EXE='$v': rc=$rc $out" }
    }
    set ::env(PYTHON_EXE) $save
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
t "CI installs and checks what it uses: .ci/run installs missing Debian packages by name, sets PYTHON_EXE when unset, runs make check-tools, and runs make test with HOME an empty temporary folder" {
    set ci [obra::read_file [file join $root .ci run]]
    set bad {}
    foreach {what re} {
        "apt packages" {apt-get install}  "ImageMagick" {imagemagick}  "PYTHON_EXE" {PYTHON_EXE=}
        "check-tools" {\nmake check-tools\n}  "make test" {\nmake test\n}  "an empty HOME" {HOME=\$\(mktemp -d\)}
    } { if {![regexp $re $ci]} { lappend bad "no $what" } }
    # this run: HOME holds nothing of a user's set-up when make test runs under .ci/run
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}

# ---- 7. staleness in the one reader ----------------------------------------------------------------------
t "every reader refuses a stale result (obra::read_results): a changed deck, a changed kit model file; every bench result names the kit's model files" {
    set bad {}
    set f [lindex [glob -directory [file join $root build results] nsrsa_power_tt.txt] 0]
    set t [obra::read_file $f]
    foreach k {{$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib} {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib}
               {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi} {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit}} {
        if {[string first "# input $k " $t] < 0} { lappend bad "[obra::relpath $f] does not name $k" }
    }
    set sc [file join $tmp read_results.tcl]
    set h [open $sc w]; puts $h "source [list [file join $root flow common.tcl]]"; puts $h {puts [dict size [obra::read_results [lindex $argv 0]]]}; close $h
    foreach {what re} {deck {(# input benches/nsrsa_power.cir) \S+} kit {(# input \$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib) \S+}} {
        set p [file join $tmp stale_$what.txt]
        set h [open $p w]; puts -nonewline $h [regsub -line $re $t {\1 0123456789abcdef0123456789abcdef}]; close $h
        lassign [run tclsh $sc $p] rc out
        if {$rc != 2 || ![string match "*stale result*changed*" $out] || [llength [split [string trim $out] \n]] != 1} { lappend bad "$what: rc=$rc $out" }
    }
    lassign [run tclsh $sc $f] rc out
    if {$rc} { lappend bad "the fresh result refused: $out" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}

# ---- 8. bad input ------------------------------------------------------------------------------------------
t "bad kit input stops a bench with one line and leaves no result: PDK_ROOT unset, empty, not a folder, holding an empty ihp-sg13g2, holding only a kit named nokit" {
    set empty [file join $tmp pdk_empty]; file delete -force $empty; file mkdir [file join $empty ihp-sg13g2]
    set nokit [file join $tmp pdk_nokit]; file delete -force $nokit; file mkdir [file join $nokit nokit libs.tech ngspice]
    set save $::env(PDK_ROOT)
    set bad {}
    foreach {v want} [list UNSET "PDK_ROOT is not set" "" "PDK_ROOT is not set" [file join $tmp no_such_folder] "is not a folder" \
                           $empty "lacks libs.tech/ngspice/.spiceinit" $nokit "holds no ihp-sg13g2 kit (found: nokit)"] {
        if {$v eq "UNSET"} { unset ::env(PDK_ROOT) } else { set ::env(PDK_ROOT) $v }
        set o [file join $tmp badkit_out.txt]
        set h [open $o w]; puts $h "p_reset_uw 1"; close $h
        lassign [run tclsh [file join $root flow bench.tcl] nsrsa_power tt -out $o] rc out
        set ::env(PDK_ROOT) $save
        if {$rc != 2 || [llength [split [string trim $out] \n]] != 1 || ![string match "*$want*" $out] || [file exists $o]} {
            lappend bad "PDK_ROOT=$v: rc=$rc, result [file exists $o], '$out'"
        }
    }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
t "a malformed netlist stops a bench with one line and leaves no result: trailing garbage on an X line (a word, a number, an unknown parameter), an extra node, an unknown subcircuit" {
    set src [obra::read_file [file join $root cells nsrsa nsrsa.spice]]
    if {![regexp -line {^(XM\w*\s.*sg13_lv_nmos\s.*)$} $src -> line]} { return "no nmos line in nsrsa.spice" }
    set bad {}
    foreach {what new want} [list word "$line junk" "'junk' after the parameters" number "$line 1.5" "'1.5' after the parameters" \
                                  param "$line foo=3" "no parameter 'foo'" node [regsub {sg13_lv_nmos} $line {VSS sg13_lv_nmos}] "5 nodes" \
                                  subckt [regsub {sg13_lv_nmos} $line {sg13_lv_nmoss}] "unknown subcircuit"] {
        set n [file join $tmp malformed_$what.spice]
        set h [open $n w]; puts -nonewline $h [string map [list $line $new] $src]; close $h
        set o [file join $tmp malformed_out.txt]
        set h [open $o w]; puts $h "p_reset_uw 1"; close $h
        lassign [run tclsh [file join $root flow bench.tcl] nsrsa_power tt -netlist $n -out $o] rc out
        if {$rc != 2 || [llength [split [string trim $out] \n]] != 1 || ![string match "*malformed netlist*$want*" $out] || [file exists $o]} {
            lappend bad "$what: rc=$rc, result [file exists $o], '$out'"
        }
    }
    # the cells' own netlists and every extraction parse
    set sc [file join $tmp netlists_ok.tcl]
    set h [open $sc w]; puts $h "source [list [file join $root flow netlist_lib.tcl]]"; puts $h {puts [obra::netlist_finding $argv]}; close $h
    lassign [run tclsh $sc {*}[glob [file join $root cells * *.spice]] {*}[glob -nocomplain [file join $root build * *_pex.spice]]] rc out
    if {$rc || [string trim $out] ne ""} { lappend bad "a committed or extracted netlist is refused: $out" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
