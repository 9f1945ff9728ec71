#!/usr/bin/env tclsh
# nsrsa2_candidates.tcl ?-report|-dry? ?-out FILE? -- the no-bias candidates of the amplifier's version 2 (issue 49),
# re-created and run again so that the hand report's table of every candidate tried is reproducible.
#
# Each candidate is a copy of cells/nsrsa/nsrsa.spice with the edits listed in `cands` below (device lines as in
# that file), written to build/cand/NAME.spice (subckt nsrsa_NAME); its wiring is estimated from today's
# extraction as the v2 stage does it (flow/wire_est.tcl ... build/nsrsa/nsrsa_pex.spice build/cand/NAME_est.spice,
# subckt nsrsa, so the column benches run it unchanged). Then flow/bench.tcl runs, with the arguments of the
# Makefile's v2 rules ("the amplifier, version 2"; make -n build/results_v2/...) but the estimate in place of
# build/nsrsa2/nsrsa2_est.spice, the tag cand_NAME and -out build/cand/results/NAME/<bench>_<corner>.txt:
#   column_threshold  at tt ss ff fs sf ss_cold ff_hot (thr_r_mv, thr_w_mv; t_wl_qb_ps with QB unloaded)
#   column_bounce     at ss, nominal (t_wl_qb_ps: WL to QB as the column is used, QB loaded, the tile's bounce)
#   nsrsa_power       at ff_hot and ss_cold (p_reset_uw)
# OBRA_JOBS benches at once (default: the number of cores; each ngspice runs one thread, flow/ngspice.tcl).
# A failed run leaves its output in build/cand/results/NAME/<bench>_<corner>.log.
# Last, analysis/nsrsa2_candidates.md (or -out FILE): what was run, the table, and every result file with the md5
# of its inputs (its "# input" lines). -report writes the .md from the results there, running nothing; -dry writes
# the netlists and estimates and prints the bench commands, running no bench.
# Exit 0 when every result is there and current, 1 when one failed, is missing or stale (the .md is written either
# way), 2 on bad input.
source [file join [file dirname [info script]] .. flow common.tcl]
set argv0 nsrsa2_candidates.tcl
set root $obra::root
cd $root

set report_only 0
set dry 0
set mdout analysis/nsrsa2_candidates.md
set args $argv
while {[llength $args]} {
    set args [lassign $args k]
    switch -- $k {
        -report { set report_only 1 }
        -dry { set dry 1 }
        -out { if {![llength $args]} { obra::die "-out needs a file" }; set args [lassign $args mdout] }
        default { obra::die "unknown option $k (usage: nsrsa2_candidates.tcl ?-report|-dry? ?-out FILE?)" }
    }
}

set base cells/nsrsa/nsrsa.spice
set v2ref cells/nsrsa2/nsrsa2.spice
set pex build/nsrsa/nsrsa_pex.spice
set others {bitcell bitcell8t precharge rblpre wdrv latchsa}
set thr_corners {tt ss ff fs sf ss_cold ff_hot}
set pwr_corners {ff_hot ss_cold}
set cdir build/cand
set rdir build/cand/results

# the candidates: name, the change in words, the edits ({set DEVICE key value} or {add LINE}), applied in order;
# a candidate named in "from" takes that one's edits first
set o8 {{set XM5 w 1.5u} {set XM6 w 1.5u} {set XM8 w 2.0u} {set XM9 w 0.4u}}
set p2 [concat $o8 {{set XM3 l 0.35u} {set XM4 l 0.35u}}]
set m8 {{set XM8 w 3.0u}}
set md92 {{set XMD1 l 0.92u} {set XMD2 l 0.92u}}
set inv1 {{set XM1 l 0.3u} {set XM2 l 0.3u}}
# C1 of N unit capacitors: units 18..N added
proc c1add {n} { set e {}; for {set i 18} {$i <= $n} {incr i} { lappend e [list add [format "XC1_%02d A BL cap_cmim w=1.16u l=1.16u" $i]] }; return $e }
# q1: the output NOR drives Q0, two inverters drive QB (line: the whole device line replaced)
set q1 {{set XM3 l 0.35u} {set XM4 l 0.35u}
    {line XM6 "XM6  Q0 D1 QP VDD sg13_lv_pmos w=0.3u l=0.13u ng=1"} {line XM8 "XM8  Q0 Y VSS VSS sg13_lv_nmos w=0.7u l=0.13u ng=1"}
    {line XM9 "XM9  Q0 D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1"}
    {add "XMB1 Q1 Q0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1"} {add "XMB2 Q1 Q0 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1"}
    {add "XMB3 QB Q1 VSS VSS sg13_lv_nmos w=0.9u l=0.13u ng=1"} {add "XMB4 QB Q1 VDD VDD sg13_lv_pmos w=1.8u l=0.13u ng=1"}}
set cands [list \
    v1 "today's nsrsa, unchanged" {} \
    c1 "clamp nMOS VDD-X, gate Y, 0.15/0.35 um" {{add "XMCL VDD Y X VSS sg13_lv_nmos w=0.15u l=0.35u ng=1"}} \
    o4 "output NOR: M5, M6 W 1.5 um, M8 W 1.0 um, M9 W 0.4 um" {{set XM5 w 1.5u} {set XM6 w 1.5u} {set XM8 w 1.0u} {set XM9 w 0.4u}} \
    o8 "output NOR: M5, M6 W 1.5 um, M8 W 2.0 um, M9 W 0.4 um" $o8 \
    p1 "o8 + inverter 1 (M1, M2) L 0.3 um" [concat $o8 {{set XM1 l 0.3u} {set XM2 l 0.3u}}] \
    p2 "o8 + inverter 2 (M3, M4) L 0.35 um" [concat $o8 {{set XM3 l 0.35u} {set XM4 l 0.35u}}] \
    p3 "o8 + MR1 W 1.0 um" [concat $o8 {{set XMR1 w 1.0u}}] \
    p4 "o8 + MD1, MD2 L 0.5 um" [concat $o8 {{set XMD1 l 0.5u} {set XMD2 l 0.5u}}] \
    p5 "p2 + inverter 1 (M1, M2) L 0.3 um" [concat $o8 {{set XM3 l 0.35u} {set XM4 l 0.35u} {set XM1 l 0.3u} {set XM2 l 0.3u}}] \
    c19 "p2 + C1 19 units" [concat $p2 [c1add 19]] \
    md08 "p2 + MD1, MD2 L 0.8 um" [concat $p2 {{set XMD1 l 0.8u} {set XMD2 l 0.8u}}] \
    q1 "v1's output NOR driving QB through two inverters (0.3/0.6, 0.9/1.8 um) + M3, M4 L 0.35 um" $q1 \
    q2 "q1 + M1, M2 L 0.3 um" [concat $q1 $inv1] \
    q3 "q2 + C1 19 units" [concat $q1 $inv1 [c1add 19]] \
    a1 "c19 + M8 W 3.0 um + MD1, MD2 W 0.3 um" [concat $p2 [c1add 19] $m8 {{set XMD1 w 0.3u} {set XMD2 w 0.3u}}] \
    a2 "c19 + M8 W 3.0 um + MD1, MD2 L 0.9 um + M1, M2 L 0.3 um" [concat $p2 [c1add 19] $m8 {{set XMD1 l 0.9u} {set XMD2 l 0.9u}} $inv1] \
    a3 "c19 + M8 W 3.0 um + M9 W 0.3 um + M1, M2 L 0.3 um" [concat $p2 [c1add 19] $m8 {{set XM9 w 0.3u}} $inv1] \
    r1 "p2 + M8 W 3.0 um + MD1, MD2 L 0.92 um" [concat $p2 $m8 $md92] \
    r2 "r1 + M1, M2 L 0.3 um" [concat $p2 $m8 $md92 $inv1] \
    r3 "r2 + C1 19 units" [concat $p2 $m8 $md92 $inv1 [c1add 19]] \
    t1 "r1 + C1 19 units" [concat $p2 $m8 $md92 [c1add 19]] \
    t3 "r1 + C1 20 units" [concat $p2 $m8 $md92 [c1add 20]] \
    n2 "r2 + C1 20 units (cells/nsrsa2)" [concat $p2 $m8 $md92 $inv1 [c1add 20]] \
]

# the device lines (X lines) of subckt CELL in FILE, each as its token list
proc devices {file cell} {
    set out {}; set in 0
    foreach line [split [obra::read_file $file] \n] {
        set tk [regexp -all -inline {\S+} $line]
        if {![llength $tk] || [string index [lindex $tk 0] 0] eq "*"} continue
        if {[string equal -nocase [lindex $tk 0] .subckt]} { set in [expr {[lindex $tk 1] eq $cell}]; continue }
        if {[string equal -nocase [lindex $tk 0] .ends]} { set in 0; continue }
        if {$in && [string match -nocase x* [lindex $tk 0]]} { lappend out $tk }
    }
    return $out
}

# the candidate's netlist text: the base file, subckt renamed nsrsa_NAME, edits applied to its device lines
proc cand_text {name change edits} {
    set lines [split [string trimright [obra::read_file $::base] \n] \n]
    foreach e $edits {
        switch -- [lindex $e 0] {
            set {
                lassign $e - dev key val
                set hit 0
                for {set i 0} {$i < [llength $lines]} {incr i} {
                    set l [lindex $lines $i]
                    if {[lindex [regexp -all -inline {\S+} $l] 0] ne $dev} continue
                    if {![regsub "(\\s)$key=\\S+" $l "\\1$key=$val" l]} { obra::die "$name: $dev has no $key= in $::base" }
                    lset lines $i $l; incr hit
                }
                if {$hit != 1} { obra::die "$name: device $dev found $hit times in $::base" }
            }
            line {
                lassign $e - dev text
                set i [lsearch -regexp $lines "^[string map {. \\.} $dev]\\s"]
                if {$i < 0 || [llength [lsearch -all -regexp $lines "^[string map {. \\.} $dev]\\s"]] != 1} { obra::die "$name: device $dev not found once in $::base" }
                lset lines $i $text
            }
            add {
                set i [lsearch -regexp $lines {^\.ends\M}]
                if {$i < 0} { obra::die "$::base has no .ends line" }
                set lines [linsert $lines $i [lindex $e 1]]
            }
            default { obra::die "$name: unknown edit '$e'" }
        }
    }
    set n 0
    for {set i 0} {$i < [llength $lines]} {incr i} {
        set l [lindex $lines $i]
        if {[regsub {^(\.subckt|\.ends)\s+nsrsa\M} $l "\\1 nsrsa_$name" l]} { lset lines $i $l; incr n }
    }
    if {$n != 2} { obra::die "$::base: .subckt/.ends nsrsa not found" }
    set head "* candidate $name of the amplifier's version 2 (issue 49), written by analysis/nsrsa2_candidates.tcl:\n"
    append head "* $::base with: $change\n"
    foreach e $edits {
        append head "*   [switch -- [lindex $e 0] { set { string cat [lindex $e 1] " " [lindex $e 2] = [lindex $e 3] } line { string cat "replaced: " [lindex $e 2] } default { string cat "added: " [lindex $e 1] } }]\n"
    }
    append head "* (the header below is the base file's and describes today's sizes)\n"
    return "$head[join $lines \n]\n"
}

# the benches of candidate NAME: list of {bench corner out args}
proc runs_of {name} {
    set est $::cdir/${name}_est.spice
    set net [join [concat [lmap c $::others {string cat build/$c/$c _pex.spice}] [list $est]] ,]
    set out {}
    foreach c $::thr_corners {
        set bl build/results_post/bitcell_blcap_$c.txt
        lappend out [list column_threshold $c $::rdir/$name/column_threshold_$c.txt \
            [list -param cbl=@$bl -param clk=@$bl -param icell=@$bl -netlist $net]]
    }
    set bl build/results_post/bitcell_blcap_ss.txt
    set a [list -param cbl=@$bl -param clk=@$bl]
    foreach k $obra::rails_keys { lappend a -param $k=@build/array16/rails_ss.txt }
    lappend out [list column_bounce ss $::rdir/$name/column_bounce_ss.txt [concat $a [list -netlist $net]]]
    foreach c $::pwr_corners {
        lappend out [list nsrsa_power $c $::rdir/$name/nsrsa_power_$c.txt [list -netlist $net]]
    }
    return $out
}

if {!$report_only} {
    foreach f [concat [list $base $pex] [lmap c $others {string cat build/$c/$c _pex.spice}] \
            [lmap c [concat $thr_corners ss] {string cat build/results_post/bitcell_blcap_ $c .txt}] build/array16/rails_ss.txt] {
        if {![file exists $f]} { obra::die "no file $f (make pex post builds it)" }
    }
    set jobs [expr {[info exists ::env(OBRA_JOBS)] ? $::env(OBRA_JOBS) : 0}]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        if {[catch {exec nproc} jobs] || ![string is integer -strict $jobs]} { set jobs 2 }
    }
    set todo {}
    foreach {name change edits} $cands {
        obra::write_atomic $cdir/$name.spice [cand_text $name $change $edits]
        file delete -force $cdir/${name}_est.spice
        lassign [obra::run tclsh flow/wire_est.tcl $cdir/$name.spice nsrsa_$name $pex $cdir/${name}_est.spice] rc msg
        foreach r [runs_of $name] {
            lassign $r bench corner out args
            file mkdir [file dirname $out]
            file delete -force $out [file rootname $out].log
            if {$rc} {
                obra::write_atomic [file rootname $out].log "not run: the estimate failed (exit $rc)\n[string trim $msg]\n"
                continue
            }
            lappend todo [list $out [concat [list tclsh flow/bench.tcl $bench $corner] $args [list -out $out -tag cand_$name]]]
        }
    }
    # OBRA_JOBS pipelines at once; each run's output is kept in memory and saved when it fails
    set running 0
    array set buf {}
    proc done {out ch} {
        append ::buf($out) [read $ch]
        if {![eof $ch]} return
        fconfigure $ch -blocking 1
        set rc 0
        if {[catch {close $ch} err opts]} {
            set ec [dict get $opts -errorcode]
            set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 99}]
        }
        set ok [expr {$rc == 0 && [file exists $out]}]
        if {!$ok} {
            file delete -force $out
            obra::write_atomic [file rootname $out].log "exit $rc\n$::buf($out)"
        }
        unset ::buf($out)
        incr ::running -1
        puts "[expr {$ok ? "done  " : "FAILED"}] $out"
        flush stdout
    }
    if {$dry} {
        foreach t $todo { puts [join [lindex $t 1]] }
        exit 0
    }
    puts "[llength $todo] benches, $jobs at once"
    foreach t $todo {
        lassign $t out cmd
        while {$running >= $jobs} { vwait running }
        set ch [open |[concat $cmd [list 2>@1]] r]
        fconfigure $ch -blocking 0
        set buf($out) ""
        fileevent $ch readable [list done $out $ch]
        incr running
    }
    while {$running > 0} { vwait running }
}

# ---- the report
# a result: {status figures inputs}; figures a dict, inputs a list of {path md5}
proc result {out} {
    if {![file exists $out]} {
        set log [file rootname $out].log
        if {![file exists $log]} { return [list missing {} {}] }
        set l1 [lindex [split [obra::read_file $log] \n] 0]
        if {[string match "not run*" $l1]} { return [list "not run (the estimate failed; $log)" {} {}] }
        return [list "failed ($l1; output in $log)" {} {}]
    }
    set bad [obra::stale_inputs $out]
    set figs [dict create]; set ins {}
    foreach line [split [obra::read_file $out] \n] {
        if {[regexp {^# input (\S+) (\S+)$} $line -> p h]} { lappend ins [list $p $h]; continue }
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] == 2 && [string is double -strict [lindex $line 1]]} { dict set figs {*}$line }
    }
    list [expr {$bad eq "" ? "ok" : "stale ($bad)"}] $figs $ins
}
proc fmt1 {v} { format %.1f $v }
# figure NAME of result OUT as text ("failed", "missing", "undef" for a threshold outside the search range)
proc ftext {out name {fmt %.1f}} {
    lassign [result $out] st figs
    if {$st ne "ok"} { return [expr {[string match "not run*" $st] ? "not run" : [lindex [split $st " "] 0]}] }
    if {![dict exists $figs $name]} { return "no $name" }
    set v [dict get $figs $name]
    if {[string match thr_* $name] && $v > 999} { return undef }
    format $fmt $v
}
proc fnum {out name} {
    set t [ftext $out $name]
    expr {[string is double -strict $t] ? $t : ""}
}

set md "# The amplifier's version 2: every no-bias candidate tried (issue 49)\n\n"
append md "Written by `tclsh analysis/nsrsa2_candidates.tcl` (do not edit; `-report` rewrites it from the results\n"
append md "without running). The ideal-source and bias candidates are written up separately.\n\n"
append md "What was run, for each candidate:\n"
append md "- **netlist**: `$base` with the edits of the table below (`build/cand/NAME.spice`, subckt `nsrsa_NAME`), its\n"
append md "  wiring estimated from today's extraction by `flow/wire_est.tcl` (every C line of `$pex` between the same nets;\n"
append md "  `build/cand/NAME_est.spice`, subckt `nsrsa`): the candidate's schematic with today's extracted wiring, among the\n"
append md "  other cells extracted ([join [lmap c $others {string cat `build/$c/$c _pex.spice`}] {, }]), as the Makefile's\n"
append md "  v2 stage runs cells/nsrsa2 (its estimate replaced by the candidate's);\n"
append md "- **benches** (`flow/bench.tcl`, the arguments of the v2 rules, `-tag cand_NAME`, `-out build/cand/results/NAME/`):\n"
append md "  `column_threshold` at [join $thr_corners {, }] (BL floating on the extracted bitline load\n"
append md "  `build/results_post/bitcell_blcap_<corner>.txt`: cbl, clk, icell; thr_r: read after a read of 0, thr_w: after a\n"
append md "  full-swing write; t_wl_qb_ps: WL to QB with QB unloaded), `column_bounce` at ss (nominal; the tile's supply\n"
append md "  bounce from `build/array16/rails_ss.txt`, t_wl_qb_ps: WL to QB at the farthest cell, QB loaded, as used),\n"
append md "  `nsrsa_power` at [join $pwr_corners {, }] (p_reset_uw).\n\n"

# the chosen candidate (n2) against cells/nsrsa2: the same device lines (order aside: an added line goes before .ends)
set fin n2
set fd {}; set v2d {}
if {[file exists $cdir/$fin.spice]} { set fd [lsort [devices $cdir/$fin.spice nsrsa_$fin]] }
if {[file exists $v2ref]} { set v2d [lsort [devices $v2ref nsrsa2]] }
if {![llength $fd] || ![llength $v2d]} {
    append md "$fin against `$v2ref`: not compared (a netlist is missing).\n\n"
} elseif {$fd eq $v2d} {
    append md "$fin's [llength $fd] device lines are those of `$v2ref` (subckt nsrsa2), the order aside.\n\n"
} else {
    set diff {}
    foreach a $fd b $v2d { if {$a ne $b} { lappend diff "$fin `[join $a]` / nsrsa2 `[join $b]`" } }
    append md "$fin DIFFERS from `$v2ref`: [join $diff {; }].\n\n"
}

append md "## The candidates\n\n"
append md "Thresholds in mV as read / write (thr_r_mv / thr_w_mv); spread: max - min of all 14; t_wl_qb in ps; reset power\n"
append md "in uW. \"failed\": the run gave no result; \"undef\": no flip inside the search range; \"stale\": an input changed since.\n\n"
set hdr "| name | change |"
foreach c $thr_corners { append hdr " $c r/w |" }
append hdr " spread | t_wl_qb ss / ss_cold (QB unloaded) | bounce t_wl_qb ss (as used) | p_reset ff_hot / ss_cold | notes |"
append md "$hdr\n|[string repeat ---| [expr {[llength $thr_corners] + 7}]]\n"
set allout {}
foreach {name change edits} $cands {
    set R [dict create]
    foreach r [runs_of $name] { lassign $r bench corner out; dict set R $bench,$corner $out; lappend allout $name $out }
    set row "| $name | $change |"
    set vals {}; set nmiss 0; set notes {}
    foreach c $thr_corners {
        set o [dict get $R column_threshold,$c]
        set cell {}
        foreach n {thr_r_mv thr_w_mv} {
            set t [ftext $o $n]; lappend cell $t
            if {[string is double -strict $t]} { lappend vals $t } else { incr nmiss }
        }
        append row " [join $cell /] |"
        lassign [result $o] st figs
        if {$st eq "ok"} {
            foreach {k bad txt} {n_undef {$v > 0} "undefined" flips {$v > 0} "flips with no BL discharge" read0_ok {$v != 1} "read0_ok 0"
                                step_margin_ps {$v < 0} "step margin < 0"} {
                if {[dict exists $figs $k]} { set v [dict get $figs $k]; if $bad { lappend notes "$c: $txt" } }
            }
        }
    }
    if {[llength $vals]} {
        set s [fmt1 [expr {[tcl::mathfunc::max {*}$vals] - [tcl::mathfunc::min {*}$vals]}]]
        append row [expr {$nmiss ? " $s of [llength $vals] ($nmiss missing) |" : " $s |"}]
    } else { append row " missing |" }
    append row " [ftext [dict get $R column_threshold,ss] t_wl_qb_ps %.0f] / [ftext [dict get $R column_threshold,ss_cold] t_wl_qb_ps %.0f] |"
    set bo [dict get $R column_bounce,ss]
    append row " [ftext $bo t_wl_qb_ps %.0f] |"
    lassign [result $bo] st figs
    if {$st eq "ok"} {
        if {[dict exists $figs read_ok] && [dict get $figs read_ok] != 1} { lappend notes "bounce: read_ok 0" }
        if {[dict exists $figs n_late] && [dict get $figs n_late] > 0} { lappend notes "bounce: [dict get $figs n_late] late" }
    }
    append row " [ftext [dict get $R nsrsa_power,ff_hot] p_reset_uw %.2f] / [ftext [dict get $R nsrsa_power,ss_cold] p_reset_uw %.2f] |"
    foreach {- o} [dict get $R] {
        lassign [result $o] st
        if {$st ne "ok"} { lappend notes "[file tail $o]: $st" }
    }
    append row " [expr {[llength $notes] ? [join $notes {; }] : {}}] |"
    append md "$row\n"
}

# the result files and their inputs: every input with one md5 over all results and estimates once, then each result
# with its estimate's md5 and any input of another md5 than the shared list's
append md "\n## The result files and the md5 of their inputs\n\n"
set seen [dict create]   ;# path -> list of md5s
proc note_inputs {ins} {
    foreach i $ins {
        lassign $i p h
        if {![dict exists $::seen $p] || $h ni [dict get $::seen $p]} { dict lappend ::seen $p $h }
    }
}
# the "# input" lines of a file (an estimate)
proc file_inputs {f} {
    if {![file exists $f]} { return {} }
    set ins {}
    foreach line [split [obra::read_file $f] \n] { if {[regexp {^# input (\S+) (\S+)$} $line -> p h]} { lappend ins [list $p $h] } }
    return $ins
}
foreach {name out} $allout { note_inputs [lindex [result $out] 2] }
foreach {name change edits} $cands { note_inputs [file_inputs $cdir/${name}_est.spice] }
set shared {}
foreach p [lsort [dict keys $seen]] {
    if {[llength [dict get $seen $p]] == 1 && ![string match $cdir/* $p]} { lappend shared [list $p [dict get $seen $p]] }
}
append md "Every input below has one md5 in all the results' \"# input\" lines (flow/bench.tcl) and the estimates' (flow/wire_est.tcl);\n"
append md "each result or estimate reads those of them it names:\n\n"
foreach i $shared { append md "- `[lindex $i 0]` [lindex $i 1]\n" }
if {![llength $shared]} { append md "- (none)\n" }
append md "\nEach candidate's netlist and estimate (the md5 the estimate's \"# input\" line gives the netlist, and the estimate's own),\n"
append md "then each result file: its status, the md5 of the estimate it ran (its \"# input\" line), and any input it names with\n"
append md "an md5 other than the list's above.\n\n"
append md "| candidate | netlist | netlist md5 (in the estimate) | estimate | estimate md5 |\n|---|---|---|---|---|\n"
foreach {name change edits} $cands {
    set n $cdir/$name.spice; set e $cdir/${name}_est.spice
    set nh missing
    foreach i [file_inputs $e] { if {[lindex $i 0] eq $n} { set nh [lindex $i 1] } }
    if {$nh ne "missing" && $nh ne [obra::hash $n]} { append nh " (now [obra::hash $n])" }
    append md "| $name | `$n` | $nh | `$e` | [obra::hash $e] |\n"
}
append md "\n| result | status | estimate md5 | other inputs |\n|---|---|---|---|\n"
foreach {name out} $allout {
    lassign [result $out] st figs ins
    set e $cdir/${name}_est.spice
    set eh "-"; set own {}
    foreach i $ins {
        lassign $i p h
        if {$p eq $e} { set eh $h; continue }
        if {[list $p $h] ni $shared} { lappend own "`$p` $h" }
    }
    append md "| `$out` | $st | $eh | [join $own {, }] |\n"
}
obra::write_atomic $mdout $md
puts "wrote $mdout"
set nbad 0
foreach {name out} $allout { if {[lindex [result $out] 0] ne "ok"} { incr nbad } }
if {$nbad} { puts "$nbad of [expr {[llength $allout] / 2}] results failed, missing or stale" }
exit [expr {$nbad ? 1 : 0}]
