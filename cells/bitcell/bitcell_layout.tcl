# bitcell_layout.tcl -- hand-painted 6T SRAM bitcell (ordinary SG13G2 rules).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/bitcell/bitcell_layout.tcl
# Writes build/bitcell/bitcell.mag and .gds (top cell bitcell).
#
# Floorplan (abutment box 0 0 2.76 2.63, tile mirrored in X and Y):
#   y 0      ptap (VSS) centred on the bottom edge, shared with the mirrored row below
#   y 0.29   WL metal1 strap, poly contacts onto the two vertical WL gates
#   y 0.59   n row:  BL | PG1 | Q | PD1 | VSS | PD2 | QB | PG2 | BLB   (gates vertical)
#   y 1.2-2  cross-coupling: QB -> poly1 contact (low), Q -> poly2 contact (high)
#   y 1.97   p row:  Q | PU1 | VDD | PU2 | QB   (in nwell)
#   y 2.63   VDD metal1 rail and ntap centred on the top edge, shared with the row above
# BL, VSS: vertical metal2. BLB: vertical metal3 (same x as its contact, 2.38-2.60) reached by a
# via1+via2 stack on a metal2 pad that extends to the LEFT of the contact: in the unmirrored tile
# the next column's BL metal2 starts 0.32 to the right, and a metal2 BLB beside it over the whole
# bitline coupled ~0.5 fF per cell into the single-ended BL; one layer up it is ~0.02 fF.
# WL: horizontal metal1. VDD: horizontal metal1.
# Every cell carries one ptap and one ntap, so a lone cell and any array meet LU.a/LU.b.

source [file join [file dirname [file normalize [info script]]] .. .. flow magic_lib.tcl]
set W 2.76
set H 2.63
obra::begin bitcell

# --- n row (PG W=0.30 along the bottom, PD W=0.60) ---
obra::rect ndiff 0.12 0.59 2.64 0.89
obra::rect ndiff 0.66 0.89 2.10 1.19
obra::rect ndiff 2.37 0.59 2.67 1.28   ;# BLB drain raised (contact above the BL contact of the next column)
# --- p row (PU W=0.15 channels, 0.30 tall contact pads) ---
obra::rect pdiff 0.60 1.97 0.90 2.27
obra::rect pdiff 0.90 1.97 1.23 2.12
obra::rect pdiff 1.23 1.97 1.53 2.27
obra::rect pdiff 1.53 1.97 1.86 2.12
obra::rect pdiff 1.86 1.97 2.16 2.27
obra::rect nwell 0 1.66 $W 3.02

# --- poly: WL gates (vertical) with contact pads, inverter gates poly1 (=QB), poly2 (=Q)
obra::rect poly 0.46 0.215 0.59 1.07
obra::rect poly 0.375 0.215 0.675 0.515
obra::rect poly 2.17 0.215 2.30 1.07
obra::rect poly 2.085 0.215 2.385 0.515
obra::rect poly 0.97 0.41 1.10 2.30
obra::rect poly 0.99 1.26 1.29 1.56
obra::rect poly 1.66 0.41 1.79 2.30
obra::rect poly 1.47 1.60 1.77 1.90
obra::rect pc 0.445 0.285 0.605 0.445
obra::rect pc 2.155 0.285 2.315 0.445
obra::rect pc 1.06 1.33 1.22 1.49
obra::rect pc 1.54 1.67 1.70 1.83

# --- diffusion contacts ---
obra::rect ndc 0.19 0.66 0.35 0.82   ;# BL
obra::rect ndc 0.70 0.66 0.86 0.82   ;# Q
obra::rect ndc 1.30 0.80 1.46 0.96   ;# VSS
obra::rect ndc 1.90 0.66 2.06 0.82   ;# QB
obra::rect ndc 2.44 1.05 2.60 1.21   ;# BLB (raised)
obra::rect pdc 0.67 2.04 0.83 2.20   ;# Q
obra::rect pdc 1.30 2.04 1.46 2.20   ;# VDD
obra::rect pdc 1.93 2.04 2.09 2.20   ;# QB

# --- taps ---
obra::rect psd 0.95 -0.15 1.81 0.15
obra::rect psc 1.30 -0.08 1.46 0.08
obra::rect nsd 0.86 2.48 1.90 2.78   ;# wide: with the mirrored row the pSD hole around it is >= 0.25 um2 (pSD.l)
obra::rect nsc 1.30 2.55 1.46 2.71

# --- metal1 ---
obra::rect m1 0 0.285 $W 0.445            ;# WL strap
obra::rect m1 0 2.43 $W 2.83              ;# VDD rail
obra::rect m1 1.25 2.04 1.51 2.43         ;# VDD pdc to rail
obra::rect m1 0.125 0.635 0.415 0.96      ;# BL pad
obra::rect m1 2.28 0.98 2.64 1.34         ;# BLB pad (raised)
obra::rect m1 1.235 0.67 1.525 1.05       ;# VSS pad
obra::rect m1 1.10 -0.105 1.66 0.105      ;# ptap pad
obra::rect m1 0.65 0.66 0.91 0.82         ;# Q ndc pad
obra::rect m1 0.67 0.66 0.86 1.15         ;# Q bar (n part)
obra::rect m1 0.67 1.15 0.83 2.20         ;# Q bar (band)
obra::rect m1 0.62 2.04 0.88 2.20         ;# Q pdc pad
obra::rect m1 0.67 1.67 1.75 1.83         ;# Q -> poly2 contact
obra::rect m1 1.85 0.66 2.11 0.82         ;# QB ndc pad
obra::rect m1 1.90 0.66 2.09 1.15         ;# QB bar (n part)
obra::rect m1 1.93 1.15 2.09 2.20         ;# QB bar (band)
obra::rect m1 1.88 2.04 2.14 2.20         ;# QB pdc pad
obra::rect m1 1.01 1.33 2.09 1.49         ;# QB -> poly1 contact

# --- via1 (drawn 0.20, cut 0.19) and metal2 ---
obra::rect via1 0.17 0.64 0.37 0.84
obra::rect via1 2.29 1.03 2.49 1.23          ;# BLB
obra::rect via2 2.00 1.03 2.20 1.23          ;# BLB: metal2 pad -> metal3 line
obra::rect via1 1.28 0.78 1.48 0.98
obra::rect via1 1.28 -0.10 1.48 0.10
obra::rect m2 0.16 0.59 0.92 0.89          ;# BL pad (via1 on the BL contact)
obra::rect m2 0.70 0 0.92 $H               ;# BL (moved in from the cell edge, away from the previous column's BLB)
obra::rect m2 1.80 0.98 2.50 1.28          ;# BLB pad (min area; extends left, away from the next column's BL)
obra::rect metal3 1.99 0 2.21 $H           ;# BLB
obra::rect m2 1.235 -0.105 1.525 $H        ;# VSS

# --- ports (schematic order: BL BLB WL VDD VSS) ---
obra::pin BL  metal2 1 0.70 1.2 0.92 1.4
obra::pin BLB metal3 2 1.99 1.5 2.21 1.7
obra::pin WL  metal1 3 0.0 0.285 0.2 0.445
obra::pin VDD metal1 4 0.0 2.43 0.2 2.83 power
obra::pin VSS metal2 5 1.235 1.2 1.525 1.4 ground

# internal node names (not ports) so extraction and benches can name x1.q / x1.qb
obra::netlabel Q  metal1 0.67 1.2 0.83 1.3
obra::netlabel QB metal1 1.93 1.6 2.09 1.7

obra::finish bitcell $W $H
quit -noprompt
