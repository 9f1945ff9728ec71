#!/usr/bin/env tclsh
# check_tools.tcl -- stop with one clear line if a tool or the kit is missing or of the
# wrong version: ngspice 45, Magic >= 8.3.613, netgen, KLayout 0.30, tclsh, PDK_ROOT.
source [file join [file dirname [info script]] common.tcl]
proc need {tool} { if {[auto_execok $tool] eq ""} { obra::die "$tool is not on PATH" } }
foreach t {ngspice magic netgen klayout} { need $t }
if {[package vcompare [info patchlevel] 8.6] < 0} { obra::die "tclsh [info patchlevel] is older than 8.6" }
set pdk [obra::pdk_root]
foreach f {libs.tech/ngspice/.spiceinit libs.tech/ngspice/models/cornerMOSlv.lib libs.tech/magic/ihp-sg13g2.magicrc
           libs.tech/netgen/ihp-sg13g2_setup.tcl libs.tech/klayout/tech/drc/run_drc.py} {
    if {![file exists [file join $pdk ihp-sg13g2 $f]]} { obra::die "kit file ihp-sg13g2/$f missing under PDK_ROOT=$pdk" }
}
catch {exec ngspice -v} v
if {![regexp {ngspice-(\d+)} $v -> nv] || $nv != 45} { obra::die "ngspice 45 wanted, found: [lindex [split $v \n] 0]" }
catch {exec magic -dnull -noconsole --version} mv
if {![regexp {(\d+\.\d+\.\d+)} $mv -> mver] || [package vcompare $mver 8.3.613] < 0} { obra::die "Magic >= 8.3.613 wanted, found '$mv'" }
catch {exec klayout -v} kv
if {![regexp {KLayout (0\.30\.\d+)} $kv -> kver]} { obra::die "KLayout 0.30 wanted, found '$kv'" }
puts "tools ok: ngspice $nv, magic $mver, klayout $kver, tclsh [info patchlevel], kit $pdk/ihp-sg13g2"
