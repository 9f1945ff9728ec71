#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault, not a design change): two MiM plates 0.595 um apart, one 5 nm grid step
# below the MIM.b minimum space of 0.60 um (one step past the limit). Copy of build/nsrsa/nsrsa.mag in which the bottom-row
# C1 unit of column K (x 1.48-2.64, y 0.82-1.98) is grown upward by 0.845 um to y 2.825, facing
# the next C1 unit of column K (y 3.42) across 0.595 um; both sit on the one BL Metal5 plate
# (x 0.88-3.24 there, so the MIM.c 0.60 enclosure is kept). The growth is painted as
# mimcapcontact, the type every unit of the real layout is drawn in (grown as plain mimcap, the
# twin's copy also drew Magic's "MiM cap spacing to unrelated metal6 (MIM.e)" over the grown part,
# though the TopMetal1 there is the unit's own A plate; KLayout did not flag it). Written to
# build/faults/nsrsa_mim_spacing/. Its twin faults/nsrsa_mim_spacing_at_limit.tcl grows the same
# plate 5 nm less (gap 0.600) and must pass the whole DRC.
# The gap is measured on layer MIM 36/0 of the copy's GDS (flow/gap.py). The DRC of the copy
# (flow/layout.tcl drc nsrsa -dir: KLayout full kit deck, Magic drc(full)) must report KLayout
# MIM.b and no other KLayout rule, and Magic its own MiM spacing rule (MIM.b) and no other.
# Exit 0 = caught, 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
obra::gap_fault nsrsa_mim_spacing nsrsa MiM MIM.b {MiM cap spacing < *(MIM.b)} 36 0 {2.06 1.40} {2.06 4.00} 0.595 {
box 1.48 1.98 2.64 2.825
paint mimcapcontact
}
