#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): the read-protocol check RSTB -> WL0 (setup_rising, p_rw = 1.3 ns) of the Liberty view
# set to 0 ps. Copies views/lib/*.lib to build/faults/lib_protocol_check/ and, in array16_tt.lib, writes 0
# into the rise_constraint of the RSTB pin's setup_rising group related to WL0. tests/lib_check.tcl on the
# copy must report it against obra::protocol p_rw, and its tiny top must see the planted RSTB-after-WL0
# slack move (only at tt): every finding a tt line, one of them the setup value, one a tiny-top case.
# Exit 0 = caught, 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name lib_protocol_check
set dir [obra::fault_lib_copy $name]
set lib [file join $dir array16_tt.lib]
set t [obra::read_file $lib]
set re {(\n    pin \(RSTB\) \{.*?related_pin : "WL0" ;\s*timing_type : setup_rising ;\s*rise_constraint \(scalar\) \{ values \(")([-0-9.]+)(")}
if {![regexp -indices $re $t -> pre v]} { obra::fault_setup_error $name "no RSTB setup_rising to WL0 in $lib" }
set old [string range $t {*}$v]
set t [string replace $t {*}$v "0.000"]
obra::write_atomic $lib $t
lassign [obra::fault_run $name [file join $obra::root tests lib_check.tcl] $dir] code out
set lines [split [string trim $out] \n]
set n_other [llength [lsearch -all -not -glob $lines "tt: *"]]
set n_set [llength [lsearch -all -glob $lines "tt: RSTB setup_rising to WL0 is '0.000' ps*p_rw*"]]
set n_top [llength [lsearch -all -glob $lines "tt: tiny top case rstb_after_wl0: *"]]
set hit [expr {$code == 1 && $n_other == 0 && $n_set == 1 && $n_top == 1}]
obra::fault_done $name [expr {$hit ? 0 : 1}] "RSTB -> WL0 setup_rising $old -> 0 ps at tt; lib_check: [join $lines {; }]"
