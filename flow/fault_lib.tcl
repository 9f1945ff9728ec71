# fault_lib.tcl -- helpers for the planted layout faults (faults/nsrsa_*.tcl).
# A layout fault is a copy of the real layout build/CELL/CELL.mag, edited by a Magic Tcl script
# (paint / erase) and written as build/faults/NAME/CELL.{mag,gds}; the check under test then runs
# on that copy (tclsh flow/layout.tcl drc|lvs|pex CELL -dir build/faults/NAME, flow/guardring.tcl
# CELL GDS, flow/bench.tcl ... -netlist FILE). Exit convention of a fault script:
#   0 the check FAILED on the fault (caught), 1 the check passed (fault missed), 3 setup error.
source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval obra { variable fault_t0 [clock milliseconds] }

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
    set dir [file join $root build faults $name]
    file delete -force $dir
    file mkdir $dir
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
    set dir [file join $root build faults $name]
    file delete -force $dir; file mkdir $dir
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
    set dir [file join $root build faults $name]
    file delete -force $dir; file mkdir $dir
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
