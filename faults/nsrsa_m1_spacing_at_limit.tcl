#!/usr/bin/env tclsh
# DELIBERATE JUST-INSIDE TEST COPY (twin of the planted bug faults/nsrsa_m1_spacing.tcl, not a design
# change): two Metal1 shapes exactly 0.180 um apart, the M1.b minimum space, in the leaf cell
# nsrsa. In the real layout the 0.30 x 0.30 um metal1 pad on the RSTB poly contact of MR1
# (x 1.605-1.905, y 24.63-24.93) lies 0.200 um below the VDD metal1 strap over the upper n-tap
# (bottom edge y 25.13). The copy of build/nsrsa/nsrsa.mag grows the pad upward by 0.020 um to
# y 24.95, so the edit makes the 0.180 gap. Written to build/faults/nsrsa_m1_spacing_at_limit/.
# The gap is measured on layer Metal1 8/0 of the copy's GDS (flow/gap.py; not 0.180 = setup
# error). The DRC of the copy (flow/layout.tcl drc nsrsa -dir) must PASS (obra::drc_verdict ok:
# KLayout 0, Magic 0).
# Exit 0 = passes as it must, 1 = the DRC failed it, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
obra::gap_twin nsrsa_m1_spacing_at_limit nsrsa Metal1 8 0 {1.755 24.78} {1.755 25.28} 0.180 {
box 1.605 24.93 1.905 24.95
paint metal1
}
