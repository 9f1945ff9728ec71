#!/usr/bin/env tclsh
# DELIBERATE JUST-INSIDE TEST COPY (a twin that must pass netgen) of the planted fault
# faults/nsrsa_lvs_tol_l.tcl: MD1 of the NSR-SA (schematic W/L 0.15/1.0 um) drawn 10 nm longer, L
# 1.010 um, 0.995 % of the mean of 1.010 and 1.0: inside the 1 % L tolerance of the kit's netgen
# setup ($PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl lines 136 and 145; the
# tolerances, the 5 nm grid and why W and L are planted on two different devices: the header of
# faults/nsrsa_lvs_tol.tcl). It passes, as it must, when netgen matches with no property error; the
# message states KLayout's verdict and the LVS verdict (obra::lvs_verdict) as measured (KLayout's
# deck gives the MOS classes no tolerance, so KLayout is expected to mismatch).
# The edit: as nsrsa_lvs_tol_l.tcl with 10 nm instead of 15: MD1's gate poly lengthened on the
# drain (D1) side over the 0.15 um wide diffusion (box x 2.34-2.35, y 16.005-16.515 in
# build/nsrsa/nsrsa.mag) and the 0.30 um wide drain diffusion moved back by the same (x 2.41-2.42,
# y 16.11-16.185 and 16.335-16.41 erased). Written to build/faults/nsrsa_lvs_tol_l_inside/; the
# extracted netlist of the copy must differ from the schematic in MD1's l alone, by +0.010 um (else
# a setup error); then LVS of the copy (flow/layout.tcl lvs nsrsa -dir). Measured by hand on the
# copy: KLayout DRC (main + maximal) 0, Magic drc(full) 0.
# Exit 0 = passes as it must, 1 = fails (netgen mismatch or a property error), 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
obra::size_twin nsrsa_lvs_tol_l_inside "MD1 +10 nm in L" {sg13_lv_nmos RSTB VSS {D1 VSS}} l 0.010 {
box 2.34 16.005 2.35 16.515
paint poly
box 2.41 16.11 2.42 16.185
erase ndiff
box 2.41 16.335 2.42 16.41
erase ndiff
}
