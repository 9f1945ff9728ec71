# precharge_layout.tcl -- bitline precharge/equalise (3 pMOS), pitch-matched to bitcell (2.76 um).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/precharge/precharge_layout.tcl
# Writes build/precharge/precharge.mag and .gds (top cell precharge).
#
# Row A (W=0.90): BL | PCB | VDD | PCB | BLB   = MP1, MP2
# Row B (W=0.30): BL | PCB | BLB               = MPE (gate shared with MP1)
# Gates joined by a poly bar at the bottom with one contact onto the PCB metal1 strap.
# BL: metal2 at the bitcell's x (0.16-0.38). BLB: metal3 at the bitcell's x (2.38-2.60) from the
# bottom edge to a via2/via1 stack on its contact (metal2 only as the via pad, kept left of the
# contact, away from the next column's BL). VDD: metal1 rail + ntap at the top.
# The bottom edge keeps >= 0.49 active/pSD, >= 0.50 metal1 and exactly 0.39 nwell clearance, so the cell abuts
# either edge of a bitcell array (ptap/WL edge or VDD/ntap edge). Nwell spans the full width.

source [file join [file dirname [file normalize [info script]]] .. .. flow magic_lib.tcl]
set W 2.76
set H 3.18
obra::begin precharge

obra::rect nwell 0 0.39 $W 3.09
obra::rect pdiff 0.72 1.31 2.07 2.21     ;# row A (W 0.90)
obra::rect pdiff 0.72 0.8 1.53 1.1     ;# row B
# poly: g1 (MP1 + MPE), g2 (MP2), bar joining them, contact
obra::rect poly 1.06 0.43 1.19 2.39
obra::rect poly 1.60 0.43 1.73 2.39
obra::rect poly 1.06 0.43 1.73 0.73
obra::rect pc   1.30 0.5 1.46 0.66
# diffusion contacts
obra::rect pdc 0.79 1.53 0.95 1.69   ;# BL  (A)
obra::rect pdc 1.30 1.53 1.46 1.69   ;# VDD (A)
obra::rect pdc 1.84 1.53 2.00 1.69   ;# BLB (A)
obra::rect pdc 0.79 0.87 0.95 1.03   ;# BL  (B)
obra::rect pdc 1.30 0.87 1.46 1.03   ;# BLB (B)
# ntap
obra::rect nsd 1.10 2.55 1.66 2.85
obra::rect nsc 1.30 2.62 1.46 2.78
# metal1
obra::rect m1 0 0.5 $W 0.66             ;# PCB strap
obra::rect m1 0 2.5 $W 2.9             ;# VDD rail
obra::rect m1 1.30 1.48 1.46 2.5        ;# VDD contact to rail
obra::rect m1 0.74 0.87 1.00 1.03        ;# BL (B) pad
obra::rect m1 0.79 0.87 0.95 1.74        ;# BL bar
obra::rect m1 0.125 1.2 0.95 1.41       ;# BL to via
obra::rect m1 0.74 0.87 0.95 1.41        ;# (fills the BL notch)
obra::rect m1 1.25 0.87 2.25 1.08        ;# BLB (B) to via
obra::rect m1 1.84 0.87 2.00 1.74        ;# BLB bar
# via1, metal2
obra::rect via1 0.17 1.205 0.37 1.405
obra::rect via1 2.00 0.875 2.20 1.075
obra::rect m2 0.16 0 0.38 $H             ;# BL
obra::rect m2 1.70 0.825 2.25 1.125      ;# BLB via pad (left of the contact bar's end)
obra::rect via2 2.00 0.875 2.20 1.075
obra::rect metal3 1.99 0 2.21 1.125      ;# BLB down to the bitcells

# ports (schematic order: BL BLB PCB VDD)
obra::pin BL  metal2 1 0.16 1.7 0.38 1.9
obra::pin BLB metal3 2 1.99 0.2 2.21 0.4
obra::pin PCB metal1 3 0.0 0.50 0.2 0.66
obra::pin VDD metal1 4 0.0 2.50 0.2 2.90 power

obra::finish precharge $W $H
quit -noprompt
