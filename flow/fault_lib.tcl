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

proc obra::read_file {f} { set h [open $f]; set t [read $h]; close $h; return $t }

# Make build/faults/NAME/CELL.{mag,gds}: the saved layout of CELL with EDIT (Magic Tcl, microns,
# run with the copy loaded as the edit cell) applied. Returns the folder.
proc obra::fault_copy {name cell edit} {
    variable root
    set src [file join $root build $cell $cell.mag]
    # the saved layout is made here when missing ('make faults' does not depend on the layouts)
    if {![file exists $src] && [catch {exec tclsh [file join $root flow layout.tcl] gds $cell 2>@1} err]} {
        obra::fault_setup_error $name "could not make $src: [lindex [split $err \n] end]"
    }
    if {![file exists $src]} { obra::fault_setup_error $name "$src missing (run: tclsh flow/layout.tcl gds $cell)" }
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

# Run a flow script (tclsh); returns {exitcode output}. Exit code 2 of a flow script = its setup
# error: the fault script reports it as such.
proc obra::fault_run {name args} {
    variable root
    set rc [catch {exec tclsh {*}$args 2>@1} out opts]
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set code [lindex $ec 2] } else {
            obra::fault_setup_error $name "[lindex $args 0]: [lindex [split $out \n] 0]"
        }
    }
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
