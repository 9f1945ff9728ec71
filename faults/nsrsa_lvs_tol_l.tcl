#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (planted layout fault) at the edge of the LVS size tolerance, in L: MD1 of
# the NSR-SA (first delay-stage NMOS, D1 RSTB VSS, schematic W/L 0.15/1.0 um) drawn 15 nm longer, L
# 1.015 um, 1.49 % of the mean of 1.015 and 1.0. Caught only when netgen mismatches with a property
# error on l AND KLayout mismatches. Its just-inside twin (+10 nm, must pass netgen):
# faults/nsrsa_lvs_tol_l_inside.tcl. The tolerances (netgen 1 % on W and L, relative to the mean of
# the two values; KLayout's deck none for the MOS classes), the 5 nm grid and why W (M8,
# faults/nsrsa_lvs_tol.tcl) and L (MD1, here) are planted on two different devices: the header of
# faults/nsrsa_lvs_tol.tcl.
# The edit, in build/nsrsa/nsrsa.mag: MD1's gate is x 1.34-2.34, y 16.185-16.335 (its poly reaches
# y 16.005 below; above, it runs on to MD2's gate, shared); its source (VSS, contact x 1.04-1.20)
# is on the left, its drain (D1, contact x 2.78-2.94) on the right, and the drain's 0.30 um wide
# diffusion starts at x 2.41, 0.07 um (Gat.d) from the gate. The gate poly is lengthened on the
# drain side over the 0.15 um wide diffusion only (box x 2.34-2.355, y 16.005-16.515: MD2 keeps its
# L), and the two 0.30 um wide parts of the drain diffusion next to it (x 2.41-2.425, y
# 16.11-16.185 and 16.335-16.41) are erased, so the wide diffusion starts 0.07 um from the longer
# gate.
# Measured by hand: on this copy KLayout DRC (main + maximal) 0 and Magic drc(full) 0; the poly
# alone, without the erase, gave Gat.d (poly to diffusion < 0.07): KLayout 2, Magic 1. Lengthening
# the gate on the source side instead (the poly alone, box x 1.325-1.34) changed the extracted
# netlist the same way (MD1's l alone; as/ps changed instead of ad/pd, which the kit's netgen setup
# deletes and the clean run shows KLayout does not compare: the CDL carries none); not checked for
# DRC.
# Written to build/faults/nsrsa_lvs_tol_l/; the extracted netlist of the copy (nsrsa_lvs.spice)
# must differ from the schematic in MD1's l alone, by +0.015 um (else a setup error: the layout has
# moved); then LVS of the copy (flow/layout.tcl lvs nsrsa -dir).
# Exit 0 = caught, 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
obra::size_fault nsrsa_lvs_tol_l "MD1 +15 nm in L" {sg13_lv_nmos RSTB VSS {D1 VSS}} l 0.015 {
box 2.34 16.005 2.355 16.515
paint poly
box 2.41 16.11 2.425 16.185
erase ndiff
box 2.41 16.335 2.425 16.41
erase ndiff
}
