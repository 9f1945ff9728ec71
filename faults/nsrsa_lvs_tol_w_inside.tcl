#!/usr/bin/env tclsh
# DELIBERATE JUST-INSIDE TEST COPY (a twin that must pass netgen) of the planted fault
# faults/nsrsa_lvs_tol.tcl: M8 of the NSR-SA (schematic W/L 0.70/0.13 um) drawn 5 nm wider, W 0.705
# um, 0.71 % of the mean of 0.705 and 0.70: inside the 1 % W tolerance of the kit's netgen setup
# ($PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl lines 136 and 145; the tolerances,
# the 5 nm grid and why W and L are planted on two different devices: the header of
# faults/nsrsa_lvs_tol.tcl).
# It passes, as it must, when netgen matches with no property error AND the LVS verdict
# (obra::lvs_verdict) is not ok: this copy is also the KLayout-only mismatch of the set. The kit's
# KLayout deck gives the MOS classes no tolerance (no equal_parameters), so KLayout is expected to
# mismatch on the 5 nm and the verdict, which wants netgen AND KLayout to match, to fail on it; the
# message states KLayout's verdict and the LVS verdict as measured (KLayout's report of the copy
# pairs M8 with W 0.705 against 0.7 and flags it, checked by hand in its lvsdb).
# The edit: as nsrsa_lvs_tol.tcl with 5 nm instead of 10: M8's n-diffusion with its source and
# drain regions (x 2.11-3.75, top y 20.36 in build/nsrsa/nsrsa.mag) extended up by 5 nm, the gate
# poly (x 3.015-3.145, top y 20.54) by the same. Written to build/faults/nsrsa_lvs_tol_w_inside/;
# the extracted netlist of the copy must differ from the schematic in M8's w alone, by +0.005 um
# (else a setup error); then LVS of the copy (flow/layout.tcl lvs nsrsa -dir). Measured by hand on
# the copy: KLayout DRC (main + maximal) 0, Magic drc(full) 0.
# Exit 0 = passes as it must, 1 = fails (netgen mismatch, a property error, or a verdict of ok), 3
# = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
obra::size_twin nsrsa_lvs_tol_w_inside "M8 +5 nm" {sg13_lv_nmos Y VSS {QB VSS}} w 0.005 {
box 2.11 20.36 3.75 20.365
paint ndiff
box 3.015 20.54 3.145 20.545
paint poly
} 1
