#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault, not a design change): two Metal1 shapes 0.175 um apart, one 5 nm grid step
# inside the M1.b minimum space of 0.18 um, in the leaf cell nsrsa. Copy of build/nsrsa/nsrsa.mag
# in which the 0.30 x 0.30 um metal1 pad on the RSTB poly contact of MR1 (x 1.605-1.905,
# y 24.63-24.93) is grown upward by 0.025 um to y 24.955, facing the bottom edge of the VDD metal1
# strap over the upper n-tap (y 25.13) across 0.175 um (0.200 in the real layout). Written to
# build/faults/nsrsa_m1_spacing/. Its twin faults/nsrsa_m1_spacing_at_limit.tcl grows the same
# pad 5 nm less (gap 0.180) and must pass the whole DRC.
# The gap is measured on layer Metal1 8/0 of the copy's GDS (flow/gap.py). The DRC of the copy
# (flow/layout.tcl drc nsrsa -dir: KLayout full kit deck, Magic drc(full)) must report KLayout
# M1.b and no other KLayout rule, and Magic its own metal1 spacing rule (M1.b) and no other.
# Exit 0 = caught, 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
obra::gap_fault nsrsa_m1_spacing nsrsa Metal1 M1.b {Metal1 spacing < *(M1.b)} 8 0 {1.755 24.78} {1.755 25.28} 0.175 {
box 1.605 24.93 1.905 24.955
paint metal1
}
