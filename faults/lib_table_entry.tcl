#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): one NLDM entry of the Liberty view off by 10 ps. Copies views/lib/*.lib to
# build/faults/lib_table_entry/ and, in array16_ss.lib, adds 10 ps to the centre entry (WL
# transition index 2, QB load index 2) of the WL0 -> QB0 cell_rise table. tests/lib_check.tcl on
# the copy must report WL0 -> QB0 at ss against d_2_2_ps of column_read_nldm_ss.txt, and nothing else.
# Exit 0 = caught, 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name lib_table_entry
set dir [obra::fault_lib_copy $name]
set lib [file join $dir array16_ss.lib]
set t [obra::read_file $lib]
# the first cell_rise table after 'related_pin : "WL0"': its second row, second value
set re {(related_pin : "WL0" ;.*?cell_rise \(\S+\) \{\s*values \("[^"]*", \\\s*"[-0-9.]+, )([-0-9.]+)[,"]}
if {![regexp -indices $re $t -> pre v]} { obra::fault_setup_error $name "no WL0 cell_rise table with 3 rows in $lib" }
set old [string range $t {*}$v]
set t [string replace $t {*}$v [format %.3f [expr {$old + 10}]]]
obra::write_atomic $lib $t
lassign [obra::fault_run $name [file join $obra::root tests lib_check.tcl] $dir] code out
set lines [split [string trim $out] \n]
set hit [expr {$code == 1 && [llength $lines] == 1
               && [string match "ss: WL0 -> QB0 at * d_2_2_ps says *" [lindex $lines 0]]}]
obra::fault_done $name [expr {$hit ? 0 : 1}] "WL0->QB0 centre entry $old -> [expr {$old + 10}] ps; lib_check: [join $lines {; }]"
