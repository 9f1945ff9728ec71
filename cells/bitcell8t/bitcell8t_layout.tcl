# bitcell8t_layout.tcl -- hand-painted 8T SRAM bitcell: the 6T core of cells/bitcell (same shapes,
# moved up by D) with a decoupled read port below it (ordinary SG13G2 rules).
# Run: tclsh flow/layout.tcl gds bitcell8t  -> build/bitcell8t/bitcell8t.{mag,gds} (top cell bitcell8t)
#
# Floorplan (abutment box 0 0 2.76 3.77: the 6T column pitch; tile mirrored in Y like the 6T):
#   y 0      ptap (VSS) centred on the bottom edge, shared with the mirrored row below
#   y 0.29   RWL metal1 strap, poly contact onto the vertical RWL gate (as the 6T's WL)
#   y 0.59   read row: RBL | MR1 (gate RWL) | RN | MR2 (gate QB = poly1 of the core, extended
#            down) | VSS   -- the left half of the 6T's n row, W = 0.40
#   y D..    the 6T core (cells/bitcell/bitcell_layout.tcl, every shape moved up by D = 1.14):
#            WL strap, n row, cross-coupling, p row, VDD rail and ntap on the top edge
# RBL: vertical metal3 at x 0.12-0.42 (via1 + via2 stacked on the RBL contact; metal2 there is
#   taken by the core's BL pad), 0.28 left of BL (metal2) and 1.57 from BLB (metal3).
# BL metal2, BLB metal3, VSS metal2 run through as in the 6T cell; the core's own ptap is not
# repeated (the cell's one ptap is at the bottom edge, one ntap at the top edge: LU.a/LU.b).

source [file join [file dirname [file normalize [info script]]] .. .. flow magic_lib.tcl]
set W 2.76
set D 1.14
set H [expr {2.63 + $D}]
obra::begin bitcell8t

# a shape of the 6T core, at its cells/bitcell coordinates moved up by D
proc core {layer x1 y1 x2 y2} {
    global D
    obra::rect $layer $x1 [expr {$y1+$D}] $x2 [expr {$y2+$D}]
}

# ======================= read port =======================
obra::rect ndiff 0.12 0.59 1.53 0.99               ;# read row, W 0.40
obra::rect poly 0.46 0.215 0.59 1.17               ;# MR1 gate (RWL), end cap 0.18 above the row
obra::rect poly 0.375 0.215 0.675 0.515            ;# RWL contact pad
obra::rect pc 0.445 0.285 0.605 0.445
obra::rect poly 0.97 0.41 1.10 [expr {0.41+$D}]    ;# MR2 gate: poly1 (QB) extended down
obra::rect ndc 0.19 0.71 0.35 0.87                 ;# RBL
obra::rect ndc 1.30 0.71 1.46 0.87                 ;# VSS
obra::rect m1 0 0.285 $W 0.445                     ;# RWL strap
obra::rect m1 0.125 0.63 0.415 0.95                ;# RBL pad
obra::rect m1 1.235 0.63 1.525 0.95                ;# VSS pad
obra::rect via1 0.17 0.69 0.37 0.89                ;# RBL: via1 + via2 stacked
obra::rect m2 0.10 0.57 0.49 1.01                  ;# RBL metal2 pad (0.21 from BL's metal2)
obra::rect via2 0.17 0.69 0.37 0.89
obra::rect metal3 0.12 0 0.42 $H                   ;# RBL
obra::rect via1 1.28 0.69 1.48 0.89                ;# VSS contact -> VSS metal2
# ptap (VSS) on the bottom edge
obra::rect psd 0.95 -0.15 1.81 0.15
obra::rect psc 1.30 -0.08 1.46 0.08
obra::rect m1 1.10 -0.105 1.66 0.105
obra::rect via1 1.28 -0.10 1.48 0.10

# ======================= 6T core (cells/bitcell/bitcell_layout.tcl, y + D) =======================
# --- n row
core ndiff 0.12 0.59 2.64 0.89
core ndiff 0.66 0.89 2.10 1.19
core ndiff 2.37 0.59 2.67 1.28
# --- p row
core pdiff 0.60 1.97 0.90 2.27
core pdiff 0.90 1.97 1.23 2.12
core pdiff 1.23 1.97 1.53 2.27
core pdiff 1.53 1.97 1.86 2.12
core pdiff 1.86 1.97 2.16 2.27
core nwell 0 1.66 $W 3.02
# --- poly
core poly 0.46 0.215 0.59 1.07
core poly 0.375 0.215 0.675 0.515
core poly 2.17 0.215 2.30 1.07
core poly 2.085 0.215 2.385 0.515
core poly 0.97 0.41 1.10 2.30
core poly 0.99 1.26 1.29 1.56
core poly 1.66 0.41 1.79 2.30
core poly 1.47 1.60 1.77 1.90
core pc 0.445 0.285 0.605 0.445
core pc 2.155 0.285 2.315 0.445
core pc 1.06 1.33 1.22 1.49
core pc 1.54 1.67 1.70 1.83
# --- diffusion contacts
core ndc 0.19 0.66 0.35 0.82   ;# BL
core ndc 0.70 0.66 0.86 0.82   ;# Q
core ndc 1.30 0.80 1.46 0.96   ;# VSS
core ndc 1.90 0.66 2.06 0.82   ;# QB
core ndc 2.44 1.05 2.60 1.21   ;# BLB (raised)
core pdc 0.67 2.04 0.83 2.20   ;# Q
core pdc 1.30 2.04 1.46 2.20   ;# VDD
core pdc 1.93 2.04 2.09 2.20   ;# QB
# --- ntap on the top edge (shared with the mirrored row above)
core nsd 0.86 2.48 1.90 2.78
core nsc 1.30 2.55 1.46 2.71
# --- metal1
core m1 0 0.285 $W 0.445            ;# WL strap
core m1 0 2.43 $W 2.83              ;# VDD rail
core m1 1.25 2.04 1.51 2.43
core m1 0.125 0.635 0.415 0.96      ;# BL pad
core m1 2.28 0.98 2.64 1.34         ;# BLB pad
core m1 1.235 0.67 1.525 1.05       ;# VSS pad
core m1 0.65 0.66 0.91 0.82
core m1 0.67 0.66 0.86 1.15
core m1 0.67 1.15 0.83 2.20
core m1 0.62 2.04 0.88 2.20
core m1 0.67 1.67 1.75 1.83
core m1 1.85 0.66 2.11 0.82
core m1 1.90 0.66 2.09 1.15
core m1 1.93 1.15 2.09 2.20
core m1 1.88 2.04 2.14 2.20
core m1 1.01 1.33 2.09 1.49
# --- via1 / via2, metal2 / metal3
core via1 0.17 0.64 0.37 0.84
core via1 2.29 1.03 2.49 1.23
core via2 2.00 1.03 2.20 1.23
core via1 1.28 0.78 1.48 0.98
core m2 0.16 0.59 0.92 0.89         ;# BL pad
core m2 1.80 0.98 2.50 1.28         ;# BLB pad
obra::rect m2 0.70 0 0.92 $H        ;# BL
obra::rect metal3 1.99 0 2.21 $H    ;# BLB
obra::rect m2 1.235 -0.105 1.525 $H ;# VSS

# --- ports (schematic order: BL BLB WL RBL RWL VDD VSS)
obra::pin BL  metal2 1 0.70 [expr {1.2+$D}] 0.92 [expr {1.4+$D}]
obra::pin BLB metal3 2 1.99 [expr {1.5+$D}] 2.21 [expr {1.7+$D}]
obra::pin WL  metal1 3 0.0 [expr {0.285+$D}] 0.2 [expr {0.445+$D}]
obra::pin RBL metal3 4 0.12 1.5 0.42 1.7
obra::pin RWL metal1 5 0.0 0.285 0.2 0.445
obra::pin VDD metal1 6 0.0 [expr {2.43+$D}] 0.2 [expr {2.83+$D}] power
obra::pin VSS metal2 7 1.235 1.2 1.525 1.4 ground

# internal nodes (not ports): x1.q / x1.qb / x1.rn in the benches
obra::netlabel Q  metal1 0.67 [expr {1.2+$D}] 0.83 [expr {1.3+$D}]
obra::netlabel QB metal1 1.93 [expr {1.6+$D}] 2.09 [expr {1.7+$D}]
obra::netlabel RN ndiff 0.70 0.74 0.86 0.84

obra::finish bitcell8t $W $H
quit -noprompt
