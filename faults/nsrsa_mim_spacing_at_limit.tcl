#!/usr/bin/env tclsh
# DELIBERATE JUST-INSIDE TEST COPY (twin of the planted bug faults/nsrsa_mim_spacing.tcl, not a design
# change): two MiM plates exactly 0.600 um apart, the MIM.b minimum space. The real layout has no
# plate grown here: the bottom-row C1 unit of column K (x 1.48-2.64, y 0.82-1.98) lies 1.44 um
# below the next C1 unit of column K (y 3.42). The copy of build/nsrsa/nsrsa.mag grows that unit
# upward by 0.84 um to y 2.82 (painted as mimcapcontact, the type of every real unit), so the
# edit itself makes the 0.600 gap; both plates sit on the one BL Metal5 plate (x 0.88-3.24
# there: the MIM.c 0.60 enclosure is kept). Written to build/faults/nsrsa_mim_spacing_at_limit/.
# The gap is measured on layer MIM 36/0 of the copy's GDS (flow/gap.py; not 0.600 = setup error).
# The DRC of the copy (flow/layout.tcl drc nsrsa -dir) must PASS (obra::drc_verdict ok:
# KLayout 0, Magic 0).
# Exit 0 = passes as it must, 1 = the DRC failed it, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
obra::gap_twin nsrsa_mim_spacing_at_limit nsrsa MiM 36 0 {2.06 1.40} {2.06 4.00} 0.600 {
box 1.48 1.98 2.64 2.82
paint mimcapcontact
}
