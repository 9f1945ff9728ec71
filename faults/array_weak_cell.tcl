#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): one bitcell of a corner word (row 0, column 0) with a mis-sized pull-down.
# Builds build/faults/array_weak_cell/array16.spice: a copy of cells/array16/array16.spice
# whose XR0C0 is a "bitcell_weak" -- the bitcell with MN1 (pull-down of Q, the BL side)
# at W/L = 0.15/6u instead of 0.60/0.13 (~180x weaker), so the access device wins the read
# of a 0 (read disturb: Q rises past the trip point and the cell flips to 1 before the
# bitline has dropped the NSR-SA's ~90 mV): row 0 col 0 reads 1 where 0 was written.
# Milder resizes do NOT fail the short pattern at tt (measured): W/L 0.15/0.13, 0.15/0.5u,
# 0.15/1u give 0 errors (the first two measured with the earlier trapezoidal deck); at
# 0.15/1u Q rises to 0.43 V without flipping and the read-0 delay grows from 783 ps to
# 2013 ps (figure t_wl_qb_max_ps), still inside the 2.3 ns WL window.
# 0.15/2u and 0.15/3u failed (1 mismatch) with the NSR-SA of C1 = 15 units; with C1 = 17 (lower
# threshold, re-centred for the column read) 0.15/3u is read correctly (read-0 2365 ps) and
# 0.15/6u fails (1 mismatch, row 0 column 0): the planted cell is 0.15/6u.
# Runs the short checkerboard pattern (benches/array_pattern.cir) at tt with -netlist
# pointing to the faulty copy plus the leaf netlists; prints every failing address.
# Exit 0 = the fault was caught (errors > 0), 1 = not caught, 3 = setup error.
source [file join [file dirname [info script]] .. flow ngspice.tcl]
# usage: array_weak_cell.tcl ?PD_W PD_L? (other sizes for exploration go to their own folder)
set PD_W 0.15u; set PD_L 6u; set sub ""
if {[llength $argv] == 2} { lassign $argv PD_W PD_L; set sub _${PD_W}_$PD_L }
set dir [file join $obra::root build faults array_weak_cell$sub]
file delete -force $dir; file mkdir $dir
set f [open [file join $obra::root cells bitcell bitcell.spice]]; set cell [read $f]; close $f
set n1 [regsub -line {^\.subckt bitcell } $cell {.subckt bitcell_weak } cell]
set n2 [regsub -line {^\.ends bitcell\s*$} $cell {.ends bitcell_weak} cell]
set n3 [regsub -line {^(XMN1\s+Q\s+QB\s+VSS\s+VSS\s+sg13_lv_nmos\s+)w=\S+\s+l=\S+} $cell "\\1w=$PD_W l=$PD_L" cell]
if {$n1 != 1 || $n2 != 1 || $n3 != 1} { puts "FAULT-SETUP-ERROR: bitcell subckt or XMN1 not found in bitcell.spice"; exit 3 }
set f [open [file join $obra::root cells array16 array16.spice]]; set arr [read $f]; close $f
set n4 [regsub -line {^(XR0C0\s.*\s)bitcell\s*$} $arr {\1bitcell_weak} arr]
if {$n4 != 1} { puts "FAULT-SETUP-ERROR: XR0C0 not found in array16.spice"; exit 3 }
set bad [file join $dir array16.spice]
obra::write_atomic $bad "* FAULT array_weak_cell: XR0C0 pull-down MN1 W/L = $PD_W/$PD_L\n$cell\n$arr"
set nets [list $bad]
foreach c {nsrsa bitcell precharge wdrv latchsa} { lappend nets [file join $obra::root cells $c $c.spice] }
set out [file join $dir array_pattern_tt.txt]
if {[catch {exec tclsh [file join $obra::root flow bench.tcl] array_pattern tt -netlist [join $nets ,] \
        -tag _weak$sub -param short=1 -out $out} e]} {
    puts "FAULT-SETUP-ERROR: $e"; exit 3
}
set r [obra::read_results $out]
# the run's folder (flow/bench.tcl: bench, corner, stage, tag, a hash of the run's arguments)
set log [lindex [glob -nocomplain [file join $obra::root build runs array_pattern_tt_*_weak${sub}_* ngspice.log]] 0]
if {$log eq ""} { puts "FAULT-SETUP-ERROR: no run folder of the faulty run under build/runs"; exit 3 }
set f [open $log]; set text [read $f]; close $f
if {![regexp {redefinition of \.subckt array16} $text]} {
    puts "FAULT-SETUP-ERROR: the run did not take the faulty array16 (no redefinition warning)"; exit 3
}
foreach line [split $text \n] {
    if {[string match "MISMATCH *" $line] || [string match "LATCH_MISMATCH *" $line]} { puts "array_weak_cell: $line" }
}
set ne [dict get $r errors]
puts "array_weak_cell: errors $ne of [dict get $r bits_read] bits, latch_errors [dict get $r latch_errors]"
if {$ne > 0} { puts "array_weak_cell: caught"; exit 0 }
puts "array_weak_cell: NOT caught"; exit 1
