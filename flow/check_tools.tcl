#!/usr/bin/env tclsh
# check_tools.tcl -- stop with one clear line if a program the flow or its tests call is missing or of
# the wrong version, PYTHON_EXE lacks the klayout module, or the kit is missing:
#   simulation and layout: ngspice 45, Magic >= 8.3.613, netgen, KLayout 0.30, tclsh 8.6, make
#   views and their checks: iverilog and vvp (Icarus), yosys, sta (OpenSTA), verilator, xschem
#   plots: ImageMagick (magick or convert); the flow's helpers: md5sum, stdbuf, git
#   KLayout's sign-off decks: $PYTHON_EXE with the klayout module; PDK_ROOT holding ihp-sg13g2
source [file join [file dirname [info script]] common.tcl]
proc need {tool why} { if {[auto_execok $tool] eq ""} { obra::die "$tool is not on PATH (needed for $why)" } }
foreach {t why} {
    ngspice simulation magic layout netgen LVS klayout {DRC, LVS, GDS edits} make {the flow}
    iverilog {the Verilog model test} vvp {the Verilog model test} yosys {the Verilog and Liberty checks}
    sta {the Liberty and SDC checks} verilator {the Verilog lint} xschem {the symbol test}
    md5sum {result inputs} stdbuf {the ngspice runner} git {the tests' clean-tree check}
} { need $t $why }
if {[auto_execok magick] eq "" && [auto_execok convert] eq ""} { obra::die "ImageMagick (magick or convert) is not on PATH (needed for the plots)" }
if {[package vcompare [info patchlevel] 8.6] < 0} { obra::die "tclsh [info patchlevel] is older than 8.6" }
set pdk [obra::pdk_root]
if {![info exists ::env(PYTHON_EXE)] || $::env(PYTHON_EXE) eq ""} { obra::die "PYTHON_EXE is not set (the Python of the kit's KLayout decks, with the klayout module)" }
if {[catch {exec $::env(PYTHON_EXE) -c "import klayout.db; print('klayout.db ok')" 2>@1} err] || [string trim $err] ne "klayout.db ok"} {
    obra::die "PYTHON_EXE=$::env(PYTHON_EXE) cannot import klayout.db: [lindex [split [string trim $err] \n] end]"
}
catch {exec ngspice -v} v
if {![regexp {ngspice-(\d+)} $v -> nv] || $nv != 45} { obra::die "ngspice 45 wanted, found: [lindex [split $v \n] 0]" }
catch {exec magic -dnull -noconsole --version} mv
if {![regexp {(\d+\.\d+\.\d+)} $mv -> mver] || [package vcompare $mver 8.3.613] < 0} { obra::die "Magic >= 8.3.613 wanted, found '$mv'" }
catch {exec klayout -v} kv
if {![regexp {KLayout (0\.30\.\d+)} $kv -> kver]} { obra::die "KLayout 0.30 wanted, found '$kv'" }
puts "tools ok: ngspice $nv, magic $mver, klayout $kver, tclsh [info patchlevel], PYTHON_EXE with klayout, yosys, sta, iverilog, verilator, xschem, ImageMagick, kit \$PDK_ROOT/ihp-sg13g2"
