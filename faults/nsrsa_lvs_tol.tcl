#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (planted layout fault) at the edge of the LVS size tolerance: M8 of
# the NSR-SA (output-inverter NMOS Y -> QB, schematic W/L 0.70/0.13 um) drawn 10 nm wider,
# W 0.71 um, 1.42 % of the mean of 0.71 and 0.70. Caught only when netgen mismatches with a
# property error (on w) AND KLayout mismatches. Its just-inside twin (M8 +5 nm, must pass netgen):
# faults/nsrsa_lvs_tol_w_inside.tcl; the same edge in L: faults/nsrsa_lvs_tol_l.tcl and
# faults/nsrsa_lvs_tol_l_inside.tcl.
# The tolerances the LVS setup uses for the MOS devices (read in the kit files):
#   netgen  $PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl: sg13_lv_nmos and
#           sg13_lv_pmos are in the MOS list (lines 123-124), whose loop sets  property ...
#           tolerance {w 0.01} {l 0.01}  for both netlists (lines 136 and 145): 1 % on W and on L.
#           netgen takes the difference relative to the mean of the two values: it prints
#           delta=1.42% for W 0.71 against 0.70 (0.01/0.705; against 0.70 alone it would be 1.43%)
#           and delta=1.49% for L 1.015 against 1.0 (0.015/1.0075; 1.50% against 1.0).
#   KLayout $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs: the MOS classes
#           (mos4('sg13_lv_nmos') and mos4('sg13_lv_pmos'), rule_decks/mos_extraction.lvs lines
#           35 and 61) get no equal_parameters; the deck sets tolerances only for the inductors
#           (rule_decks/custom_devices.lvs lines 84-89, 5 %) and the diodes (lines 140-144,
#           1 %). W and L are then compared by KLayout's default, without a tolerance: a 5 nm
#           step on 0.70 um (0.71 %, the twin) mismatches in KLayout. (By hand with the klayout
#           python module 0.30.12 of $PYTHON_EXE, two one-MOS netlists: W 0.7 against 0.7000001
#           um match, against 0.700001 um they do not.)
# Magic's grid is 5 nm (the .mag is written at magscale 1 2: one unit 0.005 um). A step d is
# inside netgen's 1 % when d/(x + d/2) <= 1 %, so the smallest step, 5 nm, stays inside only on
# a size x of at least 0.4975 um. Why W and L use two different devices: every NSR-SA device
# with W >= 0.5 um (M2 0.6/0.25, MR1 0.6/0.13, MR2 0.5/0.13, M8 0.7/0.13) has L <= 0.25 um,
# and the only devices with L >= 0.5 um (MD1 and MD2, 0.15/1.0) have W 0.15 um (5 nm there
# is 3.28 %): no device has an on-grid just-past and just-inside step for both W and L. W
# is planted on M8 (0.70: +5 nm 0.71 % inside, +10 nm 1.42 % past, the nearest to 1 % of all
# devices' W steps past it), L on MD1 (1.0: +10 nm 0.995 % inside, +15 nm 1.49 % past).
# The edit: the n-diffusion of M8 (gate x 3.015-3.145, y 19.66-20.36 in build/nsrsa/nsrsa.mag)
# with its source and drain regions (x 2.11-3.75) extended up by 10 nm, the gate poly by the same
# so its end cap stays 0.18 um. Written to build/faults/nsrsa_lvs_tol/; the extracted netlist
# of the copy (nsrsa_lvs.spice) must differ from the schematic in M8's w alone, by +0.010 um
# (else a setup error: the layout has moved); then LVS of the copy (flow/layout.tcl lvs nsrsa
# -dir). Measured by hand on the copy: KLayout DRC (main + maximal) 0, Magic drc(full) 0.
# Exit 0 = caught, 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
obra::size_fault nsrsa_lvs_tol "M8 +10 nm" {sg13_lv_nmos Y VSS {QB VSS}} w 0.010 {
box 2.11 20.36 3.75 20.37
paint ndiff
box 3.015 20.54 3.145 20.55
paint poly
}
