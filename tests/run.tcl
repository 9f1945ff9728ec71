#!/usr/bin/env tclsh
# tests/run.tcl -- the assertions of `make test` (after the short benches have run).
# Ends with "N passed, M failed" and exits 1 if anything failed.
source [file join [file dirname [info script]] .. flow notmet_lib.tcl]
source [file join [file dirname [info script]] .. flow signoff_lib.tcl]
source [file join [file dirname [info script]] .. flow fault_lib.tcl]
source [file join [file dirname [info script]] .. flow held_lib.tcl]
set root $obra::root
# inside the test runner a library's stop (obra::die: a stale or missing result) fails the test that
# called it, never the whole run
proc obra::die {msg} { error "error: $msg" }
set pass 0; set fail 0; set missed {}
# a test's body returns "ok", or the reason it fails; or "listed-miss ITEM REASON" when it fails for
# exactly what ITEM of spec/notmet.tcl says is not met yet: printed as a miss, counted in neither
# total, and a FAIL when ITEM is not on the list (a miss never passes for a met or unlisted check)
proc t {name body} {
    global pass fail missed
    if {[catch {uplevel 1 $body} msg]} {
        incr fail; puts "FAIL  $name: $msg"
    } elseif {[regexp {^listed-miss (\S+) (.*)$} $msg -> item why]} {
        if {[obra::notmet_item_listed $item]} {
            lappend missed $item; puts "miss  $name: $why (not met, listed: spec/notmet.tcl item $item)"
        } else { incr fail; puts "FAIL  $name: $why (and $item is not on spec/notmet.tcl)" }
    } elseif {$msg ne "ok"} {
        incr fail; puts "FAIL  $name: $msg"
    } else { incr pass; puts "pass  $name" }
}
interp alias {} run {} obra::run
set check [file join $root spec check.tcl]
set tmp [file join $root build tests]
file delete -force $tmp; file mkdir $tmp
# a test that plants a list or a failing target edits a copy of the tree (obra::tree_copy), never the product
interp alias {} tree_copy {} obra::tree_copy

t "tools present and of the right version" {
    lassign [run tclsh [file join $root flow check_tools.tcl]] rc out
    expr {$rc ? $out : "ok"}
}
t "tools check stops with one line when PDK_ROOT is unset" {
    set save $::env(PDK_ROOT); set ::env(PDK_ROOT) ""
    lassign [run tclsh [file join $root flow check_tools.tcl]] rc out
    set ::env(PDK_ROOT) $save
    expr {$rc == 2 && [llength [split [string trim $out] \n]] == 1 ? "ok" : "rc=$rc out=$out"}
}
t "unknown corner is one readable error" {
    lassign [run tclsh [file join $root flow bench.tcl] nsrsa_power xx] rc out
    expr {$rc && [string match "*unknown corner 'xx'*" $out] && [llength [split [string trim $out] \n]] == 1 ? "ok" : $out}
}
# a committed report against the one this run wrote under build/ (the whole text, or with RE only the lines
# matching RE on both sides); the first difference and the fix when they differ
proc same_report {committed mine fix {re ""}} {
    global root
    if {![file exists $mine]} { return "no [obra::relpath $mine] (its writer failed)" }
    set a [split [obra::read_file [file join $root $committed]] \n]; set b [split [obra::read_file $mine] \n]
    if {$re ne ""} { set a [lsearch -all -inline -regexp $a $re]; set b [lsearch -all -inline -regexp $b $re] }
    for {set i 0} {$i < max([llength $a], [llength $b])} {incr i} {
        if {[lindex $a $i] ne [lindex $b $i]} {
            return "$committed differs from what the sources give ([obra::relpath $mine]) [expr {$re eq "" ? "at line [expr {$i+1}]" : "on the lines compared"}]: committed '[lindex $a $i]', now '[lindex $b $i]' (run $fix and commit)"
        }
    }
    return ok
}
t "hand analysis runs and matches the committed report" {
    set mine [file join $tmp hand_report.md]
    lassign [run tclsh [file join $root analysis hand.tcl] -out $mine] rc out
    if {$rc} { return "hand.tcl failed: [string range $out end-300 end]" }
    if {![regexp {offset factor gm\*ro \+ \(gm\*ro\)\^2 = } $out]} { return "no offset factor printed" }
    same_report analysis/hand_report.md $mine "make hand (or make reports)"
}
foreach c {tt ss ff} {
    t "operating point at $c: inverters self-bias mid-rail" {
        set r [obra::read_results [file join $root build results op_$c.txt]]
        set va [dict get $r va]
        expr {$va > 0.35 && $va < 0.75 ? "ok" : "V_A = $va"}
    }
}

# ---- the checker's own tests, the list of what is not yet met: tests/checker.tcl ---------------------
source [file join $root tests checker.tcl]
t "a stale result (an input changed after it was written) stops the check; a bench removes its old result before it runs" {
    set d [file join $tmp check_stale]; write_base $d $base
    set inp [file join $tmp stale_input.spice]
    set h [open $inp w]; puts $h "* netlist v1"; close $h
    set f [file join $d nsrsa_power_tt.txt]; set h [open $f]; set keep [read $h]; close $h
    set h [open $f w]; puts -nonewline $h "[obra::input_lines [list $inp]]$keep"; close $h
    lassign [run tclsh $check -results $d -stage all -notmet ""] rc1 out1
    set h [open $inp w]; puts $h "* netlist v2 (mutated)"; close $h
    lassign [run tclsh $check -results $d -stage all -notmet ""] rc2 out2
    # a run that fails leaves no result, not the old one
    set old [file join $tmp stale_old.txt]; set h [open $old w]; puts $h "p_reset_uw 1"; close $h
    lassign [run tclsh [file join $root flow bench.tcl] nsrsa_power tt -netlist [file join $tmp no_such.spice] -out $old] rc4 out4
    expr {$rc1 == 0 && $rc2 == 2 && [string match "*stale*stale_input.spice changed*" $out2] && $rc4 != 0 && ![file exists $old]
          ? "ok" : "rc1=$rc1 rc2=$rc2 $out2 rc4=$rc4 exists=[file exists $old]"}
}
t "the build step of make test records a failing sub-make (a copy of the tree whose Makefile asks for an unknown target), and this run's build step succeeded" {
    set tree [tree_copy [file join $tmp tree_buildstep]]
    set mk [file join $tree Makefile]
    obra::write_atomic $mk "[obra::read_file $mk]\n# deliberate test bug (tests/run.tcl): the build step asks for a target that does not exist\noverride TEST_TARGETS = no-such-target\n"
    lassign [run make -C $tree --no-print-directory build-step] rc out
    set rcf [file join $tree build build_step.rc]
    if {![file exists $rcf]} { return "the copy's build step wrote no status (rc $rc): $out" }
    set h [open $rcf]; set planted [string trim [read $h]]; close $h
    set real [file join $root build build_step.rc]
    set mine missing
    if {[file exists $real]} { set h [open $real]; set mine [string trim [read $h]]; close $h }
    expr {$planted ne "0" && $mine eq "0" ? "ok" : "planted rc '$planted', this run's build step rc '$mine' (see its output above)"}
}
# ---- layout sign-off per leaf cell -------------------------------------------------------
t "the DRC and LVS judges (flow/signoff_lib.tcl) fed one violation, one property error, a port-order, netgen-only or KLayout-only mismatch, a density failure, or garbled input (CDATA category, truncated or empty lyrdb, lvs.txt and netgen output, unknown final result, unfinished KLayout log, non-integer counts, unparsed lines) fail or stop; fed clean reports they pass (tests/judges.tcl)" {
    lassign [run tclsh [file join $root tests judges.tcl]] rc out
    expr {$rc == 0 && [string trim $out] eq "ok" ? "ok" : $out}
}
t "a missing, crashing or silent netgen, KLayout or Magic first on PATH fails every sign-off step that runs it (DRC, LVS, extraction) with one line and leaves no report, the stale one removed; make fails its LVS step on a crashing netgen (tests/toolfail.tcl)" {
    lassign [run tclsh [file join $root tests toolfail.tcl] -v] rc out
    set lines [split [string trim $out] \n]
    foreach l [lrange $lines 0 end-1] { puts "      $l" }
    expr {$rc == 0 && [lindex $lines end] eq "ok" ? "ok" : $out}
}
set lcells [lsort [lmap f [glob -nocomplain [file join $root cells * *_layout.tcl]] {file tail [file dirname $f]}]]
foreach c $lcells {
    set what [expr {$c eq "array16" ? "KLayout full deck with density on the kit-filled copy: geometric rules; Magic drc(full)" : "KLayout full deck --no_density, Magic drc(full)"}]
    # the tile's density minima are on the not-met list (item tile_density): a verdict that fails on them
    # alone is that listed miss; any geometric error fails
    t "DRC $c: 0 errors ($what)" [list apply {{root c} {
        set v [obra::drc_verdict [file join $root build $c drc.txt]]
        set item [obra::drc_density_miss $c $v]
        if {$item ne ""} { return "listed-miss $item $v" }
        return $v
    }} $root $c]
    t "LVS $c: netgen and KLayout match, no property errors" [list apply {{root c} {
        obra::lvs_verdict [file join $root build $c lvs.txt]
    }} $root $c]
    t "PEX $c: extracted netlist with the schematic's subckt line" [list apply {{root c} {
        set f [file join $root build $c ${c}_pex.spice]
        if {![file exists $f]} { return "no $f" }
        set h [open $f]; set t [read $h]; close $h
        set h [open [file join $root cells $c $c.spice]]; set s [read $h]; close $h
        # the .subckt line of the cell itself, continuation lines joined (array16's netlists also
        # define the leaf cells and wrap the long port list)
        set pl ""; set sl ""
        regexp -line -nocase "^\\.subckt\\s+$c\\s.*\$" [string map {"\n+" " "} $t] pl
        regexp -line -nocase "^\\.subckt\\s+$c\\s.*\$" [string map {"\n+" " "} $s] sl
        expr {$pl ne "" && [string tolower [regexp -all -inline {\S+} $pl]] eq [string tolower [regexp -all -inline {\S+} $sl]] ? "ok" : "'$pl' vs '$sl'"}
    }} $root $c]
}

# ---- guard rings (flow/guardring.tcl) on every real cell and the tile. The amplifier carries a closed p+ ring on VSS
# around every device (the specification's guard ring; faults/nsrsa_no_guardring.tcl erases one side of it and must be
# caught); in the tile every amplifier's devices must still lie inside their ring. The other cells carry no ring by
# design (tap spots and strips, held by the kit deck's latch-up rules LU.a/LU.b in their DRC): the check runs on them
# as well and what it finds is printed.
set ringed {nsrsa}
# the tile's verdict from its report F: every region of the NSA amplifiers (PER each) inside a closed ring
proc ring_tile_verdict {f nsa per} {
    set t [obra::read_file $f]
    if {![regexp -line {guardring_mos_regions (\d+)$} $t -> nr] || ![regexp -line {guardring_failures (\d+)$} $t -> nf]} { return "no count lines in [obra::relpath $f]" }
    set nok [regexp -all -line {^ok } $t]
    if {$nok + $nf != $nr} { return "[obra::relpath $f]: $nok ok lines and $nf failures for $nr regions" }
    expr {$nsa == 16 && $nok == $nsa * $per ? "ok" : "$nok regions inside a ring in the tile, want $nsa amplifiers x $per"}
}
# (the ringed cells first: the tile's count is held against the amplifier's own)
foreach c [concat $ringed [lmap c $lcells {expr {$c in $ringed ? [continue] : $c}}]] {
    t "guard ring check on $c ([expr {$c in $ringed ? "every MOS region inside its closed ring" : ($c eq "array16" ? "every region of the 16 amplifiers inside their rings; a copy of its report with one ring open fails" : "runs; no ring by design, its finding printed")}])" [list apply {{root c ringed} {
        lassign [run tclsh [file join $root flow guardring.tcl] $c] rc out
        set f [file join $root build $c guardring.txt]
        if {$rc ni {0 1} || ![file exists $f]} { return "the check did not run (rc $rc): $out" }
        set t [obra::read_file $f]
        regexp -line {guardring_mos_regions (\d+)$} $t -> nr; regexp -line {guardring_failures (\d+)$} $t -> nf
        set nok [regexp -all -line {^ok } $t]
        puts "      $c: $nr MOS regions, [expr {$nr - $nf}] inside a closed ring, $nf not"
        if {$c in $ringed} { return [expr {$rc == 0 && $nf == 0 ? "ok" : "$nf of $nr regions outside a closed ring ([obra::relpath $f])"}] }
        if {$c eq "array16"} {
            set nsa [regexp -all -line {^X\S*\s.*\snsrsa\s*$} [obra::read_file [file join $root cells array16 array16.spice]]]
            set g [file join $root build nsrsa guardring.txt]
            if {![file exists $g] || ![regexp -line {guardring_mos_regions (\d+)$} [obra::read_file $g] -> per]} { return "no guard-ring report of nsrsa to compare with" }
            set v [ring_tile_verdict $f $nsa $per]
            if {$v ne "ok"} { return $v }
            # the gate fails on a copy of this report in which one amplifier lost one side of its ring (4 of its
            # regions, as faults/nsrsa_no_guardring.tcl finds on the cell, now outside a ring)
            set lines [split $t \n]; set n 0
            for {set i 0} {$i < [llength $lines] && $n < 4} {incr i} {
                if {[string match "ok *" [lindex $lines $i]]} { lset lines $i "FAIL [string range [lindex $lines $i] 5 end]: no closed tie ring around it"; incr n }
            }
            set cp [file join $::tmp guardring_tile_one_side.txt]
            obra::write_atomic $cp [regsub -line {guardring_failures (\d+)$} [join $lines \n] "guardring_failures [expr {$nf + 4}]"]
            set v2 [ring_tile_verdict $cp $nsa $per]
            return [expr {$v2 ne "ok" ? "ok" : "the tile's gate passes a report with one amplifier's ring open ([obra::relpath $cp])"}]
        }
        return ok
    }} $root $c $ringed]
}

t "spec check of the layout rows (SA area: the larger of the drawn extent and the share of the tile's SA row, both printed; pitch of two bitcell columns)" {
    lassign [run tclsh [file join $root flow layout_report.tcl] area -out [file join $tmp areas.txt] {*}$lcells] rc0 out0
    puts [join [lsearch -all -inline -regexp [split $out0 \n] {^nsrsa }] \n]
    lassign [run tclsh $check -results [file join $root build results] -stage layout -title layout] rc out
    puts $out
    expr {$rc0 == 0 && $rc == 0 ? "ok" : "layout rows failing (layout_report rc $rc0)"}
}

# ---- 16x16 array pattern (transistor level, schematic; extracted tile with the array) ------
# the extracted tile at the corners make test ran (OBRA_PATTERN_POST, default ss: the slowest;
# make pattern-post runs tt/ss/ff)
set pcorners [expr {[info exists ::env(OBRA_PATTERN_POST)] ? $::env(OBRA_PATTERN_POST) : "ss"}]
set pforms [list results schematic {tt ss ff}]
lappend pforms results_post "extracted tile" $pcorners
foreach {rdir form pcs} $pforms {
foreach c $pcs {
    t "array16 checkerboard + inverse, corner words, $c, $form: every bit read equals what was written" [list apply {{root c rdir} {
        set f [file join $root build $rdir array_pattern_$c.txt]
        if {![file exists $f]} { return "no pattern result $f" }
        set r [obra::read_results $f]
        if {![dict exists $r errors] || [dict get $r bits_read] < 64} { return "pattern incomplete: $r" }
        expr {[dict get $r errors] == 0 ? "ok" : "[dict get $r errors] errors (see [file rootname $f] run log for MISMATCH lines)"}
    }} $root $c $rdir]
}
}

t "LEF views agree with the layouts and subckts: size, pins, directions ([join $lcells {, }])" {
    lassign [run tclsh [file join $root flow lef_check.tcl] {*}$lcells] rc out
    expr {$rc == 0 && [string trim $out] eq "ok" ? "ok" : $out}
}
t "abutment boxes: prBoundary 189/0 of every cell's GDS = FIXED_BBOX = LEF SIZE, cells on the bitcell's column pitch, array16 places its leaves at their pitch ([join $lcells {, }])" {
    lassign [run tclsh [file join $root flow boundary_check.tcl] {*}$lcells] rc out
    expr {$rc == 0 && [string trim $out] eq "ok" ? "ok" : $out}
}
# planted: a copy of a GDS whose 189/0 box is 0.01 um wider; (with the tile) a copy of array16.gds
# with one bitcell placed 0.01 um off its pitch
set planted [list nsrsa widen nsrsa "*nsrsa*prBoundary 189/0 0.000 0.000 5.530 26.560*"]
lappend planted array16 shift bitcell "*array16: bitcell placed in row*step 2.7?0 um, box width 2.760 um*"
foreach {c mode sub want} $planted {
    t "abutment-box check fails on a copy of $c.gds ([expr {$mode eq "widen" ? "189/0 box of $sub 0.01 um wider" : "one $sub placed 0.01 um off its pitch"}])" [list apply {{root tmp c mode sub want} {
        set d [file join $tmp boundary_$mode]; file delete -force $d; file mkdir $d
        lassign [run klayout -b -r [file join $root flow boundary.py] -rd mode=$mode -rd cell=$sub -rd dx=0.01 \
                     -rd in=[file join $root build $c $c.gds] -rd out=[file join $d $c.gds]] rc out
        if {$rc || ![file exists [file join $d $c.gds]]} { return "planting failed: $out" }
        lassign [run tclsh [file join $root flow boundary_check.tcl] -dir $d $c] rc out
        expr {$rc == 1 && [string match $want $out] ? "ok" : "rc=$rc: $out"}
    }} $root $tmp $c $mode $sub $want]
}
t "behavioural Verilog's delays equal the extracted column at tt (T_WL_QB, T_SAE_Q), its protocol limits obra::protocol (T_RST_MIN, T_RSTB_WL) and its QB hold limit obra::environ e_tqv (T_QV)" {
    lassign [run tclsh [file join $root flow verilog_check.tcl]] rc out
    expr {$rc == 0 ? "ok" : $out}
}
t "behavioural Verilog of array16 writes and reads a word under the read protocol and flags a read that breaks it (iverilog)" {
    if {[auto_execok iverilog] eq ""} { return "iverilog not on PATH" }
    set bin [file join $root build tests array16_tb]
    lassign [run iverilog -o $bin [file join $root tests cases array16_tb.v] [file join $root views array16.v]] rc out
    if {$rc} { return "iverilog: $out" }
    lassign [run vvp $bin] rc out
    expr {[string match "*PASS*" $out] ? "ok" : $out}
}
t "behavioural Verilog of array16 holds QB of a read only until the next reset, due within T_QV = e_tqv of WL rising: RST 9.9 ns (or exactly 10 ns) after WL leaves QB as read, unflagged; RST 10.1 ns (or 1 ps late) after WL, or none, prints 'QB held past t_QV' and QB is X (iverilog, tests/verilog_hold.tcl)" {
    lassign [run tclsh [file join $root tests verilog_hold.tcl]] rc out
    expr {$rc == 0 && [string trim $out] eq "ok" ? "ok" : $out}
}
t "Liberty views parse (OpenSTA without a warning, yosys); WL->QB, RSTB->QB, SAE->Q, PCB->Q at 100 ps/5 fF and 300 ps/20 fF equal column_char (extracted), no faster than column_read_nldm; protocol checks = obra::protocol, the QB hold check (RST setup_rising to WL<i> = -e_tqv) = obra::environ; power and limits present (tests/lib_check.tcl)" {
    lassign [run tclsh [file join $root tests lib_check.tcl]] rc out
    expr {$rc == 0 && [string trim $out] eq "ok" ? "ok" : $out}
}
foreach miss {nsrsa_power_ss column_leak_ss} {
    t "Liberty writer stops with one line and writes nothing when a result is missing ($miss)" [list apply {{root tmp miss} {
        set res [file join $tmp lib_res_$miss]; set out [file join $tmp lib_out_$miss]
        file delete -force $res $out; file mkdir $res
        foreach f [glob -directory [file join $root build results_post] column_read_*.txt column_char_*.txt column_leak_*.txt pin_caps_*.txt nsrsa_power_*.txt nsrsa_arc_*.txt] { file copy $f $res }
        file delete [file join $res $miss.txt]
        lassign [run tclsh [file join $root flow liberty.tcl] -results $res -out $out] rc msg
        expr {$rc == 2 && [llength [split [string trim $msg] \n]] == 1 && [string match *$miss* $msg] && ![file exists $out] ? "ok" : "rc=$rc out=$msg"}
    }} $root $tmp $miss]
}
t "xschem symbols netlist their pins in subckt order (nsrsa, nsrsa2, array16)" {
    if {[auto_execok xschem] eq ""} { return "xschem not on PATH" }
    set bad {}
    foreach {cell net} {nsrsa cells/nsrsa/nsrsa.spice nsrsa2 cells/nsrsa2/nsrsa2.spice array16 cells/array16/array16.spice} {
        set h [open [file join $root $net]]; set text [read $h]; close $h
        regsub -all {\n\+} $text " " text
        regexp -line "^\\.subckt $cell (.*)$" $text -> ports
        set sym [file join $root views sym $cell.sym]
        set h [open $sym]; set st [read $h]; close $h
        # a schematic with the symbol and a label n_<pin> on each pin
        set sch "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {$sym} 0 0 0 0 {name=x1}\n"
        set i 0
        foreach {- x1 y1 x2 y2 p} [regexp -all -inline -line {^B 5 (\S+) (\S+) (\S+) (\S+) \{name=(\S+) } $st] {
            append sch "C {lab_pin.sym} [expr {($x1+$x2)/2}] [expr {($y1+$y2)/2}] 0 0 {name=l[incr i] lab=n_$p}\n"
        }
        set f [file join $tmp sym_$cell.sch]
        set h [open $f w]; puts -nonewline $h $sch; close $h
        run xschem -n -s -q -x -r --netlist_path $tmp $f
        set sp [file join $tmp sym_$cell.spice]
        if {![file exists $sp]} { lappend bad "$cell: xschem wrote no netlist"; continue }
        set h [open $sp]; set nl [read $h]; close $h
        regsub -all {\n\+} $nl " " nl
        if {![regexp -line {^x1 (.*)$} $nl -> inst]} { lappend bad "$cell: no x1 line"; continue }
        set want {}; foreach p $ports { lappend want n_$p }; lappend want $cell
        if {[join $inst] ne [join $want]} { lappend bad "$cell: netlisted '$inst', subckt '$ports'" }
    }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}

# ---- the views of array16 agree with its subckt (flow/views_check.tcl) ----------------------
t "array16 views name the pins of the subckt, with their directions: LEF, Liberty (tt/ss/ff), Verilog model and blackbox stub (also in subckt order), xschem symbol" {
    lassign [run tclsh [file join $root flow views_check.tcl] pins] rc out
    expr {$rc == 0 && [string trim $out] eq "ok" ? "ok" : $out}
}
t "array16 Verilog views (views/array16.v, views/blackbox/array16.v): yosys read_verilog and verilator --lint-only -Wall give no warning" {
    lassign [run tclsh [file join $root flow views_check.tcl] lint] rc out
    expr {$rc == 0 && [string trim $out] eq "ok" ? "ok" : $out}
}
t "OpenSTA links a top that instantiates array16 by the pin names of each Verilog view against each Liberty (with the stub): no 'not found', every pin connected, WL0 -> QB0 arc" {
    lassign [run tclsh [file join $root flow views_check.tcl] link] rc out
    expr {$rc == 0 && [string trim $out] eq "ok" ? "ok" : $out}
}

t "datasheet states the capacitor units of the netlist (C1, CK, C2, dummies)" {
    set h [open [file join $root cells nsrsa nsrsa.spice]]; set net [read $h]; close $h
    set n [dict create C1 [regexp -all -line {^XC1_\d+\s} $net] CK [regexp -all -line {^XCK\s} $net] \
        C2 [regexp -all -line {^XC2_\d+\s} $net] dummies [regexp -all -line {^XCD_\d+\s} $net]]
    set h [open [file join $root views datasheet.in.md]]; set ds [read $h]; close $h
    set want "C1 = [dict get $n C1], CK = [dict get $n CK], C2 = [dict get $n C2], [dict get $n dummies] dummies"
    expr {[string first $want $ds] >= 0 ? "ok" : "netlist: $want; not so in views/datasheet.in.md"}
}

t "MiM array centroids and the threshold shift of a linear capacitance gradient (information, flow/gradient.tcl)" {
    lassign [run tclsh [file join $root flow gradient.tcl]] rc out
    puts $out
    expr {$rc == 0 ? "ok" : $out}
}

# ---- Monte Carlo is fixed by its seed ---------------------------------------------------------
t "a Monte Carlo run repeats for its seed (no-flip bench: mismatch and BL noise, seed 3, run twice)" {
    lassign [run tclsh [file join $root flow seed_repeat.tcl]] rc out
    puts $out
    expr {$rc == 0 ? "ok" : $out}
}

# ---- measured figures against the table (pre-layout) -------------------------------
t "spec check of the measured figures (pre-layout)" {
    lassign [run tclsh $check -results [file join $root build results] -stage pre -out [file join $root build spec_pre.txt]] rc out
    puts $out
    expr {$rc == 0 ? "ok" : "rows failing: [join [lsearch -all -inline -regexp [split $out \n] {(FAIL|MISSING)}] {; }]"}
}
t "spec check pre / post-layout at tt, ss, ff (every row, the 40-sample MC rows included)" {
    lassign [run tclsh $check -results [file join $root build results] -post [file join $root build results_post] -stage all \
        -title "pre / post-layout" -out [file join $root build spec_pre_post.txt] -listed-out [file join $tmp listed_main.txt]] rc out
    puts $out
    expr {$rc == 0 ? "ok" : "rows failing: [join [lsearch -all -inline -regexp [split $out \n] {(FAIL|MISSING)}] {; }]"}
}
t "extra corners fs, sf (typical rows), ss_cold (ss rows), ff_hot (ff rows): pre / post-layout, every row (the MC and 8T rows make test does not run: from the committed reports/xcorners, refused if stale)" {
    lassign [run tclsh $check -results [file join $root build results] -post [file join $root build results_post] \
        -committed [file join $root reports xcorners] -cols "fs sf ss_cold:ss ff_hot:ff" -stage pre \
        -title "extra corners, pre / post-layout" -out [file join $root build spec_xcorners_ci.txt] \
        -listed-out [file join $tmp listed_xc.txt]] rc out
    puts $out
    expr {$rc == 0 ? "ok" : "rows failing: [join [lsearch -all -inline -regexp [split $out \n] {(FAIL|MISSING|error)}] {; }]"}
}
t "the committed extra-corner results (reports/xcorners, make xcorners) are fresh and name their sources (deck, netlists; extracted: the layout scripts and flow); one whose netlist changed is refused" {
    set bad {}; set n 0
    foreach sub {results results_post results_v2} {
        foreach f [glob -nocomplain -directory [file join $root reports xcorners $sub] *.txt] {
            incr n
            set st [obra::stale_inputs $f]
            if {$st ne ""} { lappend bad "[obra::relpath $f] stale: $st (make xcorners)"; continue }
            set h [open $f]; set t [read $h]; close $h
            if {![regexp -line {^# (\S+) corner=} $t -> bench]} { lappend bad "[obra::relpath $f]: no header"; continue }
            set want [list benches/$bench.cir cells/nsrsa/nsrsa.spice flow/bench.tcl flow/common.tcl flow/ngspice.tcl \
                          {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib} {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi}]
            if {$sub ne "results"} { lappend want cells/nsrsa/nsrsa_layout.tcl cells/bitcell/bitcell_layout.tcl flow/layout.tcl }
            # the version-2 amplifier's (issue 49): its schematic and the wiring estimate's script too
            if {$sub eq "results_v2"} { lappend want cells/nsrsa2/nsrsa2.spice flow/wire_est.tcl }
            foreach w $want { if {[string first "\n# input $w " "\n$t"] < 0} { lappend bad "[obra::relpath $f] does not name $w" } }
        }
    }
    if {$n == 0} { return "no committed results in reports/xcorners (make xcorners)" }
    # a copy whose cells/nsrsa/nsrsa.spice hash differs (the netlist changed since): the check stops on it
    set d [file join $tmp xcorners_stale]; file delete -force $d; file copy [file join $root reports xcorners] $d
    set f [lindex [glob -directory [file join $d results] column_threshold_mc_fs.txt] 0]
    set h [open $f]; set t [read $h]; close $h
    set h [open $f w]; puts -nonewline $h [regsub -line {^(# input cells/nsrsa/nsrsa.spice) \S+$} $t {\1 0123456789abcdef0123456789abcdef}]; close $h
    # (the run's own results, without those the committed folder holds, so that the committed ones are read)
    foreach sub {results results_post} {
        set o [file join $tmp xcorners_run $sub]; file delete -force $o; file mkdir $o
        foreach g [glob -nocomplain -directory [file join $root build $sub] *.txt] {
            if {![file exists [file join $d $sub [file tail $g]]]} { file copy $g $o }
        }
    }
    lassign [run tclsh $check -results [file join $tmp xcorners_run results] -post [file join $tmp xcorners_run results_post] \
        -committed $d -cols "fs sf ss_cold:ss ff_hot:ff" -stage pre] rc out
    if {$rc != 2 || ![string match "*stale*column_threshold_mc_fs.txt*nsrsa.spice changed*" $out]} { lappend bad "a stale committed result was not refused: rc=$rc $out" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
foreach {sub tag what} {results "" schematic results_post _post extracted} {
    t "threshold: the column read (spec) beside the amplifier alone with BL driven (characterisation), $what, all corners" {
        lassign [run tclsh [file join $root flow threshold_report.tcl] [file join $root build $sub] [file join $root build threshold$tag.txt] {tt ss ff fs sf ss_cold ff_hot}] rc out
        puts $out
        expr {$rc == 0 ? "ok" : "threshold report incomplete: $out"}
    }
}
# ---- the amplifier, version 2 (issue 49): its rows at the seven corners, the not-met list's v2 entries, the targets
t "the version-2 amplifier (cells/nsrsa2, wiring estimated): every row at the seven corners (the extra corners' MC and bounce rows from the committed reports/xcorners), the v2 misses listed, the issue's targets met or listed; reports/spec_nsrsa2.txt gives the same targets" {
    set mine [file join $root build spec_nsrsa2_ci.txt]
    lassign [run tclsh [file join $root flow v2_report.tcl] -results [file join $root build results_v2] \
        -committed [file join $root reports xcorners] -out $mine -listed-out [file join $tmp listed_v2.txt]] rc out
    puts $out
    if {$rc} { return "v2 report: rc=$rc: [join [lsearch -all -inline -regexp [split $out \n] {(FAIL|MISSING|error)}] {; }]" }
    same_report reports/spec_nsrsa2.txt $mine "make v2" {^(thr6|thr8|spread|power|wlqb) }
}
t "every row entry of the list of what is not yet met was measured in this run and still fails (spec/notmet.tcl)" {
    set seen {}
    foreach f {listed_main.txt listed_xc.txt listed_v2.txt} {
        set p [file join $tmp $f]
        if {![file exists $p]} { return "no $f (its spec check did not run)" }
        set h [open $p]; set text [string trim [read $h]]; close $h
        foreach line [split $text \n] { if {$line ne ""} { dict set seen [lrange $line 0 2] [lindex $line 3] } }
    }
    set bad {}
    set rows [dict get [obra::read_notmet [file join $root spec notmet.tcl]] rows]
    foreach k [dict keys $rows] {
        if {![dict exists $seen $k]} { lappend bad "$k not measured" } elseif {[dict get $seen $k] ne "still-failing"} { lappend bad "$k [dict get $seen $k]" }
    }
    puts "not-met list: [dict size $rows] row entries"
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
# ---- the second, independent simulation (issue 20): every spec figure and every Liberty entry type held
# against benches/xcheck_*.cir (flow/xcheck.tcl, make xcheck), with the pair table printed ----------------
foreach part {figures mc liberty} { source [file join $root tests xcheck_${part}_tests.tcl] }
# ---- the project's machinery (issue 19): tests/infra.tcl --------------------------------------------
source [file join $root tests infra.tcl]
# the scripts behind the supply bounce and its replay (issue 21)
source [file join $root tests use.tcl]
# the version-2 amplifier's report and its gates (issue 49)
source [file join $root tests v2.tcl]
# ---- every step of the main job that the build step does not run, in its short form (issue 42): make
# test-main-short runs them with -j (make main-short: short-<step> for each step of MAIN_ONLY) on what the
# build step just made, writing under build/tests/main; the tests below judge what they wrote ----------------
set short [file join $root build tests main]
if {[catch {exec make -C $root --no-print-directory -s print-MAIN_ONLY} mainonly]} { set mainonly "make print-MAIN_ONLY failed: $mainonly" }
t "the main job's other steps (make main-short: $mainonly) run with -j on the build step's results, each in its short form, and succeed" {
    set pp [expr {[info exists ::env(OBRA_PATTERN_POST)] ? $::env(OBRA_PATTERN_POST) : "ss"}]
    set jobs [expr {[info exists ::env(OBRA_JOBS)] ? $::env(OBRA_JOBS) : 2}]
    file delete -force $short [file join $root build tests main.rc]
    lassign [run make -C $root --no-print-directory test-main-short TEST_PATTERN_POST=$pp JOBS=$jobs] rc out
    puts $out
    set f [file join $root build tests main.rc]
    if {![file exists $f]} { return "make test-main-short wrote no status (rc $rc)" }
    set mrc [string trim [obra::read_file $f]]
    expr {$rc == 0 && $mrc eq "0" ? "ok" : "make main-short failed (status $mrc; build/tests/main.log): [join [lsearch -all -inline [split $out \n] {*rror*}] {; }]"}
}
t "every prerequisite of make's main job (make -pq all) is run by make test: by the build step (TEST_TARGETS) or in its short form short-<step>, which ran above (tests/mainjob_check.tcl)" {
    lassign [run tclsh [file join $root tests mainjob_check.tcl]] rc out
    puts $out
    expr {$rc == 0 && [lindex [split $out \n] 0] eq "ok" ? "ok" : $out}
}
t "the main-job coverage check fails on a Makefile copy whose main job has a step with no short form (mc500 added to all), on a missing short-step stamp (short-plots), and on an unreadable Makefile" {
    set d [file join $tmp mainjob]; file delete -force $d; file mkdir $d
    set bad {}
    set mk [obra::read_file [file join $root Makefile]]
    if {[regsub -line {^(all: .*?)( ##.*)?$} $mk {\1 mc500\2} mk2] != 1} { return "no 'all:' line in the Makefile" }
    obra::write_atomic [file join $d Makefile.extra] $mk2
    lassign [run tclsh [file join $root tests mainjob_check.tcl] -makefile [file join $d Makefile.extra]] rc out
    if {$rc != 1 || ![string match "*mc500: no short form*" $out]} { lappend bad "extra step: rc=$rc $out" }
    file copy $short [file join $d stamps]
    file delete [file join $d stamps short-plots.ok]
    lassign [run tclsh [file join $root tests mainjob_check.tcl] -stamps [file join $d stamps]] rc out
    if {$rc != 1 || ![string match "*plots: short-plots did not run*" $out] || [regexp -all {: short-} $out] != 1} { lappend bad "missing stamp: rc=$rc $out" }
    obra::write_atomic [file join $d Makefile.garbled] "all: \$(error garbled)\n"
    lassign [run tclsh [file join $root tests mainjob_check.tcl] -makefile [file join $d Makefile.garbled]] rc out
    if {$rc != 2} { lappend bad "garbled Makefile: rc=$rc $out" }
    lassign [run tclsh [file join $root tests mainjob_check.tcl] -makefile [file join $d no_such_Makefile]] rc out
    if {$rc != 2} { lappend bad "missing Makefile: rc=$rc $out" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
t "planted faults are caught (make's faults step, run by short-faults above: build/tests/main/faults.txt)" {
    set f [file join $short faults.txt]; set r [file join $short faults.rc]
    if {![file exists $f] || ![file exists $r]} { return "no faults log from short-faults" }
    puts [obra::read_file $f]
    set rc [string trim [obra::read_file $r]]
    expr {$rc eq "0" ? "ok" : "a fault was not caught (faults/run.tcl exit $rc)"}
}
foreach {name file fix re} {threshold threshold.txt "make threshold-reports" "" threshold_post threshold_post.txt "make threshold-reports" ""
                            spec_pre_post spec_pre_post.txt "make post" "" latch latch_vs_nsrsa.txt "make latch-compare" {^ss\s}} {
    t "reports/$file is what make's step gives from this run's results (short form in build/tests/main[expr {$re eq "" ? "" : ", the ss rows"}])" [list apply {{short file fix re} {
        same_report reports/$file [file join $short $file] $fix $re
    }} $short $file $fix $re]
}
# the committed extra-corner check is written after make xcorners has run the MC rows (no figure from the
# committed copies); make test reads those copies (marked ^): the same figures
# the committed report against make test's copy, line by line after normalising both: ^ marks (a figure make
# test read from the committed MC rows, which make ran) and the "^ = ..." note dropped, white space folded;
# with SKIPACCESS the access-time block (a 4-sample short form in make test) left out. "ok" or the first difference
proc norm_report {f skipaccess} {
    set l {}; set skip 0
    foreach line [split [obra::read_file $f] \n] {
        if {$skipaccess && [string match "# WL-to-output access time*" $line]} { set skip 1 }
        if {!$skip && ![string match "^ = figure from the committed*" $line]} { lappend l [regsub -all {\s+} [string map {^ ""} $line] " "] }
        if {$skip && [string match "with a real strobe*" $line]} { set skip 0 }
    }
    return $l
}
proc same_norm {committed mine skipaccess fix} {
    if {![file exists $mine]} { return "no [obra::relpath $mine]" }
    if {![file exists $committed]} { return "no [obra::relpath $committed]" }
    set a [norm_report $committed $skipaccess]; set b [norm_report $mine $skipaccess]
    set i 0
    foreach la $a lb $b { incr i; if {$la ne $lb} { return "[obra::relpath $committed] differs at line $i: committed '$la', now '$lb' ($fix and commit)" } }
    return ok
}
t "reports/spec_xcorners.txt has the figures make's xcorners step gives (build/tests/main/spec_xcorners.txt, the committed MC rows marked ^ there), and freeze.tcl froze a subset" {
    set r [same_norm [file join $root reports spec_xcorners.txt] [file join $short spec_xcorners.txt] 0 "make xcorners"]
    if {$r ne "ok"} { return $r }
    set frozen [glob -nocomplain -directory [file join $short xcorners] */column_threshold_fs.txt]
    expr {[llength $frozen] == 2 ? "ok" : "freeze.tcl froze [llength $frozen] of 2 results"}
}
# ---- the results make test holds (make held -> reports/held; flow/hold.tcl copies them in the build step)
t "make test held exactly the results make print-HELD lists: each from reports/held (no other file there), each copy in build/ marked held; make held froze a subset (short form)" {
    lassign [run make -s --no-print-directory -C $root print-HELD] rc out
    if {$rc || [llength $out] < 10} { return "make print-HELD: rc=$rc '$out'" }
    set bad {}
    set want {}
    foreach f $out {
        if {![regexp {^build/(results|results_post|results_v2|xcheck)/[^/]+\.txt$} $f]} { lappend bad "held entry $f is not a result"; continue }
        lappend want [string map {build/ reports/held/} $f]
        set b [file join $root $f]
        if {![file exists $b]} { lappend bad "$f missing"; continue }
        set l [split [obra::read_file $b] \n]
        if {![string match "# held: copied from reports/held/* by flow/hold.tcl*" [lindex $l 1]]} { lappend bad "$f is not the held copy (build step without HOLD=1?)" }
    }
    set have [lsort [lmap g [glob -nocomplain -directory [file join $root reports held] */*] {obra::relpath $g}]]
    if {$have ne [lsort $want]} { lappend bad "reports/held holds [llength $have] files, make print-HELD names [llength $want] (extra or missing: [lmap x [concat $have $want] {expr {$x in $have && $x in $want ? [continue] : $x}}])" }
    set frozen [glob -nocomplain -directory [file join $short held] */column_threshold_tt.txt]
    if {[llength $frozen] != 2} { lappend bad "freeze.tcl -by held froze [llength $frozen] of 2 results" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
t "flow/hold.tcl copies a held result as it is and stops with one line, writing nothing, on one that is stale (a source's md5 changed), missing, not written by freeze.tcl -by held, or made for another result" {
    set d [file join $tmp hold]; file delete -force $d; file mkdir $d
    set src [file join $root reports held results_post column_threshold_mc_ss.txt]
    set out [file join $root build results_post column_threshold_mc_ss.txt]
    set t [obra::read_file $src]
    set bad {}
    # the unaltered copy passes: written again over the build step's own copy, with the same text (its
    # time stamp put back, so that no later make sees it as new)
    set keep [obra::read_file $out]; set mt [file mtime $out]
    lassign [run tclsh [file join $root flow hold.tcl] $src $out] rc msg
    if {$rc || [obra::read_file $out] ne $keep} { lappend bad "unaltered: rc=$rc $msg" }
    file mtime $out $mt
    # each broken copy, aimed at the same result: stops for its own reason, leaves the result as it was
    set cases [list stale {*stale*cells/nsrsa/nsrsa.spice changed*} [regsub -line {^(# input cells/nsrsa/nsrsa.spice) \S+$} $t {\1 0123456789abcdef0123456789abcdef}] \
                    notfreeze {*not a held result*} [regsub -line {^# committed by flow/freeze\.tcl.*$} $t {# copied by hand}] \
                    nosource {*names no source*} [regsub -all -line {^# input .*\n} $t ""]]
    foreach {what why text} $cases {
        if {$text eq $t} { lappend bad "$what: the case changed nothing"; continue }
        set f [file join $d $what.txt]; obra::write_atomic $f $text
        lassign [run tclsh [file join $root flow hold.tcl] $f $out] rc msg
        if {$rc != 2 || [obra::read_file $out] ne $keep || ![string match $why $msg] || [llength [split [string trim $msg] \n]] != 1} { lappend bad "$what: rc=$rc '$msg'" }
        file mtime $out $mt
    }
    lassign [run tclsh [file join $root flow hold.tcl] [file join $d none.txt] [file join $d none_out.txt]] rc msg
    if {$rc != 2 || [file exists [file join $d none_out.txt]] || ![string match "*missing*" $msg]} { lappend bad "missing: rc=$rc $msg" }
    lassign [run tclsh [file join $root flow hold.tcl] $src [file join $d other.txt]] rc msg
    if {$rc != 2 || [file exists [file join $d other.txt]] || ![string match "*was made as*" $msg]} { lappend bad "other result: rc=$rc $msg" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
t "a held result is held only in make test: with HOLD=1 make takes it from reports/held (flow/hold.tcl), without it (make) runs its bench" {
    set bad {}
    foreach {f runner} {build/results_post/column_threshold_mc_ss.txt flow/bench.tcl build/xcheck/xcheck_lib_pins_tt.txt flow/xcheck.tcl build/results/array_pattern_tt.txt flow/bench.tcl} {
        lassign [run make -n -B --no-print-directory -C $root HOLD=1 $f] rc out
        if {$rc || ![string match "*flow/hold.tcl reports/held/[string range $f 6 end] $f*" $out] || [string match "*$runner*-out $f*" $out]} { lappend bad "HOLD=1 $f: rc=$rc [string range $out 0 200]" }
        lassign [run make -n -B --no-print-directory -C $root $f] rc out
        if {$rc || [string match "*flow/hold.tcl*" $out] || ![string match "*$runner*-out $f*" $out]} { lappend bad "make $f: rc=$rc [string range $out end-200 end]" }
    }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
# ---- CI simulates what it judges (issue 47): the short form of every held result, run in the build step, judged
source [file join $root tests held_short_tests.tcl]
t "reports/summary.txt is what make's summary step gives from this run's reports (build/tests/main/summary.txt; the access-time block, a 4-sample short form here, left out on both sides)" {
    set r [same_norm [file join $root reports summary.txt] [file join $short summary.txt] 1 "make"]
    if {$r ne "ok"} { return $r }
    set acc [lsearch -all -regexp [split [obra::read_file [file join $short access_3sigma.txt]] \n] {^(tt|ss|ff)\s}]
    expr {[llength $acc] == 3 ? "ok" : "access report (short form) has [llength $acc] corner rows of 3"}
}
t "the normalised report comparison fails on a copy of the summary with one figure changed (a spec row, a fault line), and of the extra-corner check with one figure changed; it passes on a copy with ^ marks added and on one whose access block alone differs" {
    set d [file join $tmp norm]; file delete -force $d; file mkdir $d
    set sum [obra::read_file [file join $root reports summary.txt]]
    set xc [obra::read_file [file join $root reports spec_xcorners.txt]]
    set bad {}
    set cases {}
    # a spec row's figure: the first "mV" figure of the threshold row, 0.001 larger in its last digit
    if {![regexp -line {^(threshold +\|[^|]*\|[^|]*\| )([0-9]+)(\.[0-9]+)} $sum all pre ip fp]} { return "no threshold row in reports/summary.txt" }
    lappend cases summary_row 1 fail [string map [list $all "$pre[expr {$ip + 1}]$fp"] $sum]
    if {![regexp -line {^(swap_reset_polarity: .*) -> caught$} $sum all fl]} { return "no swap_reset_polarity line in reports/summary.txt" }
    lappend cases summary_fault 1 fail [string map [list $all "$fl -> NOT caught"] $sum]
    if {![regexp -line {^(tt +[0-9]+ +[0-9]+ \| +)([0-9]+)} $sum all pre v]} { return "no tt row of the access block in reports/summary.txt" }
    lappend cases summary_access 1 pass [string map [list $all "$pre[expr {$v + 7}]"] $sum]
    if {![regexp -line {^(threshold +\|[^|]*\|[^|]*\| )([0-9]+)(\.[0-9]+)} $xc all pre ip fp]} { return "no threshold row in reports/spec_xcorners.txt" }
    lappend cases xc_row 0 fail [string map [list $all "$pre[expr {$ip + 1}]$fp"] $xc]
    lappend cases xc_marks 0 pass [string map [list $all "$all^"] $xc]
    foreach {name skip want text} $cases {
        set f [file join $d $name.txt]; obra::write_atomic $f $text
        set committed [file join $root reports [expr {[string match summary* $name] ? "summary.txt" : "spec_xcorners.txt"}]]
        set r [same_norm $committed $f $skip "-"]
        if {($want eq "pass") != ($r eq "ok")} { lappend bad "$name: want $want, got '$r'" }
    }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
t "make's plots step wrote every plot (butterfly read/hold and N-curve at tt/ss/ff, the array16 render) in its short form" {
    set want {}
    foreach c {tt ss ff} { lappend want butterfly_read_$c.png butterfly_hold_$c.png ncurve_$c.png }
    lappend want array16.png
    set miss {}
    foreach w $want { if {![file exists [file join $short plots $w]] || [file size [file join $short plots $w]] == 0} { lappend miss $w } }
    expr {[llength $miss] ? "missing: [join $miss {, }]" : "ok"}
}
# ---- the committed views are what make views writes from this run's results: tests/views_regen.tcl ----
source [file join $root tests views_regen.tcl]
t "views written by make's views step from this run's results (short form into build/tests/main/views: LEF of every laid-out cell, Liberty tt/ss/ff, xschem symbols, datasheet) equal the committed views/ (written by hand: [join $views_hand {, }])" { views_test_regen $tmp [file join $short views] }
t "the views comparison fails on an altered copy of the views (lef/array16.lef with RSTB's antenna gate area changed, a stray lef/extra.lef, sym/nsrsa.sym removed)" { views_test_altered $tmp }
t "view writers stop with one line (exit 2) and leave the view as it was when an input is missing: LEF (nsrsa and a cell without a layout), datasheet (the results without column_threshold_mc_ss: no MISSING rows)" { views_test_refuse $tmp }
t "the main job's readers stop on a missing input and write nothing: summary (no faults log), threshold report (a result missing), access report (a corner missing)" {
    set d [file join $tmp readers]; file delete -force $d; file mkdir $d
    set bad {}
    lassign [run tclsh [file join $root flow summary.tcl] -reports $short -faults [file join $d no_faults.txt] -out [file join $d summary.txt]] rc out
    if {$rc != 2 || [file exists [file join $d summary.txt]] || [llength [split [string trim $out] \n]] != 1} { lappend bad "summary: rc=$rc $out" }
    obra::write_atomic [file join $d faults_garbled.txt] "swap_reset_polarity: something -> caught (1.0 s)\ngarbage line\n"
    lassign [run tclsh [file join $root flow summary.tcl] -reports $short -faults [file join $d faults_garbled.txt] -out [file join $d summary.txt]] rc out
    if {$rc != 2 || [file exists [file join $d summary.txt]] || ![string match "*unparsed line 'garbage line'*" $out]} { lappend bad "summary, garbled faults log: rc=$rc $out" }
    set res [file join $d results]; file mkdir $res
    foreach g [glob -directory [file join $root build results] column_threshold_*.txt nsrsa_threshold_*.txt] { file copy $g $res }
    file delete [file join $res nsrsa_threshold_ss.txt]
    lassign [run tclsh [file join $root flow threshold_report.tcl] $res [file join $d thr.txt] {tt ss ff}] rc out
    if {$rc != 2 || [file exists [file join $d thr.txt]]} { lappend bad "threshold report: rc=$rc $out" }
    set acc [file join $d acc]; file mkdir $acc
    foreach c {tt ff} { file copy [file join $short results column_read_mc_$c.txt] $acc }
    lassign [run tclsh [file join $root flow access_report.tcl] $acc [file join $d acc.txt]] rc out
    if {$rc != 2 || [file exists [file join $d acc.txt]]} { lappend bad "access report: rc=$rc $out" }
    expr {[llength $bad] ? [join $bad "; "] : "ok"}
}
t "every item on the list of what is not yet met still fails its check, run now after the faults (flow/notmet.tcl items); the list as it stands" {
    lassign [run tclsh [file join $root flow notmet.tcl] items] rc out
    puts $out
    lassign [run tclsh [file join $root flow notmet.tcl] show] rc2 out2
    puts $out2
    expr {$rc == 0 && $rc2 == 0 ? "ok" : "an item's check passes or is broken: [join [lsearch -all -inline [split $out \n] *ERROR*] {; }]"}
}
t "time of each step (information for the CI budget; seconds per job from the results)" {
    lassign [run tclsh [file join $root flow time_report.tcl] [file join $root build time_report.txt]] rc out
    puts $out
    expr {$rc == 0 ? "ok" : $out}
}
# ---- 8T bitcell (issue 14): the read port (its DRC/LVS/PEX are in the per-cell loop above) -------
foreach {sub what} {results schematic results_post extracted} {
    t "bitcell8t read port: read current at ss > 10x the RBL leakage of 127 unselected cells (worst data) at ff_hot, $what" [list apply {{root sub} {
        lassign [run tclsh [file join $root flow bitcell8t_check.tcl] [file join $root build $sub]] rc out
        expr {$rc == 0 && [string trim $out] eq "ok" ? "ok" : $out}
    }} $root $sub]
    t "bitcell8t read does not disturb the core, $what: hold SNM with RWL high = with RWL low (within 1 mV), Q/QB move < 5 mV while RWL is high, every corner" [list apply {{root sub} {
        set bad {}
        foreach c {tt ss ff fs sf ss_cold ff_hot} {
            set f [file join $root build $sub bitcell8t_disturb_$c.txt]
            if {![file exists $f]} { lappend bad "no $f"; continue }
            set st [obra::stale_inputs $f]
            if {$st ne ""} { lappend bad "stale $f: $st"; continue }
            set r [obra::read_results $f]
            if {abs([dict get $r snm_rwl_delta_mv]) > 1.0 || [dict get $r dq_high_mv] >= 5.0} {
                lappend bad "$c: snm delta [dict get $r snm_rwl_delta_mv] mV, dq_high [dict get $r dq_high_mv] mV"
            }
        }
        expr {[llength $bad] ? [join $bad "; "] : "ok"}
    }} $root $sub]
}
# ---- Liberty complete for a column (issue 12 item 5): the protocol checks fire in a tiny top --------
t "Liberty protocol checks in a tiny top (OpenSTA report_checks, every corner): MET with the protocol kept; VIOLATED with RSTB after WL0, RSTB 0.5 ns before WL15, PCB 50 ps before WL0, RSTB 6 ns after RST" {
    lassign [run tclsh [file join $root tests lib_check.tcl] -report] rc out
    puts [join [lsearch -all -inline [split $out \n] "* tiny top: *"] \n]
    expr {$rc == 0 && [lindex [split [string trim $out] \n] end] eq "ok" ? "ok" : $out}
}
# ---- 8T column (issue 14, item 3): the nsrsa on RBL; its spec rows 8t_* are held above (tt/ss/ff,
# pre and post, the MC at tt); make 8t-col holds them at the extra corners (the extra-corner check
# above skips the 8t benches: make test runs them at tt/ss/ff only) -----------------------------------
foreach {sub what} {results schematic results_post extracted} {
    t "8T column bench did what it measures, $what, tt/ss/ff: the write of the opposite data held (write_ok), the read of 0 flipped QB inside the window (read0_ok)" [list apply {{root sub} {
        set bad {}
        foreach c {tt ss ff} {
            set f [file join $root build $sub column8t_threshold_$c.txt]
            if {![file exists $f]} { lappend bad "no $f"; continue }
            set r [obra::read_results $f]
            foreach k {write_ok read0_ok} {
                if {![dict exists $r $k] || [dict get $r $k] != 1} { lappend bad "$c: $k [expr {[dict exists $r $k] ? [dict get $r $k] : "missing"}]" }
            }
        }
        expr {[llength $bad] ? [join $bad "; "] : "ok"}
    }} $root $sub]
}
# ---- latch SA with a real strobe (issue 13 item 4): the strobe cell sastrobe sized for the weakest cell at ss ----
t "latch SA strobed by sastrobe at ss (extracted cells, the strobe's schematic): the weakest cell's BL-BLB differential at the strobe, and 15 % of the strobe delay before it, exceed the latch's 3-sigma offset (40-sample MC); both reads decided right" {
    lassign [run tclsh [file join $root flow latch_strobe_check.tcl] [file join $root build results_post] ss] rc out
    if {$rc == 0 && [string trim $out] eq "ok"} {
        set w [obra::read_results [file join $root build results_post column_strobe_weak_ss.txt]]
        set o [obra::read_results [file join $root build results_post latchsa_offset_mc_ss.txt]]
        puts [format "      ss: t_sae %.0f ps, dv at strobe %.1f mV, 15 %% early %.1f mV, latch 3-sigma offset %.1f mV (sigma %.1f mV)" \
            [dict get $w t_sae_ps] [dict get $w dv_sae_mv] [dict get $w dv_marg_mv] [dict get $o off_3s_mv] [dict get $o off_sigma_mv]]
    }
    expr {$rc == 0 && [string trim $out] eq "ok" ? "ok" : $out}
}
# ---- the committed reports make test used to rewrite, held against this run's copies under build/tests
# (make reports writes them; no run date or time in them): every line
foreach {what name} {drc drc.txt lvs lvs.txt area areas.txt} {
    t "reports/$name is what this run's $what reports give (every line)" [list apply {{root tmp what name lcells} {
        set mine [file join $tmp $name]; file delete $mine
        run tclsh [file join $root flow layout_report.tcl] $what -out $mine {*}$lcells
        same_report reports/$name $mine "make reports"
    }} $root $tmp $what $name $lcells]
}
t "reports/bitcell8t.txt is what this run's 8T results give" {
    set mine [file join $tmp bitcell8t.txt]
    lassign [run tclsh [file join $root flow bitcell8t_report.tcl] $mine] rc out
    if {$rc} { return "bitcell8t_report.tcl: $out" }
    same_report reports/bitcell8t.txt $mine "make reports (or make 8t)"
}
# the generated sources make test's build step takes as they are (make -o): each generator run from a copy
# under build/tests (it writes beside itself) gives the committed file
foreach {gen file} {cells/array16/gen_array16.tcl cells/array16/array16.spice benches/gen_array_pattern.tcl benches/array_pattern.cir} {
    t "$file is what $gen writes" [list apply {{root tmp gen file} {
        set d [file join $tmp gen [file dirname $gen]]; file delete -force $d; file mkdir $d
        file copy [file join $root $gen] $d
        lassign [run tclsh [file join $d [file tail $gen]]] rc out
        if {$rc} { return "$gen failed: $out" }
        same_report $file [file join $d [file tail $file]] "tclsh $gen"
    }} $root $tmp $gen $file]
}
# last: make test only judges; it writes under build/ only (git-ignored) and changes no tracked file
t "make test left the checkout as it found it: git status --porcelain in the project root is empty (no tracked file changed, nothing untracked outside .gitignore)" {
    if {[auto_execok git] eq ""} { return "git not on PATH: cannot tell whether make test left the checkout clean" }
    lassign [run git -C $root rev-parse --show-toplevel] rc top
    if {$rc} { return "the project root $root is not a git checkout: cannot tell whether make test left it clean (git: [string trim $top])" }
    if {[file normalize [string trim $top]] ne [file normalize $root]} { return "the project root $root is not the top of its git checkout ([string trim $top]): cannot tell" }
    if {[catch {exec -ignorestderr git -C $root status --porcelain} st]} { return "git status failed: $st" }
    set st [string trimright $st]
    if {$st ne ""} { puts $st }
    expr {$st eq "" ? "ok" : "git status --porcelain lists [llength [split $st \n]] path(s) (above; a report belongs in make reports, a scratch file under build/): [join [split $st \n] {; }]"}
}
if {[llength $missed]} { puts "[llength $missed] listed miss(es), not met and on spec/notmet.tcl: [join $missed {, }]" }
puts "$pass passed, $fail failed"
exit [expr {$fail ? 1 : 0}]
