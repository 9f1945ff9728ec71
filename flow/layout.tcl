#!/usr/bin/env tclsh
# layout.tcl -- layout sign-off driver for every cell with a layout script (cells/CELL/CELL_layout.tcl).
#   tclsh flow/layout.tcl gds  CELL   Magic script cells/CELL/CELL_layout.tcl -> build/CELL/CELL.{mag,gds}
#                                     (every cell of the GDS with its abutment box on prBoundary 189/0)
#   tclsh flow/layout.tcl drc  CELL   KLayout kit deck (main + maximal, --no_density) + Magic drc(full)
#                                     -> build/CELL/drc.txt
#   tclsh flow/layout.tcl lvs  CELL   Magic ext2spice + netgen, KLayout run_lvs.py (deep) against
#                                     cells/CELL/CELL.spice, and the port order of the schematic's
#                                     .subckt line = the extracted layout's = the LEF's PIN order
#                                     (views/lef/CELL.lef) -> build/CELL/lvs.txt
#   tclsh flow/layout.tcl pex  CELL   Magic extresist -> build/CELL/CELL_pex.spice (schematic port order)
#   tclsh flow/layout.tcl area CELL   abutment box and drawn extent (every layer) -> build/CELL/area.txt
#   tclsh flow/layout.tcl all  CELL   gds drc lvs pex area
#   ... drc|lvs|pex|area CELL -dir DIR  check a copy instead: DIR/CELL.mag and DIR/CELL.gds (e.g. a
#                                     planted fault under build/faults/), reports written to DIR; lvs
#                                     takes DIR/CELL.spice and DIR/CELL.lef as the schematic and the
#                                     LEF when the copy holds them
# Exit: 0 clean, 1 check failed (DRC errors / LVS mismatch; report written), 2 bad input or tool failure
# (a tool missing, crashing, silent, or an output its parser cannot read in full: one line on stderr,
# and no report: each step removes its old report before it starts).
# The kit decks do the checking; this script only runs them and reads their verdicts.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] signoff_lib.tcl]
source [file join [file dirname [info script]] boundary_lib.tcl]
source [file join [file dirname [info script]] lef_lib.tcl]

proc usage {} { obra::die "usage: layout.tcl gds|drc|lvs|pex|area|all CELL | drc|lvs|pex|area CELL -dir DIR" }
if {[llength $argv] != 2 && [llength $argv] != 4} usage
lassign $argv cmd cell opt dir
if {$cmd ni {gds drc lvs pex area all}} usage
set pdk [file join [obra::pdk_root] ihp-sg13g2]
set rc  [file join $pdk libs.tech magic ihp-sg13g2.magicrc]
set src [file join $obra::root cells $cell]
set bld [file join $obra::root build $cell]
if {[llength $argv] == 4} {
    if {$opt ne "-dir" || $cmd ni {drc lvs pex area}} usage
    set bld [file normalize $dir]
    if {![file isdirectory $bld]} { obra::die "no folder $dir" }
}
# BLD as printed in reports: relative to the project root when inside it
proc relbld {} {
    global bld
    set r [file normalize $obra::root]
    if {[string first $r/ $bld] == 0} { return [string range $bld [string length $r/] end] }
    return $bld
}
set sch [file join $src $cell.spice]
set lefv [file join $obra::root views lef $cell.lef]
if {![file isdirectory $src]} { obra::die "no cell folder cells/$cell" }
if {[llength $argv] == 4} {
    if {[file exists [file join $bld $cell.spice]]} { set sch [file join $bld $cell.spice] }
    if {[file exists [file join $bld $cell.lef]]} { set lefv [file join $bld $cell.lef] }
}

proc need_file {f hint} { if {![file exists $f]} { obra::die "$f missing ($hint)" } }

# Run a Magic Tcl script (text) in batch; log to LOG. Dies on a Tcl error inside the script.
proc magic_run {tag script log} {
    global rc bld
    file mkdir $bld
    set f [file join $bld magic_$tag.tcl]
    obra::write_atomic $f "$script\nquit -noprompt\n"
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $f < /dev/null >& $log} err]} {
        obra::die "magic ($tag) failed: [lindex [split $err \n] 0] (log $log)"
    }
    set t [obra::read_file $log]
    if {[regexp -line {^Error parsing.*$|^Error while reading.*$} $t m]} { obra::die "magic ($tag): $m (log $log)" }
    return $t
}

# Magic: load the saved layout of the cell (from build/CELL).
proc magic_load {} {
    global bld cell
    need_file [file join $bld $cell.mag] "run: tclsh flow/layout.tcl gds $cell"
    return "cd [list $bld]\nload $cell\nselect top cell\n"
}

# ---------------------------------------------------------------- gds
proc do_gds {} {
    global src bld cell rc
    set script [file join $src ${cell}_layout.tcl]
    need_file $script "layout script"
    file mkdir $bld
    foreach f [list $bld/$cell.mag $bld/$cell.gds] { file delete -force $f }
    set log [file join $bld gds.log]
    set t0 [clock milliseconds]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null >& $log} err]} {
        obra::die "magic failed on $script: [lindex [split $err \n] 0] (log $log)"
    }
    set t [obra::read_file $log]
    if {[regexp -line {^Error parsing.*$} $t m]} { obra::die "$script: $m (log $log)" }
    foreach f [list $bld/$cell.mag $bld/$cell.gds] {
        if {![file exists $f]} { obra::die "$script did not write $f (log $log)" }
    }
    # every cell of the GDS carries its abutment box (FIXED_BBOX, written by Magic as 189/4) on prBoundary 189/0
    obra::boundary_add $bld/$cell.gds
    puts "gds $cell: build/$cell/$cell.gds ([expr {([clock milliseconds]-$t0)/1000.0}] s)"
}

# ---------------------------------------------------------------- drc
# (the report parsers and count lines: flow/signoff_lib.tcl)
# Cells extracted C-only (hierarchical; the RC flow with its coupling fix is for flat leaf cells).
set conly_cells {array16}
# Cells checked WITH the deck's density rules (global/window densities), on a filled copy.
set density_cells {array16}
# Filled copy BLD/CELL_filled.gds: the kit's filler (libs.tech/klayout/tech/scripts/filler.py, Activ/
# GatPoly, Metal1-5, TopMetal1-2) fills inside EdgeSeal.holes only, so flow/fill_frame.py puts a
# temporary EdgeSeal frame around the tile and takes it off again after the fill.
proc fill_copy {gds} {
    global pdk bld cell
    set ff [file join $bld ${cell}_filled.gds]
    set tmp1 [file join $bld fill_framed.gds]; set tmp2 [file join $bld fill_done.gds]
    set fr [file join $obra::root flow fill_frame.py]
    set log [file join $bld fill.log]
    file delete -force $ff $tmp1 $tmp2
    set ::env(PDK) ihp-sg13g2
    if {[catch {
        exec klayout -b -r $fr -rd mode=add -rd in=$gds -rd out=$tmp1 < /dev/null >& $log
        exec klayout -n sg13g2 -zz -r [file join $pdk libs.tech klayout tech scripts filler.py] \
            -rd output_file=$tmp2 $tmp1 < /dev/null >>& $log
        exec klayout -b -r $fr -rd mode=strip -rd in=$tmp2 -rd out=$ff < /dev/null >>& $log
    } err]} { obra::die "fill failed: [lindex [split $err \n] 0] (log $log)" }
    need_file $ff "filled copy"
    file delete -force $tmp1 $tmp2
    return $ff
}
proc do_drc {} {
    global pdk bld cell
    file delete -force [file join $bld drc.txt]
    set gds [file join $bld $cell.gds]
    need_file $gds "run: tclsh flow/layout.tcl gds $cell"
    if {![info exists ::env(PYTHON_EXE)]} { obra::die "PYTHON_EXE is not set (the kit tools' python with klayout)" }
    set rd [file join $bld drc_klayout]
    file delete -force $rd
    file mkdir $rd
    set log [file join $bld drc_klayout.log]
    set t0 [clock milliseconds]
    # density cells: the deck with its density rules, on a copy filled by the kit's filler
    set dens [expr {$cell in $::density_cells}]
    set dopt [expr {$dens ? {} : {--no_density}}]
    if {$dens} { set gds [fill_copy $gds] }
    # run_drc.py exits 1 when it finds violations: judge by its report, not the exit code.
    # One thread a job (--density_thr sets the decks' $threads, else every core of the machine;
    # --mp=1: the deck parts one after another): make -j shares the cores among the runs
    catch {exec $::env(PYTHON_EXE) [file join $pdk libs.tech klayout tech drc run_drc.py] \
               --path=$gds --topcell=$cell --run_dir=$rd --mp=1 --density_thr=1 {*}$dopt < /dev/null >& $log}
    set dbs [glob -nocomplain -directory $rd *.lyrdb]
    if {[llength $dbs] == 0} { obra::die "KLayout DRC wrote no .lyrdb in $rd (log $log)" }
    set tlog [obra::read_file $log]
    if {![regexp {Total DRC Run time} $tlog]} { obra::die "KLayout DRC did not finish (log $log)" }
    # one thread: every deck part says so
    foreach {- n} [regexp -all -inline -nocase {will use (\d+) thread} $tlog] {
        if {$n != 1} { obra::die "KLayout DRC ran $n threads, not 1 (log $log)" }
    }
    set kd [obra::lyrdb_counts $dbs]
    set tk [expr {([clock milliseconds]-$t0)/1000.0}]

    set t0 [clock milliseconds]
    set mlog [file join $bld drc_magic.log]
    set t [magic_run drc "[magic_load]drc euclidean on\ndrc style drc(full)\ndrc check\ndrc catchup
set n 0
foreach {why boxes} \[drc listall why\] { puts \"MAGICDRC [list \$why] [llength \$boxes]\"; incr n [llength \$boxes] }
puts \"MAGICDRC_TOTAL \$n\"" $mlog]
    lassign [obra::magic_drc_counts $t] nm md
    set tm [expr {([clock milliseconds]-$t0)/1000.0}]

    lassign [obra::drc_split $kd] nk nd
    if {$dens} {
        set txt "# DRC of [relbld]/$cell.gds\n# KLayout kit deck main + maximal WITH density rules, on the kit-filled copy [relbld]/${cell}_filled.gds, [llength $dbs] report(s) in [relbld]/drc_klayout, $tk s\n"
    } else {
        set txt "# DRC of [relbld]/$cell.gds\n# KLayout kit deck main + maximal (--no_density), [llength $dbs] report(s) in [relbld]/drc_klayout, $tk s\n"
    }
    dict for {r n} $kd { append txt "klayout [list $r] $n\n" }
    # measured global densities of the failing density rules (from the deck's report)
    foreach f $dbs {
        foreach {- body} [regexp -all -inline {<item>(.*?)</item>} [obra::read_file $f]] {
            if {[regexp {<category>'?([^<']+)'?</category>} $body -> r] && [obra::is_density_rule $r]
                && [regexp {ratio_percent\s*:\s*([-0-9.eE+]+)} $body -> v] && [regexp {limit_percent\s*:\s*([^<']+)} $body -> l]} {
                append txt "# density $r: $v % (limit [string trim $l])\n"
            }
        }
    }
    append txt "# Magic drc(full), $tm s\n"
    dict for {r n} $md { append txt "magic [list $r] $n\n" }
    # drc_errors: the geometric rules (deck + Magic); the density rules are counted apart
    # (drc_density): they are global figures of the filled tile, reported, not waived
    append txt [obra::drc_lines $cell $kd $nm $dens]
    obra::write_atomic [file join $bld drc.txt] $txt
    puts "drc $cell: klayout $nk[expr {$dens ? ", density $nd" : ""}], magic $nm ([relbld]/drc.txt; $tk s + $tm s)"
    return [expr {[obra::drc_verdict [file join $bld drc.txt]] ne "ok"}]
}

# ---------------------------------------------------------------- lvs
# CDL view of the schematic for KLayout: X-instances of kit MOS models become M-devices,
# X-instances of the kit MiM capacitor models become C-devices (C name PLUS MINUS model ...).
# Devices whose terminals all sit on one net (e.g. dummy capacitors with both plates on VSS) are
# left out: the kit deck purges them from the layout netlist only (purge_devices in
# rule_decks/rfmos_model_mapping.lvs), so kept in the CDL they could never match. netgen still
# compares them against the Magic extraction.
proc write_cdl {in out} {
    set o ""
    foreach line [split [string map {"\n+" " "} [obra::read_file $in]] \n] {
        if {[regexp -nocase {^x} $line]} {
            set toks [regexp -all -inline {\S+} $line]
            set model ""
            foreach tk [lrange $toks 1 end] { if {[string first = $tk] >= 0} break; set model $tk }
            if {[regexp -nocase {^sg13_(lv|hv)_(n|p)mos$} $model]} { set line "M[string range $line 1 end]" }
            if {[regexp -nocase {^cap_(rf)?cmim$} $model]} { set line "C[string range $line 1 end]" }
            set nodes {}
            foreach tk [lrange $toks 1 end] { if {$tk eq $model} break; lappend nodes $tk }
            if {[llength $nodes] >= 2 && [llength [lsort -unique $nodes]] == 1} {
                set line "* shorted device, purged by the deck on the layout side: $line"
            }
        }
        append o $line\n
    }
    obra::write_atomic $out $o
}
# Schematic with the subcircuits it instantiates: a cell built from other project cells (array16)
# gets their cells/<sub>/<sub>.spice prepended (recursively) -> BLD/CELL_sch.spice; a leaf cell's
# schematic is used as it is.
proc subckt_uses {file} {
    set defs {}; set uses {}
    foreach line [split [string map {"\n+" " "} [obra::read_file $file]] \n] {
        set toks [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $toks 0]] eq ".subckt"} { lappend defs [lindex $toks 1] }
        if {[regexp -nocase {^x} $line]} {
            set model ""
            foreach tk [lrange $toks 1 end] { if {[string first = $tk] >= 0} break; set model $tk }
            lappend uses $model
        }
    }
    set out {}
    foreach m [lsort -unique $uses] {
        if {$m ni $defs && [file exists [file join $obra::root cells $m $m.spice]]} { lappend out $m }
    }
    return $out
}
proc full_schematic {} {
    global sch bld cell
    set subs [subckt_uses $sch]
    if {![llength $subs]} { return $sch }
    set done {}
    while {[llength $subs]} {
        set m [lindex $subs 0]; set subs [lrange $subs 1 end]
        if {$m in $done} continue
        lappend done $m
        lappend subs {*}[subckt_uses [file join $obra::root cells $m $m.spice]]
    }
    set t ""
    foreach m [lreverse $done] { append t "* ---- cells/$m/$m.spice\n[obra::read_file [file join $obra::root cells $m $m.spice]]\n" }
    append t "* ---- cells/$cell/$cell.spice\n[obra::read_file $sch]"
    set f [file join $bld ${cell}_sch.spice]
    obra::write_atomic $f $t
    return $f
}
proc do_lvs {} {
    global pdk bld cell sch lefv
    file delete -force [file join $bld lvs.txt]
    need_file $sch "schematic"
    need_file $lefv "the cell's LEF (make views)"
    set ports [obra::subckt_ports $sch $cell]
    set schfile $sch
    set sch [full_schematic]
    set gds [file join $bld $cell.gds]
    need_file $gds "run: tclsh flow/layout.tcl gds $cell"
    # --- Magic extraction + netgen
    set t0 [clock milliseconds]
    set xd [file join $bld lvs_ext]
    file delete -force $xd; file mkdir $xd
    set lay [file join $bld ${cell}_lvs.spice]
    file delete -force $lay
    magic_run lvs "[magic_load]cd [list $xd]\nextract all\next2spice lvs\next2spice -o [list $lay]" \
        [file join $bld lvs_magic.log]
    need_file $lay "Magic ext2spice output"
    # port order: the schematic's .subckt line, the extracted layout's (Magic orders the ports by their
    # index in the layout) and the LEF's PIN order must be the same list: every positional instance
    # of the cell (benches, the tile, a netlist from the LEF) relies on it
    set lports [obra::subckt_ports $lay $cell]
    set fports [dict keys [dict get [obra::lef_read [obra::read_file $lefv]] pins]]
    if {![llength $fports]} { obra::die "[obra::relpath $lefv] has no PIN" }
    set pdiff [obra::port_order_diff $ports $lports $fports]
    set out [file join $bld netgen.out]
    file delete -force $out
    set nlog [file join $bld netgen.log]
    if {[catch {exec netgen -batch lvs "$lay $cell" "$sch $cell" \
                    [file join $pdk libs.tech netgen ihp-sg13g2_setup.tcl] $out < /dev/null >& $nlog} err]} {
        obra::die "netgen failed: [lindex [split $err \n] 0] (log $nlog)"
    }
    need_file $out "netgen report"
    set t [obra::read_file $out]
    set v [obra::netgen_verdict $t]
    set ng [dict get $v netgen]; set nprop [dict get $v property_errors]
    set tn [expr {([clock milliseconds]-$t0)/1000.0}]
    # --- KLayout deep LVS in a fresh run folder
    set t0 [clock milliseconds]
    set cdl [file join $bld $cell.cdl]
    write_cdl $sch $cdl
    set rd [file join $bld lvs_klayout]
    file delete -force $rd
    set klog [file join $bld lvs_klayout.log]
    if {![info exists ::env(PYTHON_EXE)]} { obra::die "PYTHON_EXE is not set (the kit tools' python with klayout)" }
    # run_lvs.py exits 0 on a match and on a mismatch (the verdict is its log's), non-zero when KLayout
    # could not run or crashed
    if {[catch {exec $::env(PYTHON_EXE) [file join $pdk libs.tech klayout tech lvs run_lvs.py] --layout=$gds \
               --netlist=$cdl --topcell=$cell --run_mode=deep --run_dir=$rd < /dev/null >& $klog} err]} {
        obra::die "KLayout LVS failed: [lindex [split $err \n] 0] (log $klog)"
    }
    set lf [file join $rd $cell.log]
    if {![file exists $lf]} { obra::die "KLayout LVS wrote no $lf (log $klog)" }
    set kl [obra::klayout_lvs_verdict [obra::read_file $lf]]
    set tk [expr {([clock milliseconds]-$t0)/1000.0}]
    set txt "# LVS of [relbld]/$cell against [obra::relpath $schfile] (ports: $ports)\n"
    append txt "# netgen: [relbld]/netgen.out ($tn s); KLayout deep: [relbld]/lvs_klayout/$cell.log ($tk s)\n"
    append txt "# port order of the schematic, the extracted layout [relbld]/${cell}_lvs.spice and [obra::relpath $lefv]: [expr {$pdiff eq "" ? "the same" : [string map {"port order: " ""} $pdiff]}]\n"
    append txt [obra::lvs_lines $cell $ng $kl $nprop [expr {$pdiff eq "" ? "match" : "mismatch"}]]
    obra::write_atomic [file join $bld lvs.txt] $txt
    if {$pdiff ne ""} { puts "lvs $cell: $pdiff" }
    puts "lvs $cell: netgen $ng, klayout $kl, property errors $nprop, port order [expr {$pdiff eq "" ? "match" : "mismatch"}] ([relbld]/lvs.txt; $tn s + $tk s)"
    return [expr {[obra::lvs_verdict [file join $bld lvs.txt]] ne "ok"}]
}

# ---------------------------------------------------------------- pex
# Coupling-capacitance fix (Magic issue #550, measured on Magic 8.3.629): extresist in its
# signal mode adds every coupling cap of the .ext to BOTH nets as capacitance to the substrate
# and spreads that over the net's resistor nodes (the "rnode" lines of CELL.res.ext: their caps
# sum to the net's coupling total, never to its own substrate cap). ext2spice then writes
#   - for a net extresist keeps under its own name: its substrate cap (from .ext), its coupling
#     caps (from .ext) AND the rnode caps -> every coupling cap counted once more to ground on
#     each side;
#   - for a net extresist replaces ("killnode"): only the rnode caps -> its substrate cap and its
#     coupling caps are lost, the couplings appear as ground caps instead.
# pex_fix_resext rewrites CELL.res.ext with rnode caps = 0 for kept nets and = the net's
# substrate cap (spread like the old rnode caps) for killed nets, and returns the coupling caps
# of killed nets, which are appended to the netlist on their rnodes. Every net then carries its
# .ext substrate cap once and every .ext coupling cap once.
proc ext_tokens {line} {
    # .ext lines are Tcl-list compatible: names in double quotes, no braces
    if {[catch {lrange $line 0 end} toks]} { return {} }
    return $toks
}
# heaviest rnode of a net (WEIGHT: net -> rnode -> share)
proc pex_rep {net weight} {
    set best ""; set bw -1
    dict for {r w} [dict get $weight $net] { if {$w > $bw} { set best $r; set bw $w } }
    return $best
}
proc pex_fix_resext {ext resext} {
    set csub [dict create]; set couples {}
    foreach line [split [obra::read_file $ext] \n] {
        set t [ext_tokens $line]
        switch -- [lindex $t 0] {
            node      { dict set csub [lindex $t 1] [lindex $t 3] }
            substrate { dict set csub [lindex $t 1] 0.0 }
            cap  { lappend couples [lrange $t 1 3] }
        }
    }
    # nets by their rnode prefix (Magic drops a trailing '#' in rnode names)
    set prefix [dict create]
    dict for {n c} $csub { dict set prefix [string trimright $n #] $n }
    set killed {}
    set rn [dict create]                ;# net -> list of {rnode cap}
    set lines [split [obra::read_file $resext] \n]
    foreach line $lines {
        set t [ext_tokens $line]
        if {[lindex $t 0] eq "killnode"} { lappend killed [lindex $t 1] }
        if {[lindex $t 0] eq "rnode"} {
            set r [lindex $t 1]; set net ""
            # longest net name that is the rnode name or its prefix before a '.'
            dict for {pf n} $prefix {
                if {($r eq $pf || [string first "$pf." $r] == 0) && [string length $pf] > [string length $net]} { set net $pf }
            }
            if {$net eq ""} { obra::die "pex fix: rnode $r belongs to no net of $ext" }
            dict lappend rn [dict get $prefix $net] [list $r [lindex $t 3]]
        }
    }
    # new cap per rnode
    set newcap [dict create]; set weight [dict create]
    dict for {net lst} $rn {
        set tot 0.0
        foreach e $lst { set tot [expr {$tot + [lindex $e 1]}] }
        foreach e $lst {
            lassign $e r c
            set w [expr {$tot > 0 ? $c/$tot : 1.0/[llength $lst]}]
            dict set weight $net $r $w
            dict set newcap $r [expr {$net in $killed && [dict exists $csub $net] ? $w*[dict get $csub $net] : 0.0}]
        }
    }
    set out {}
    foreach line $lines {
        set t [ext_tokens $line]
        if {[lindex $t 0] eq "rnode"} {
            set line [lreplace $t 3 3 [format %.6g [dict get $newcap [lindex $t 1]]]]
            set line "rnode \"[lindex $t 1]\" [lrange $line 2 end]"
        }
        lappend out $line
    }
    file rename -force $resext $resext.orig
    obra::write_atomic $resext [join $out \n]
    # couplings of killed nets: on the killed net's rnodes (by weight); the other end on its
    # own name, or on its heaviest rnode when it was killed too
    set extra {}
    foreach cp $couples {
        lassign $cp a b v
        if {$a ni $killed && $b ni $killed} continue
        if {$a ni $killed} { lassign [list $b $a] a b }
        if {![dict exists $weight $a]} continue
        set bn [expr {$b in $killed && [dict exists $weight $b] ? [pex_rep $b $weight] : $b}]
        dict for {r w} [dict get $weight $a] { lappend extra [list $r $bn [expr {$w*$v}]] }
    }
    return [list $extra [llength $killed]]
}

# The capacitors of an extraction in one order: Magic writes the same set of C lines in a different order
# (and so with other numbers) on each run, and ngspice's result depends on the order of its elements
# (post-layout figures moved in their 4th to 6th digit between two runs of the same sources). Within each
# .subckt block the C lines (Magic's C<n> and the pex fix's Cpx<n>) are sorted by what follows their name
# (nodes, each line's two nodes first put in order, value, parameters) and renamed C0, C1, ... in that order,
# at the place of the block's first C line, under one comment line that counts them.
proc pex_sort_caps {pex} {
    set out {}; set caps {}; set at -1; set nfix 0
    foreach line [split [obra::read_file $pex] \n] {
        if {[regexp -nocase {^\.ends} $line]} {
            if {$at >= 0} {
                set k 0; set sorted {}
                foreach c [lsort -dictionary $caps] { lappend sorted [string trimright "C$k $c"]; incr k }
                lset out $at "* [llength $sorted] capacitors sorted by nodes and value (flow/layout.tcl pex_sort_caps)[expr {$nfix ? ", $nfix of them the coupling caps of nets extresist replaced (pex fix)" : ""}]"
                set out [linsert $out [expr {$at + 1}] {*}$sorted]
            }
            set caps {}; set at -1; set nfix 0
            lappend out $line; continue
        }
        if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(.*)$} $line -> n1 n2 rest]} {
            if {[string match Cpx* $line]} { incr nfix }
            # (a parasitic capacitor's two nodes in one order too: the tile's C-only extraction swapped them)
            set rest "[join [lsort -dictionary [list $n1 $n2]]] $rest"
            if {$at < 0} { set at [llength $out]; lappend out "" }
            lappend caps $rest; continue
        }
        lappend out $line
    }
    if {[llength $caps]} { error "pex: C lines after the last .ends in $pex" }
    obra::write_atomic $pex [join $out \n]
}

# Hierarchical extraction output made usable next to the leaf netlists: the leaf subcircuits (which
# carry extra ports for internal nodes coupled at the top) are renamed CELL_<leaf> so they do not
# clash with build/<leaf>/<leaf>_pex.spice, and an internal node INST/NODE of instance INST (ngspice
# instance XINST) is named XINST.NODE, i.e. as ngspice names it in the schematic (xa.xr0c0.q).
proc pex_hier_names {pex cell} {
    set t [string map {"\n+" " "} [obra::read_file $pex]]
    set subs {}
    foreach {- n} [regexp -all -inline -line {^\.subckt (\S+)} $t] { if {$n ne $cell} { lappend subs $n } }
    set out {}
    foreach line [split $t \n] {
        set toks [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $toks 0]] eq ".subckt" && [lindex $toks 1] in $subs} {
            set line [lreplace $line 1 1 ${cell}_[lindex $toks 1]]
        } elseif {[regexp -nocase {^x} $line] && [lindex $toks end] in $subs} {
            set line [join [lreplace $toks end end ${cell}_[lindex $toks end]]]
        }
        regsub -all {(^|\s)([A-Za-z0-9_]+)/([^\s/]+)(?=\s|$)} $line {\1X\2.\3} line
        # zero-valued caps (cthresh 0 writes them) are left out
        if {[regexp {^C\S*\s+\S+\s+\S+\s+0(\.0*)?f?\s*$} $line]} continue
        lappend out $line
    }
    obra::write_atomic $pex [join $out \n]
}
proc do_pex {} {
    global bld cell sch
    # the netlist is built in the extraction folder and moved to BLD/CELL_pex.spice after its last check
    set final [file join $bld ${cell}_pex.spice]
    file delete -force $final [file join $bld pex_time.txt]
    need_file $sch "schematic"
    set ports [obra::subckt_ports $sch $cell]
    set xd [file join $bld pex_ext]
    file delete -force $xd; file mkdir $xd
    set pex [file join $xd ${cell}_pex.spice]
    set t0 [clock milliseconds]
    set extra {}; set nkilled 0
    if {$cell in $::conly_cells} {
        # C-only, hierarchical: every leaf a subcircuit with its own caps, the array-level routing
        # and cell-to-cell coupling caps at the top
        magic_run pex "[magic_load]cd [list $xd]
extract all
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o [list $pex]" [file join $bld pex_magic.log]
    } else {
    magic_run pex "[magic_load]cd [list $xd]
extract do resistance
extract all
ext2sim labels on
ext2sim
extresist all" [file join $bld pex_magic.log]
    need_file [file join $xd $cell.res.ext] "extresist output"
    lassign [pex_fix_resext [file join $xd $cell.ext] [file join $xd $cell.res.ext]] extra nkilled
    magic_run pex2 "[magic_load]cd [list $xd]
ext2spice lvs
ext2spice format ngspice
ext2spice cthresh 0
ext2spice extresist on
ext2spice subcircuit top on
ext2spice -o [list $pex]" [file join $bld pex_magic2.log]
    need_file $pex "Magic ext2spice output"
    if {[file mtime [file join $xd $cell.res.ext]] < [file mtime [file join $xd $cell.res.ext.orig]]} {
        obra::die "pex: ext2spice rewrote $cell.res.ext"
    }
    # coupling caps of nets extresist replaced, before .ends (named Cpx<n>: pex_sort_caps counts them in
    # its comment line when it sorts them among the others)
    if {[llength $extra]} {
        set add ""
        set i 0
        foreach e $extra { lassign $e a b v; append add "Cpx[incr i] $a $b [format %.5f [expr {$v/1000.0}]]f\n" }
        set t [obra::read_file $pex]
        if {![regsub -line "^(\\.ends.*)$" $t "[string map {\\ \\\\ & \\&} $add]\\1" t]} { obra::die "pex: no .ends in $pex" }
        obra::write_atomic $pex $t
    }
    }
    if {$cell in $::conly_cells} { pex_hier_names $pex $cell }
    pex_sort_caps $pex
    # Magic orders the ports by port index; make the header follow the schematic exactly
    set lay [obra::subckt_ports $pex $cell]
    if {[lsort $lay] ne [lsort $ports]} { obra::die "PEX ports {$lay} differ from schematic ports {$ports}" }
    set fixed 0
    if {$lay ne $ports} {
        set t [obra::read_file $pex]
        set t [string map {"\n+" " "} $t]
        regsub -line "^\\.subckt $cell .*$" $t ".subckt $cell $ports" t
        obra::write_atomic $pex $t
        set fixed 1
    }
    # A cell without its own substrate tap (precharge: nwell only) leaves the substrate as an
    # unnamed node (w_N_M#) tied to nothing but capacitors: a floating node that made the DC
    # operating point singular in some MC samples. The substrate is ground: name it 0.
    set t [obra::read_file $pex]
    set nsub 0
    foreach n [lsort -unique [regexp -all -inline {\mw_[0-9n]+_[0-9n]+#} $t]] {
        set uses [regexp -all -line -inline "^\\S+ .*[string map {# \\#} $n]" $t]
        if {[llength [lsearch -all -not -regexp $uses {^C}]] == 0} {
            regsub -all "(\\s)[string map {# \\#} $n](\\s|$)" $t {\10\2} t
            incr nsub
        }
    }
    if {$nsub} { obra::write_atomic $pex $t }
    set nr [llength [regexp -all -inline -line {^R} $t]]
    set nc [llength [regexp -all -inline -line {^C} $t]]
    set nx [llength [regexp -all -inline -line {^X} $t]]
    file rename -force $pex $final
    obra::write_atomic [file join $bld pex_time.txt] "pex_s [expr {([clock milliseconds]-$t0)/1000.0}]\n"
    puts "pex $cell: [relbld]/${cell}_pex.spice ($nx devices, $nr R, $nc C; [expr {$cell in $::conly_cells ? "C only, hierarchical" : "coupling caps counted once, $nkilled replaced net(s) restored"}]; ports [expr {$fixed ? "reordered to" : "already in"}] schematic order; [expr {([clock milliseconds]-$t0)/1000.0}] s)"
}

# ---------------------------------------------------------------- area
# width/height/area_um2: the abutment box = prBoundary 189/0 of the GDS (= the Magic FIXED_BBOX: the
# tiling pitch and the LEF SIZE); a GDS without 189/0 (a copy Magic wrote, -dir DIR) falls back on the
# FIXED_BBOX, a cell without either on the drawn extent. drawn_width_um/drawn_height_um/area_drawn_um2:
# the extent over every layer of the GDS but prBoundary (tap rings and implants shared with the
# neighbours overhang the box).
proc do_area {} {
    global bld cell
    file delete -force [file join $bld area.txt]
    set fixed [obra::mag_box [file join $bld $cell.mag]]
    set gds [file join $bld $cell.gds]
    need_file $gds "run: tclsh flow/layout.tcl gds $cell"
    set m [obra::gds_measure $gds]
    if {![dict exists $m cells $cell]} { obra::die "[relbld]/$cell.gds has no cell $cell" }
    set c [dict get $m cells $cell]
    set drawn [dict get $c drawn]
    if {![llength $drawn]} { obra::die "[relbld]/$cell.gds: cell $cell is empty" }
    set b0 [dict get $c box0]
    if {[llength $b0] > 1 || [dict get $c poly0]} {
        obra::die "[relbld]/$cell.gds: cell $cell has [expr {[llength $b0] + [dict get $c poly0]}] shapes on prBoundary 189/0, want one box"
    }
    if {[llength $b0]} {
        set box [lindex $b0 0]; set what "prBoundary 189/0 of [relbld]/$cell.gds"
        if {[llength $fixed]} {
            if {![obra::box_eq $box $fixed]} {
                obra::die "$cell: prBoundary 189/0 [obra::box_fmt $box] differs from the FIXED_BBOX [obra::box_fmt $fixed] of [relbld]/$cell.mag (run: tclsh flow/layout.tcl gds $cell)"
            }
            append what " = FIXED_BBOX"
        }
    } elseif {[llength $fixed]} {
        set box $fixed; set what "FIXED_BBOX of [relbld]/$cell.mag (no prBoundary 189/0 in the GDS)"
    } else {
        set box $drawn; set what "drawn extent (no abutment box)"
    }
    set w [obra::box_w $box]; set h [obra::box_h $box]
    set dw [obra::box_w $drawn]; set dh [obra::box_h $drawn]
    set txt "# $cell: width/height/area from the abutment box ($what): [obra::box_fmt $box] um\n"
    append txt "# drawn extent over every layer of [relbld]/$cell.gds (prBoundary left out): [obra::box_fmt $drawn] um\n"
    append txt "width_um [format %.3f $w]\nheight_um [format %.3f $h]\narea_um2 [format %.3f [expr {$w*$h}]]\n"
    append txt "drawn_width_um [format %.3f $dw]\ndrawn_height_um [format %.3f $dh]\narea_drawn_um2 [format %.3f [expr {$dw*$dh}]]\n"
    obra::write_atomic [file join $bld area.txt] $txt
    puts "area $cell: box [format %.3f $w] x [format %.3f $h] um = [format %.3f [expr {$w*$h}]] um2 ($what), drawn [format %.3f $dw] x [format %.3f $dh] um = [format %.3f [expr {$dw*$dh}]] um2"
}

set status 0
set steps [expr {$cmd eq "all" ? {gds drc lvs pex area} : [list $cmd]}]
# what each step writes under BLD: removed again when the step stops on an error (exit 2 leaves none)
set outputs [dict create gds [list $cell.mag $cell.gds] drc drc.txt lvs lvs.txt pex [list ${cell}_pex.spice pex_time.txt] area area.txt]
foreach s $steps {
    # an unexpected Tcl error is a step that could not run (exit 2, one line), never a finding (exit 1)
    if {[catch {
        switch $s {
            gds  { do_gds }
            drc  { if {[do_drc]} { set status 1 } }
            lvs  { if {[do_lvs]} { set status 1 } }
            pex  { do_pex }
            area { do_area }
        }
    } err]} {
        foreach f [dict get $outputs $s] { file delete -force [file join $bld $f] }
        obra::die "$s $cell: [lindex [split $err \n] 0]"
    }
}
exit $status
