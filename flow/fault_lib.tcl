# fault_lib.tcl -- helpers for the planted layout faults (faults/nsrsa_*.tcl).
# A layout fault is a copy of the real layout build/CELL/CELL.mag, edited by a Magic Tcl script
# (paint / erase) and written as build/faults/NAME/CELL.{mag,gds}; the check under test then runs
# on that copy (tclsh flow/layout.tcl drc|lvs|pex CELL -dir build/faults/NAME, flow/guardring.tcl
# CELL GDS, flow/bench.tcl ... -netlist FILE). Exit convention of a fault script:
#   0 the check FAILED on the fault (caught), 1 the check passed (fault missed), 3 setup error.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval obra { variable fault_t0 [clock milliseconds] }

# build/faults/NAME, made afresh (an earlier run's files removed); returns it
proc obra::fault_dir {name} {
    set dir [file join $obra::root build faults $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}
# The version-2 amplifier's fault copy (issue 49): NET (a patched copy of cells/nsrsa2/nsrsa2.spice) written to the
# fault's fresh folder as nsrsa2.spice, and its wiring estimate from today's extraction (flow/wire_est.tcl: subckt
# nsrsa, as the v2 stage makes it); returns {DIR ESTIMATE}. A missing extraction or a failing estimate is a setup error.
proc obra::v2_fault_copy {name net} {
    set dir [obra::fault_dir $name]
    set bad [file join $dir nsrsa2.spice]
    obra::write_atomic $bad $net
    set pex [file join $obra::root build nsrsa nsrsa_pex.spice]
    if {![file exists $pex]} { obra::fault_setup_error $name "[obra::relpath $pex] missing (the extraction the estimate is made from)" }
    set est [file join $dir nsrsa2_est.spice]
    if {[catch {exec tclsh [file join $obra::root flow wire_est.tcl] $bad nsrsa2 $pex $est} e]} { obra::fault_setup_error $name "wire_est.tcl: $e" }
    list $dir $est
}
# A copy of the project's sources (every top-level entry but build/ and .git) made afresh in DEST, for a
# test that plants a list, a failing target or a failing tool in a copy of the tree, never in the
# product (tests/run.tcl, tests/checker.tcl, tests/toolfail.tcl); returns DEST
proc obra::tree_copy {dest} {
    file delete -force $dest; file mkdir $dest
    foreach f [glob -nocomplain -tails -directory $obra::root * .*] {
        if {$f in {. .. build .git}} continue
        file copy [file join $obra::root $f] $dest
    }
    return $dest
}
# one result line, then exit with CODE
proc obra::fault_done {name code msg} {
    variable fault_t0
    set dt [format %.1f [expr {([clock milliseconds] - $fault_t0)/1000.0}]]
    set tag [dict get {0 caught 1 "NOT caught" 3 SETUP-ERROR} $code]
    puts "$name: $msg -> $tag ($dt s)"
    exit $code
}
proc obra::fault_setup_error {name msg} { obra::fault_done $name 3 "FAULT-SETUP-ERROR: $msg" }
# A just-inside twin (a copy one step inside the limit a fault crosses, run by the same check, which
# must PASS on it): one result line, then exit 0 when it passed as it must, 1 when the check failed it.
proc obra::twin_done {name passed msg} {
    variable fault_t0
    set dt [format %.1f [expr {([clock milliseconds] - $fault_t0)/1000.0}]]
    puts "$name: $msg -> [expr {$passed ? "passes, as it must" : "FAILS, but must pass"}] ($dt s)"
    exit [expr {$passed ? 0 : 1}]
}

# The saved layout build/CELL/CELL.mag, made here when missing ('make faults' does not depend
# on the layouts). Returns its path.
proc obra::fault_src {name cell} {
    variable root
    set src [file join $root build $cell $cell.mag]
    if {![file exists $src] && [catch {exec tclsh [file join $root flow layout.tcl] gds $cell 2>@1} err]} {
        obra::fault_setup_error $name "could not make $src: [lindex [split $err \n] end]"
    }
    if {![file exists $src]} { obra::fault_setup_error $name "$src missing (run: tclsh flow/layout.tcl gds $cell)" }
    return $src
}

# Rectangle {x1 y1 x2 y2} in microns of the metal1 pin label LABEL in the saved layout of CELL.
proc obra::pin_rect {name cell label} {
    set mag [obra::fault_src $name $cell]
    set t [obra::read_file $mag]
    regexp -line {^magscale (\d+) (\d+)} $t -> a b
    set s [expr {0.01*$a/$b}]
    if {![regexp -line "^rlabel metal1 (-?\\d+) (-?\\d+) (-?\\d+) (-?\\d+) \\d+ $label\$" $t -> x1 y1 x2 y2]} {
        obra::fault_setup_error $name "no $label pin label in $mag"
    }
    return [lmap v [list $x1 $y1 $x2 $y2] {expr {$v*$s}}]
}

# Make build/faults/NAME/CELL.{mag,gds}: the saved layout of CELL with EDIT (Magic Tcl, microns,
# run with the copy loaded as the edit cell) applied. Returns the folder.
proc obra::fault_copy {name cell edit} {
    variable root
    set src [obra::fault_src $name $cell]
    set dir [obra::fault_dir $name]
    file copy $src [file join $dir $cell.mag]
    set rc [file join [obra::pdk_root] ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set script [file join $dir fault_edit.tcl]
    obra::write_atomic $script "cd [list $dir]
load $cell
select top cell
$edit
select clear
save $cell
gds write $cell.gds
puts FAULT_EDIT_DONE
quit -noprompt
"
    set log [file join $dir fault_edit.log]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null >& $log} err]} {
        obra::fault_setup_error $name "magic failed on the edit: [lindex [split $err \n] 0] (log $log)"
    }
    set t [obra::read_file $log]
    if {![string match *FAULT_EDIT_DONE* $t] || ![file exists [file join $dir $cell.gds]]} {
        obra::fault_setup_error $name "the Magic edit did not finish (log $log)"
    }
    return $dir
}

# The gap (microns, "%.3f") between the LAYER/DATATYPE polygon holding point P1 {x y} and the one
# holding P2 in the GDS file GDS (flow/gap.py, KLayout Python: the layer merged over the hierarchy).
# A planted spacing fault states with it the gap its edit really produced; setup error when the
# measure fails (a point on no shape, both points in one polygon, no PYTHON_EXE).
proc obra::fault_gap {name gds layer datatype p1 p2} {
    variable root
    if {![info exists ::env(PYTHON_EXE)]} { obra::fault_setup_error $name "PYTHON_EXE is not set (the kit tools' python with klayout)" }
    lassign [obra::run $::env(PYTHON_EXE) [file join $root flow gap.py] $gds $layer $datatype {*}$p1 {*}$p2] code out
    if {$code != 0 || ![regexp -line {^gap ([0-9.]+)$} $out -> g]} {
        obra::fault_setup_error $name "gap measure in [file tail $gds] failed: [lindex [split [string trim $out] \n] end]"
    }
    return [format %.3f $g]
}

# A faulty copy of a committed text file: regsub RE -> SUB (-all when ALL) on SRC must replace
# exactly WANT times (else a setup error), the result goes to build/faults/NAME/<tail of SRC>;
# returns that path.
proc obra::fault_edit {name src re sub want {all 0}} {
    variable root
    set t [obra::read_file $src]
    set n [if {$all} { regsub -all -line $re $t $sub t } else { regsub -line $re $t $sub t }]
    if {$n != $want} { obra::fault_setup_error $name "$re: $n matches in [obra::relpath $src] (want $want)" }
    set dir [file join $root build faults $name]
    file mkdir $dir
    set out [file join $dir [file tail $src]]
    obra::write_atomic $out $t
    return $out
}

# A copy of every committed Liberty view in build/faults/NAME/ (a fault then edits one of them);
# returns the folder.
proc obra::fault_lib_copy {name} {
    variable root
    set dir [obra::fault_dir $name]
    set libs [glob -nocomplain [file join $root views lib *.lib]]
    if {![llength $libs]} { obra::fault_setup_error $name "no views/lib/*.lib (run: tclsh flow/liberty.tcl)" }
    foreach f $libs { file copy $f $dir }
    return $dir
}

# Run a flow script (tclsh); returns {exitcode output}. Exit code 2 of a flow script = its setup
# error: the fault script reports it as such.
proc obra::fault_run {name args} {
    variable root
    lassign [obra::run tclsh {*}$args] code out
    # 99: tclsh could not run at all
    if {$code == 99} { obra::fault_setup_error $name "[lindex $args 0]: [lindex [split $out \n] 0]" }
    if {$code >= 2} { obra::fault_setup_error $name "[file tail [lindex $args 0]] exit $code: [lindex [split $out \n] end]" }
    return [list $code $out]
}

# "key value" lines of a report file -> dict (comment lines skipped)
proc obra::fault_report {f} {
    set d [dict create]
    foreach line [split [obra::read_file $f] \n] {
        if {[string match #* $line] || [llength $line] < 2} continue
        dict set d [lrange $line 0 end-1] [lindex $line end]
    }
    return $d
}

# A schematic fault of the NSR-SA held against the spec table: NET (the faulty nsrsa netlist text)
# is written to build/faults/NAME/nsrsa.spice; the good results are copied to results/ there and
# each run {BENCH CORNER ARGS...} of flow/bench.tcl on the faulty netlist overwrites
# results/BENCH_CORNER.txt; spec/check.tcl must then FAIL row ROW. Exits like fault_done.
proc obra::spec_fault {name net runs row {checkargs {}}} {
    variable root
    set dir [obra::fault_dir $name]
    set bad [file join $dir nsrsa.spice]
    obra::write_atomic $bad $net
    set res [file join $dir results]
    file mkdir $res
    foreach g [glob -nocomplain [file join $root build results *.txt]] { file copy -force $g $res }
    # the faulty amplifier with the other cells' schematics (the column benches need them all)
    set nets [list $bad]
    foreach c {bitcell precharge wdrv latchsa} { lappend nets [file join $root cells $c $c.spice] }
    foreach run $runs {
        set args [lassign $run bench corner]
        if {[catch {exec tclsh [file join $root flow bench.tcl] $bench $corner -netlist [join $nets ,] -tag $name \
                {*}$args -out [file join $res ${bench}_$corner.txt]} e]} {
            obra::fault_setup_error $name $e
        }
    }
    set rc [catch {exec tclsh [file join $root spec check.tcl] -results $res -title "fault $name" \
        -out [file join $dir spec.txt] {*}$checkargs} out]
    set line [lsearch -inline -regexp [split $out \n] "^$row\\s"]
    obra::fault_done $name [expr {$rc && [string match *FAIL $line] ? 0 : 1}] "spec row: $line"
}

# ================================================================ LVS faults on a copy (section added
# for faults/*_port_swap.tcl, nsrsa_lvs_tol*.tcl and nsrsa_lvs_netgen_only.tcl)
# obra::lvs_verdict (the judge of an lvs.txt) lives in signoff_lib.tcl.
source [file join [file dirname [file normalize [info script]]] signoff_lib.tcl]
source [file join [file dirname [file normalize [info script]]] netlist_lib.tcl]   ;# obra::spice_lines, spice_tokens

# build/faults/NAME/CELL.{mag,gds}: the saved layout of CELL copied unchanged (made by
# tclsh flow/layout.tcl gds CELL when missing). Returns the folder.
proc obra::fault_copy_plain {name cell} {
    variable root
    set mag [obra::fault_src $name $cell]
    set gds [file rootname $mag].gds
    if {![file exists $gds]} { obra::fault_setup_error $name "[obra::relpath $gds] missing (run: tclsh flow/layout.tcl gds $cell)" }
    set dir [obra::fault_dir $name]
    file copy $mag $gds $dir
    return $dir
}

# DIR/CELL.spice: cells/CELL/CELL.spice with ports A and B swapped on the .subckt CELL line (with
# its continuation lines) and nowhere else. The .subckt CELL line must occur once and hold A and B
# once each, else a setup error; the ports read back from the copy must be the swapped list.
proc obra::fault_swap_ports {name cell a b dir} {
    variable root
    set src [file join $root cells $cell $cell.spice]
    if {![file exists $src]} { obra::fault_setup_error $name "[obra::relpath $src] missing" }
    foreach p [list $a $b] {
        if {![regexp {^[A-Za-z0-9_]+$} $p]} { obra::fault_setup_error $name "port name '$p' is not a plain name" }
    }
    set t [obra::read_file $src]
    set hits [regexp -all -inline -indices -nocase "(?n)^\\.subckt\[ \t\]+$cell\[ \t\]\[^\n\]*(?:\n\\+\[^\n\]*)*" $t]
    if {[llength $hits] != 1} { obra::fault_setup_error $name "[llength $hits] '.subckt $cell' lines in [obra::relpath $src] (want 1)" }
    lassign [lindex $hits 0] i j
    set head [string range $t $i $j]
    set tmp \x01
    set na [regsub -all "(^|\\s)${a}(?=\\s|\$)" $head "\\1$tmp" head]
    set nb [regsub -all "(^|\\s)${b}(?=\\s|\$)" $head "\\1$a" head]
    regsub -all $tmp $head $b head
    if {$na != 1 || $nb != 1} {
        obra::fault_setup_error $name "the .subckt $cell line of [obra::relpath $src] holds $a $na times and $b $nb times (want 1 each)"
    }
    set out [file join $dir $cell.spice]
    obra::write_atomic $out "[string range $t 0 [expr {$i-1}]]$head[string range $t [expr {$j+1}] end]"
    set old [obra::subckt_ports $src $cell]
    set want [lmap p $old {expr {$p eq $a ? $b : ($p eq $b ? $a : $p)}}]
    set got [obra::subckt_ports $out $cell]
    if {$got ne $want} { obra::fault_setup_error $name "the copy's ports {$got} are not the swapped list {$want}" }
    return $out
}

# Run the LVS step on the copy DIR of CELL (flow/layout.tcl lvs CELL -dir DIR; exit 2 = setup
# error) and read DIR/lvs.txt -> dict: netgen klayout property_errors lvs_ports (the report's
# lines), verdict (obra::lvs_verdict, its " in FILE" left off), portline (the line the step
# printed about the port order, "" when none), props (netgen's "(delta=" lines, blanks squeezed).
proc obra::fault_lvs {name cell dir} {
    variable root
    lassign [obra::fault_run $name [file join $root flow layout.tcl] lvs $cell -dir $dir] code out
    set rep [file join $dir lvs.txt]
    if {![file exists $rep]} { obra::fault_setup_error $name "the LVS step (exit $code) wrote no [obra::relpath $rep]" }
    set r [obra::fault_report $rep]
    set d [dict create]
    foreach k {lvs_netgen lvs_klayout property_errors lvs_ports} {
        if {![dict exists $r [list $cell $k]]} { obra::fault_setup_error $name "no '$cell $k' line in [obra::relpath $rep]" }
        dict set d [string map {lvs_netgen netgen lvs_klayout klayout} $k] [dict get $r [list $cell $k]]
    }
    set v [obra::lvs_verdict $rep]
    set suffix " in [obra::relpath $rep]"
    if {[string range $v end-[expr {[string length $suffix]-1}] end] eq $suffix} { set v [string range $v 0 end-[string length $suffix]] }
    dict set d verdict $v
    set pl ""
    foreach line [split $out \n] {
        if {[string match "lvs $cell: *" $line] && ![string match "lvs $cell: netgen *" $line]} { set pl [string range $line [string length "lvs $cell: "] end]; break }
    }
    dict set d portline $pl
    set props {}
    set nout [file join $dir netgen.out]
    if {[file exists $nout]} {
        foreach l [regexp -all -inline -line {^.*\(delta=.*$} [obra::read_file $nout]] { lappend props [string trim [regsub -all {\s+} $l { }]] }
    }
    dict set d props $props
    return $d
}

# A port-swap fault: the saved layout of CELL copied unchanged to build/faults/NAME/, its schematic
# copied there with ports A and B swapped on the .subckt line, and the LVS step run on the copy.
# netgen and KLayout pair the top-level pins by name, so both are expected to match; only the
# port-order comparison can see it. Caught when lvs.txt says lvs_ports mismatch, obra::lvs_verdict
# is not ok and the line the step printed names both ports. Exits like fault_done.
proc obra::port_swap_fault {name cell a b} {
    set dir [obra::fault_copy_plain $name $cell]
    obra::fault_swap_ports $name $cell $a $b $dir
    set d [obra::fault_lvs $name $cell $dir]
    set pl [dict get $d portline]
    set named [expr {[regexp "\\m$a\\M" $pl] && [regexp "\\m$b\\M" $pl]}]
    set msg "$a and $b swapped on the .subckt line of the schematic copy; LVS of the copy: netgen [dict get $d netgen], klayout [dict get $d klayout], property errors [dict get $d property_errors], lvs_ports [dict get $d lvs_ports] ([expr {$pl eq "" ? "no port-order line printed" : $pl}]); verdict: [dict get $d verdict]"
    obra::fault_done $name [expr {[dict get $d lvs_ports] eq "mismatch" && [dict get $d verdict] ne "ok" && $named ? 0 : 1}] $msg
}

# A length in microns from a SPICE value (0.7u, 1u, 700n, 7e-07 in metres): "" when unreadable.
proc obra::fault_um {v} {
    if {[regexp -nocase {^([-+0-9.eE]+)(u|n|m)?$} $v -> x s] && [string is double -strict $x]} {
        return [expr {$x * [dict get {"" 1e6 u 1.0 n 1e-3 m 1e3} [string tolower $s]]}]
    }
    return ""
}
# The MOS devices (kit models sg13_*_nmos/pmos) of subckt CELL in FILE -> dict KEY -> list of {w l}
# (microns; -1 when unreadable), KEY = "model gate bulk {drain/source sorted}" (netgen and KLayout
# permute drain and source).
proc obra::fault_mos {file cell} {
    set d [dict create]; set in 0
    foreach l [obra::spice_lines [obra::read_file $file]] {
        set toks [obra::spice_tokens [lindex $l 1]]
        set k0 [string tolower [lindex $toks 0]]
        if {$k0 eq ".subckt"} { set in [expr {[lindex $toks 1] eq $cell}]; continue }
        if {$k0 eq ".ends"} { set in 0; continue }
        if {!$in || ![regexp -nocase {^x} $k0]} continue
        set model ""; set nodes {}; set par [dict create]
        foreach tk [lrange $toks 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $tk -> pk pv]} { dict set par [string tolower $pk] $pv } elseif {![dict size $par]} { lappend nodes $tk }
        }
        set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
        if {![regexp -nocase {^sg13_(lv|hv)_(n|p)mos$} $model] || [llength $nodes] != 4} continue
        lassign $nodes dr g s b
        set w [expr {[dict exists $par w] ? [obra::fault_um [dict get $par w]] : ""}]
        set l [expr {[dict exists $par l] ? [obra::fault_um [dict get $par l]] : ""}]
        # an unreadable or missing size counts as -1 (it then differs from any drawn size)
        if {$w eq ""} { set w -1 }
        if {$l eq ""} { set l -1 }
        dict lappend d [list [string tolower $model] $g $b [lsort [list $dr $s]]] [list $w $l]
    }
    return $d
}
# The MOS devices that differ between the schematic SCH and the extracted layout LAY of CELL: a list
# of {KEY {w l schematic} {w l layout}} ({} on the side without the device). Devices of one KEY are
# paired in order of W, then L.
proc obra::fault_mos_changes {sch lay cell} {
    set a [obra::fault_mos $sch $cell]; set b [obra::fault_mos $lay $cell]
    set out {}
    foreach k [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        set la [expr {[dict exists $a $k] ? [lsort -real -index 1 [lsort -real -index 0 [dict get $a $k]]] : {}}]
        set lb [expr {[dict exists $b $k] ? [lsort -real -index 1 [lsort -real -index 0 [dict get $b $k]]] : {}}]
        for {set i 0} {$i < max([llength $la], [llength $lb])} {incr i} {
            set x [lindex $la $i]; set y [lindex $lb $i]
            if {[llength $x] != 2 || [llength $y] != 2 || abs([lindex $x 0]-[lindex $y 0]) > 1e-6 || abs([lindex $x 1]-[lindex $y 1]) > 1e-6} {
                lappend out [list $k $x $y]
            }
        }
    }
    return $out
}
# The planted size change of a W/L fault on the NSR-SA, held against the extracted netlist
# DIR/nsrsa_lvs.spice: exactly one MOS device differs from cells/nsrsa/nsrsa.spice, it is the
# device KEY (see obra::fault_mos) and its PAR (w or l) is the schematic value + DELTA um, the other
# size unchanged; else a setup error (a moved layout would plant nothing, or something else).
# Returns the extracted value of PAR (um).
proc obra::fault_mos_planted {name dir key par delta} {
    variable root
    set lay [file join $dir nsrsa_lvs.spice]
    if {![file exists $lay]} { obra::fault_setup_error $name "no extracted netlist [obra::relpath $lay]" }
    set ch [obra::fault_mos_changes [file join $root cells nsrsa nsrsa.spice] $lay nsrsa]
    if {[llength $ch] != 1 || [lindex $ch 0 0] ne $key} {
        obra::fault_setup_error $name "the extracted netlist differs from the schematic in [llength $ch] MOS device(s) {[join $ch {; }]}, want only {$key} (has the layout moved?)"
    }
    lassign [lindex $ch 0] - s x
    set i [expr {$par eq "w" ? 0 : 1}]; set o [expr {1 - $i}]
    if {[llength $s] != 2 || [llength $x] != 2 || abs([lindex $x $i] - [lindex $s $i] - $delta) > 1e-6 || abs([lindex $x $o] - [lindex $s $o]) > 1e-6} {
        obra::fault_setup_error $name "{$key} extracted w/l {$x}, the edit should give schematic {$s} with $par +$delta um"
    }
    return [lindex $x $i]
}

# ---------------------------------------------------------------- size and spacing cases (shared by the faults
# one grid step past a limit and their just-inside twins)
# W or L of one NSR-SA device: EDIT (Magic Tcl, microns) applied to a copy of the saved layout; the copy's
# extraction must differ from the schematic in device KEY's PAR (w or l) alone, by DELTA um (else a setup
# error); then the LVS step on the copy. -> dict of obra::fault_lvs plus value (the extracted PAR, um).
proc obra::size_case {name key par delta edit} {
    set dir [obra::fault_copy $name nsrsa $edit]
    set d [obra::fault_lvs $name nsrsa $dir]
    dict set d value [obra::fault_mos_planted $name $dir $key $par $delta]
    return $d
}
# The fault: caught when netgen mismatches with property errors on PAR alone AND KLayout mismatches.
# LABEL names the edit in the message ("M8 +10 nm").
proc obra::size_fault {name label key par delta edit} {
    set d [obra::size_case $name $key $par $delta $edit]
    set ng [dict get $d netgen]; set np [dict get $d property_errors]; set kl [dict get $d klayout]
    set props [dict get $d props]
    set only [expr {[llength $props] > 0 && [llength [lsearch -all -regexp $props "^$par\\M"]] == [llength $props]}]
    set msg "$label (extracted $par=[dict get $d value]u, only that device changed); LVS of the copy: netgen $ng, property errors $np[expr {[llength $props] ? " ([join $props {; }])" : {}}], klayout $kl"
    obra::fault_done $name [expr {$ng eq "mismatch" && $np > 0 && $only && $kl eq "mismatch" ? 0 : 1}] $msg
}
# The just-inside twin: passes when netgen matches with no property error; KLayout's verdict (it compares
# W and L exactly) and the LVS verdict are stated. With KLONLY 1 the twin also stands as the KLayout-only
# mismatch: it passes only when KLayout mismatches and the LVS verdict fails on that.
proc obra::size_twin {name label key par delta edit {klonly 0}} {
    set d [obra::size_case $name $key $par $delta $edit]
    set ng [dict get $d netgen]; set np [dict get $d property_errors]; set kl [dict get $d klayout]
    set v [dict get $d verdict]
    set msg "$label (extracted $par=[dict get $d value]u, only that device changed); LVS of the copy: netgen $ng, property errors $np, klayout $kl; LVS verdict: $v"
    if {$klonly} { append msg " (the KLayout-only mismatch: the verdict must fail on it)" }
    obra::twin_done $name [expr {$ng eq "match" && $np == 0 && (!$klonly || ($kl eq "mismatch" && $v ne "ok"))}] $msg
}

# A spacing case: EDIT applied to a copy of CELL's saved layout; the gap between the shapes of GDS layer
# LAYER/DT at points P1 and P2 of the copy must be WANT um (else a setup error); then the DRC step on the
# copy. -> dict gap, code (the step's exit), r (its drc.txt as obra::fault_report reads it), verdict.
proc obra::gap_case {name cell edit layer dt p1 p2 want} {
    set dir [obra::fault_copy $name $cell $edit]
    set gap [obra::fault_gap $name [file join $dir $cell.gds] $layer $dt $p1 $p2]
    if {$gap != $want} { obra::fault_setup_error $name "the edit made a gap of $gap um, not $want" }
    lassign [obra::fault_run $name [file join $obra::root flow layout.tcl] drc $cell -dir $dir] code out
    set rep [file join $dir drc.txt]
    return [dict create gap $gap code $code r [obra::fault_report $rep] verdict [obra::drc_verdict $rep]]
}
# The fault one grid step past RULE: caught when KLayout's RULE fires and no other geometric KLayout rule,
# and Magic fires its own rule of the same limit (its why text matching MGLOB) and no other.
# WHAT names the layer in the message; NOTE is appended to it.
proc obra::gap_fault {name cell what rule mglob layer dt p1 p2 want edit {note ""}} {
    set c [obra::gap_case $name $cell $edit $layer $dt $p1 $p2 $want]
    set r [dict get $c r]
    set nb [expr {[dict exists $r [list klayout $rule]] ? [dict get $r [list klayout $rule]] : 0}]
    set kother {}; set mb 0; set mother {}
    dict for {k v} $r {
        if {[lindex $k 0] eq "klayout" && [lindex $k 1] ne $rule && ![obra::is_density_rule [lindex $k 1]]} { lappend kother "[lindex $k 1] $v" }
        if {[lindex $k 0] eq "magic"} {
            if {[string match $mglob [lindex $k 1]]} { incr mb $v } else { lappend mother "{[lindex $k 1]} $v" }
        }
    }
    set msg "$what gap in the copy [dict get $c gap] um; KLayout $rule $nb, other geometric KLayout rules: [expr {[llength $kother] ? [join $kother {, }] : {none}}]; Magic $rule $mb, other Magic rules: [expr {[llength $mother] ? [join $mother {, }] : {none}}]$note"
    obra::fault_done $name [expr {[dict get $c code] == 1 && $nb > 0 && $mb > 0 && ![llength $kother] && ![llength $mother] ? 0 : 1}] $msg
}
# The twin at the limit: passes when the DRC verdict of the copy is ok (KLayout 0, Magic 0).
proc obra::gap_twin {name cell what layer dt p1 p2 want edit} {
    set c [obra::gap_case $name $cell $edit $layer $dt $p1 $p2 $want]
    set r [dict get $c r]; set v [dict get $c verdict]
    set fired {}
    dict for {k n} $r { if {[lindex $k 0] in {klayout magic}} { lappend fired "[lindex $k 0] {[lindex $k 1]} $n" } }
    set msg "$what gap in the copy [dict get $c gap] um; DRC of the copy: klayout [dict get $r [list $cell drc_klayout]], magic [dict get $r [list $cell drc_magic]] ([expr {$v eq "ok" ? "verdict ok" : [join $fired {, }]}])"
    obra::twin_done $name [expr {[dict get $c code] == 0 && $v eq "ok"}] $msg
}

# ================================================================ faults on a copy of a bench deck (issue 21:
# faults/rails_doubled.tcl, faults/qb_overload.tcl)
# build/faults/NAME/BENCH.cir: benches/BENCH.cir with EDIT applied (a list of {regexp subst} pairs, -line mode,
# each must match at least once), run at each corner of CORNERS with ARGS (the run's -param options) on the
# netlists of STAGE (pre: the schematics, post: the extractions) into a copy of that stage's results
# (build/results or build/results_post); the spec check of that copy (no list of figures not met: the row must fail on the fault
# alone) must FAIL on ROW. Exit as obra::fault_done.
proc obra::deck_fault {name bench edit corners argsfn row {stage pre}} {
    variable root
    set dir [obra::fault_dir $name]
    set deck [obra::read_file [file join $root benches $bench.cir]]
    set hdr "* DELIBERATE TEST BUG (a planted fault, faults/$name.tcl): a copy of benches/$bench.cir, edited\n"
    foreach {re sub} $edit {
        if {[regsub -all -line $re $deck $sub deck] < 1} { obra::fault_setup_error $name "'$re' not found in benches/$bench.cir" }
    }
    set copy [file join $dir $bench.cir]
    # the copy's first line stays the deck's title (ngspice takes it as the title); the mark follows it
    set lines [split $deck \n]
    obra::write_atomic $copy [join [linsert $lines 1 [string trimright $hdr \n]] \n]
    set res [file join $dir results]; file mkdir $res
    foreach g [glob -nocomplain [file join $root build [dict get {pre results post results_post} $stage] *.txt]] { file copy -force $g $res }
    foreach c $corners {
        if {[catch {exec tclsh [file join $root flow bench.tcl] $copy $c {*}[$argsfn $c] -netlist $stage -tag $name \
                -out [file join $res ${bench}_$c.txt]} e]} { obra::fault_setup_error $name $e }
    }
    # judged at the planted corners alone (-cols): a row that fails at another corner already (spec/notmet.tcl) must
    # not make the fault look caught
    set cols [lmap c $corners {expr {$c in {tt ss ff} ? "$c:$c" : [obra::fault_setup_error $name "corner $c is not a column of the table"]}}]
    set rc [catch {exec tclsh [file join $root spec check.tcl] -results $res -title "fault $name" -notmet "" -cols $cols \
        -rows $row -out [file join $dir spec.txt]} out]
    set line [lsearch -inline -regexp [split $out \n] "^$row\\s"]
    obra::fault_done $name [expr {$rc && [string match *FAIL* $line] ? 0 : 1}] "spec row: $line"
}
# the column_bounce run's parameters at corner C (as the Makefile gives them)
proc obra::bounce_args {c} {
    variable root
    set bl [file join $root build results_post bitcell_blcap_$c.txt]
    set rl [file join $root build array16 rails_$c.txt]
    set a [list -param cbl=@$bl -param clk=@$bl]
    foreach k $obra::rails_keys { lappend a -param $k=@$rl }
    return $a
}
