#!/usr/bin/env tclsh
# wire_est.tcl SCHEMATIC CELL PEX OUT ?-name NAME?
# The wiring estimate of a schematic that has no layout yet (issue 49): the subcircuit CELL of SCHEMATIC,
# renamed NAME (default nsrsa, so that the column benches instantiate it unchanged), with every C line of the
# extraction PEX of the drawn amplifier added between the same two nets (a net's ".tN" suffix stripped,
# a line whose net the schematic does not have dropped and counted). The extraction's resistances, its
# devices' junction areas and its MiM capacitors are not carried: the schematic keeps its own devices.
# The estimate is stated in OUT's header: the couplings kept, their sum per net, and those dropped, and the
# "# input" lines of the files it was made from (a result run on it is stale when one changes).
# A missing file, a schematic without CELL, or an extraction without C lines stops with one line.
source [file join [file dirname [info script]] common.tcl]
source [file join [file dirname [info script]] netlist_lib.tcl]

set argv0 wire_est.tcl
if {[llength $argv] < 4} { obra::die "usage: wire_est.tcl SCHEMATIC CELL PEX OUT ?-name NAME?" }
lassign $argv sch cell pex out
set name nsrsa
foreach {k v} [lrange $argv 4 end] {
    switch -- $k { -name { set name $v } default { obra::die "unknown option $k" } }
}
foreach f [list $sch $pex] { if {![file exists $f]} { obra::die "no file $f" } }

# the schematic's subcircuit: its lines from .subckt CELL to .ends
set body {}; set ports {}; set in 0
foreach l [obra::spice_lines [obra::read_file $sch]] {
    set line [lindex $l 1]
    if {[string index [string trim $line] 0] eq "*"} continue
    set tk [obra::spice_tokens $line]
    if {!$in && [string equal -nocase [lindex $tk 0] .subckt] && [lindex $tk 1] eq $cell} {
        set in 1; set ports [lrange $tk 2 end]; continue
    }
    if {$in && [string equal -nocase [lindex $tk 0] .ends]} { set in 2; break }
    if {$in} { lappend body $line }
}
if {$in != 2} { obra::die "[obra::relpath $sch] has no complete subcircuit $cell" }
# the schematic's nets: its ports and every net of its devices (X lines: all tokens but the first, the model and k=v)
set nets [dict create]
foreach p $ports { dict set nets $p 1 }
foreach line $body {
    set tk [obra::spice_tokens $line]
    if {![string match -nocase x* [lindex $tk 0]]} continue
    set pos [lsearch -all -inline -not -glob [lrange $tk 1 end] *=*]
    foreach n [lrange $pos 0 end-1] { dict set nets $n 1 }
}

# the extraction's C lines: Cname n1 n2 value
set kept {}; set dropped {}; set sum [dict create]
set ncl 0
foreach l [obra::spice_lines [obra::read_file $pex]] {
    set line [lindex $l 1]
    set tk [obra::spice_tokens $line]
    if {![regexp -nocase {^c} [lindex $tk 0]]} continue
    if {[llength $tk] != 4} { obra::die "[obra::relpath $pex]: unparsed C line '$line'" }
    lassign $tk cn n1 n2 v
    incr ncl
    regsub {\.t\d+$} $n1 {} n1; regsub {\.t\d+$} $n2 {} n2
    if {![regexp {^([0-9.eE+-]+)(f|a|p)?$} $v -> num unit]} { obra::die "[obra::relpath $pex]: unparsed value '$v' in '$line'" }
    set ff [expr {$num * [dict get {f 1.0 a 1e-3 p 1e3 {} 1e15} $unit]}]
    if {$ff == 0 || $n1 eq $n2} continue
    if {![dict exists $nets $n1] || ![dict exists $nets $n2]} { lappend dropped "$n1-$n2 [format %.3f $ff]f"; continue }
    lappend kept [list $n1 $n2 $ff]
    foreach n [list $n1 $n2] {
        dict set sum $n [expr {([dict exists $sum $n] ? [dict get $sum $n] : 0.0) + $ff}]
    }
}
if {$ncl == 0} { obra::die "[obra::relpath $pex] has no C lines" }

set txt "* $name -- [obra::relpath $sch] ($cell) with the wiring estimated from [obra::relpath $pex] (flow/wire_est.tcl)\n"
append txt "* [llength $kept] couplings of the extraction kept between the same nets; summed per net (fF):\n"
foreach n [lsort [dict keys $sum]] { append txt "*   $n [format %.2f [dict get $sum $n]]\n" }
append txt "* dropped (a net this schematic does not have): [expr {[llength $dropped] ? [join $dropped {, }] : {none}}]\n"
append txt [obra::input_lines [list $sch $pex [info script]]]
append txt ".subckt $name [join $ports { }]\n"
append txt "[join $body \n]\n"
set i 0
foreach k $kept {
    lassign $k n1 n2 ff
    append txt "Cwire[incr i] $n1 $n2 [format %.5gf $ff]\n"
}
append txt ".ends $name\n"
file mkdir [file dirname $out]
obra::write_atomic $out $txt
