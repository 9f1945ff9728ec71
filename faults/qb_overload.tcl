#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): QB loaded past the load the datasheet rates it for -- in a copy of
# benches/column_bounce.cir in build/faults/qb_overload/, each column's further load on QB is 4 x e_cq (20 fF,
# the largest load of the Liberty's tables, against the rated 5 fF of obra::environ) beside the next stage's
# inverter. Read at ss (the row's 2 ns limit) on the extracted cells; the spec check of the copy's result must
# FAIL on row "wl_to_qb".
# Exit 0 = the fault was caught.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
obra::deck_fault qb_overload column_bounce {{^(CQ\s+qb\s+ga\s+)\{e_cq\}} {\1{4*e_cq}}} {ss} obra::bounce_args wl_to_qb post
