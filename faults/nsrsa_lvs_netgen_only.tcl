#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (planted schematic fault), the netgen-only mismatch of the set: the schematic
# of the NSR-SA with one dummy MiM capacitor left out (the line XCD_1 A A cap_cmim ...: both plates
# on net A), against the unchanged layout, which draws both dummies.
# Copies build/nsrsa/nsrsa.mag and nsrsa.gds unchanged into build/faults/nsrsa_lvs_netgen_only/ and
# writes there nsrsa.spice = cells/nsrsa/nsrsa.spice without that line (it must occur once, else a
# setup error); then runs tclsh flow/layout.tcl lvs nsrsa -dir on the copy.
# netgen compares every device of the Magic extraction, the shorted dummies too. It does not see a
# device-count mismatch here: the kit's setup merges parallel MiM caps, adding their areas
# ($PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl lines 275-278 and 285-288: parallel
# enable, {area add}, tolerance {area 0.01}), so the layout's two dummies (both A-A) become one
# device and the schematic's remaining one another, and the counts agree (cap_cmim 21->4 against
# 20->4, 21 devices each); the missing dummy shows as a property error on that merged device's area
# (2.6912e-12 against 1.3456e-12, delta=66.7%), which makes netgen's verdict a mismatch
# (obra::netgen_verdict). (Measured. By hand, leaving out both dummies instead gave a device-count
# mismatch: 21 against 20 devices, cap_cmim 21->4 against 19->3.)
# KLayout is expected to match: write_cdl in flow/layout.tcl comments out a device whose terminals
# all sit on one net (the dummies) in the CDL it hands KLayout, and the kit deck purges such
# devices from the layout netlist (purge_devices,
# $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/rfmos_model_mapping.lvs line 119), so
# KLayout compares neither dummy, in the clean run and here.
# Caught when netgen mismatches with a property error on area, KLayout matches and the LVS verdict
# (obra::lvs_verdict) is not ok. (The KLayout-only mismatch of the set is the just-inside twin
# faults/nsrsa_lvs_tol_w_inside.tcl.)
# Exit 0 = caught, 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
set name nsrsa_lvs_netgen_only
set dir [obra::fault_copy_plain $name nsrsa]
obra::fault_edit $name [file join $obra::root cells nsrsa nsrsa.spice] {^XCD_1 A A cap_cmim [^\n]*\n} {} 1 1
set d [obra::fault_lvs $name nsrsa $dir]
set ng [dict get $d netgen]; set kl [dict get $d klayout]; set v [dict get $d verdict]
set props [dict get $d props]
set area [llength [lsearch -all -regexp $props {^area\M}]]
# netgen's count of the MiM caps before and after merging ("cap_cmim (21->4) | cap_cmim (20->4)")
set cnt [lindex [regexp -all -inline -line {^cap_cmim \(.*$} [obra::read_file [file join $dir netgen.out]]] 0]
set msg "XCD_1 (dummy MiM, both plates on A) left out of the schematic copy; LVS of the copy: netgen $ng (property errors [dict get $d property_errors][expr {[llength $props] ? ": [join $props {; }]" : {}}]; [expr {$cnt ne {} ? [string trim [regsub -all {\s+} $cnt { }]] : {no cap_cmim count line}}]), klayout $kl; LVS verdict: $v"
obra::fault_done $name [expr {$ng eq "mismatch" && $area > 0 && $kl eq "match" && $v ne "ok" ? 0 : 1}] $msg
