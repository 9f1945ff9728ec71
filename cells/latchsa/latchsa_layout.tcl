# latchsa_layout.tcl -- clocked latch sense amplifier (cells/latchsa/latchsa.spice), hand-painted.
# Run: tclsh flow/layout.tcl gds latchsa   (writes build/latchsa/latchsa.mag and .gds)
#
# Pitch-matched to one bitcell column pair: 5.52 um wide (like nsrsa), 6.70 um tall.
# BL and BLB are metal2 lines over the full height at the LEFT column's bitcell x
# (BL 0.16-0.38, BLB 2.38-2.60); the right column of the pair is served by the SA row above/below.
#
# Rows (bottom to top):
#   p-tap (VSS, metal1 strap over the full width)
#   MT   n: T|MT(SAE)|VSS                         (SAE contact below it, poly stub)
#   core n: S|MN1(SB)|T|MN2(S)|SB   output n: Q|MO1(SB)|VSS|MD1(S)|SD
#   gap: cross-coupling poly contacts (SB -> MN1/MP1 at y 3.87, S -> MN2/MP2 at y 3.39),
#        output gate contacts (SB -> MO at x 3.505, S -> MD at x 4.015, both y 3.87)
#   core p: S|MP1(SB)|VDD|MP2(S)|SB output p: Q|MO2(SB)|VDD|MD2(S)|SD   (gates shared with n)
#   MI   p: BL|MI1(SAE)|S   SB|MI2(SAE)|BLB       (gates joined by a poly bar above them)
#   n-tap (VDD, metal1 strap over the full width)
# SAE: metal3 strap y 0.70-0.90 (full width) -> x 5.00 -> up to the MI poly bar contact.
# S to the output gate MD: metal3 at y 3.87. Q: metal2 down to the bottom edge at x 3.25.
# VSS: metal1 strap y 0.15-0.45, VDD: metal1 strap y 6.00-6.30, both full width (abut).
# No guard ring (not required here): one p-tap and one n-tap strip (LU.a/LU.b met).
# The output inverter MO and the dummy MD load SB and S alike (MD mirrors MO).

source [file join [file dirname [file normalize [info script]]] .. .. flow magic_lib.tcl]
set W 5.52
set H 6.70
obra::begin latchsa
set P30 {0.30 0.30}; set P38 {0.38 0.38}

# --- wells and taps
obra::rect nwell -0.25 3.55 [expr {$W+0.25}] 6.54
# contacts kept 0.10 from the cell edges: abutting strips keep the 0.18 contact space (Cnt.b)
obra::tapstrip p 0 0.15 $W 0.45 0.10
obra::tapstrip n 0 6.00 $W 6.30 0.10

# --- MT (n, W 1.0), yc 1.52
set ymt 1.52
obra::chain n 1.48 $ymt {{T 0.34} {SAE 0.13 1.00} {VSS 0.34}}
# SAE gate: poly stub below the diffusion to a contact at (1.20, 0.80)
obra::rect poly 1.82 0.65 1.95 1.10
obra::rect poly 1.05 0.65 1.95 0.95
obra::pcont 1.20 0.80
obra::vw 1 2.14 0.30 $ymt 0.16                  ;# VSS to the p-tap

# --- core and output rows: n yc 2.87, p yc 4.34
set yn 2.87; set yp 4.34
obra::chain n 0.74 $yn {{S 0.50} {SB 0.20 0.60} {T 0.38} {S 0.20 0.60} {SB 0.50}}
obra::chain p 0.74 $yp {{S 0.535} {SB 0.13 0.30} {VDD 0.45} {S 0.13 0.30} {SB 0.535}}
obra::chain n 3.10 $yn {{Q 0.34} {SB 0.13 0.60} {VSS 0.38} {S 0.13 0.60} {SD 0.50}}
obra::chain p 3.10 $yp {{Q 0.34} {SB 0.13 0.30} {VDD 0.38} {S 0.13 0.30} {SD 0.50}}
# shared gate poly through the gap (core: g1 1.24-1.44 n / 1.275-1.405 p, g2 1.82-2.02 / 1.855-1.985)
obra::rect poly 1.275 3.15 1.405 4.05
obra::rect poly 1.855 3.15 1.985 4.05
obra::rect poly 3.44 3.15 3.57 4.05
obra::rect poly 3.95 3.15 4.08 4.05
obra::pcont 1.34 3.87 1                          ;# g1 (SB)
obra::pcont 1.92 3.39 1                          ;# g2 (S)
obra::pcont 3.505 3.87 1                         ;# MO gate (SB)
obra::pcont 4.015 3.87 1                         ;# MD gate (S)
# straps n <-> p: S 0.89, SB 2.37, SD 4.43; T down to MT; VDD up; VSS down
obra::vw 1 0.89 $yn $yp 0.16
obra::vw 1 2.37 $yn $yp 0.16
obra::vw 1 4.43 $yn $yp 0.16
obra::vw 1 1.63 $ymt $yn 0.16                    ;# T
obra::vw 1 1.63 $yp 6.15 0.16                    ;# core VDD
obra::vw 1 3.76 $yp 6.15 0.16                    ;# output VDD
obra::vw 1 3.76 0.30 $yn 0.16                    ;# output VSS
# cross-coupling: S -> g2 at y 3.39, SB -> g1 and MO gate at y 3.87
obra::hw 1 0.89 1.92 3.39 0.16
obra::hw 1 1.34 3.505 3.87 0.16

# --- MI row (p, W 0.6), yc 5.09
set ymi 5.09
obra::chain p 0.15 $ymi {{BL 0.34} {SAE 0.13 0.60} {S 0.34}}
obra::chain p 1.88 $ymi {{SB 0.34} {SAE 0.13 0.60} {BLB 0.34}}
# S jog (0.89 -> 0.81) and SB jog (2.37 -> 2.03) at y 4.65
obra::vw 1 0.89 $yp 4.65 0.16
obra::hw 1 0.81 0.89 4.65 0.16
obra::vw 1 0.81 4.65 $ymi 0.16
obra::vw 1 2.37 $yp 4.65 0.16
obra::hw 1 2.03 2.37 4.65 0.16
obra::vw 1 2.03 4.65 $ymi 0.16
# SAE poly bar above the MI gates, contact at (1.20, 5.61)
obra::rect poly 0.49 5.46 2.35 5.59
obra::pcont 1.20 5.61
# BL / BLB: metal2 lines over the full height, vias onto the MI ends
obra::rect metal2 0.16 0 0.38 $H
obra::rect metal2 2.38 0 2.60 $H
obra::via 1 0.27 $ymi {0.30 0.30} {0.22 0.30}
obra::via 1 2.49 $ymi {0.30 0.30} {0.22 0.30}

# --- SAE: stacks to metal3, strap at y 0.80 over the full width, up at x 5.00
obra::via 1 1.20 0.80 $P30 $P38; obra::via 2 1.20 0.80 $P38 $P30
obra::via 1 1.20 5.61 $P30 $P38; obra::via 2 1.20 5.61 $P38 $P30
obra::rect metal3 0 0.70 $W 0.90
obra::vw 3 5.00 0.80 5.61
obra::hw 3 1.20 5.00 5.61
# --- S to the MD gate: metal3 at y 3.87
obra::via 1 0.89 3.87 $P30 $P38; obra::via 2 0.89 3.87 $P38 $P30
obra::hw 3 0.89 4.015 3.87
obra::via 1 4.015 3.87 $P30 $P38; obra::via 2 4.015 3.87 $P38 $P30
# --- Q: vias on both Q contacts, metal2 down to the bottom edge
obra::via 1 3.25 $yn $P30 {0.20 0.30}
obra::vw 1 3.25 $yp 4.55 0.16
obra::via 1 3.25 4.55 $P30 {0.20 0.30}
obra::rect metal2 3.15 0 3.35 4.55

# --- pins (schematic order: BL BLB SAE Q VDD VSS) and internal names
obra::pin BL  metal2 1 0.16 6.40 0.38 $H
obra::pin BLB metal2 2 2.38 6.40 2.60 $H
obra::pin SAE metal3 3 0 0.70 0.2 0.90
obra::pin Q   metal2 4 3.15 0 3.35 0.2
obra::pin VDD metal1 5 0 6.00 0.2 6.30 power
obra::pin VSS metal1 6 0 0.15 0.2 0.45 ground
obra::netlabel S  metal1 0.81 4.75 0.89 4.85
obra::netlabel SB metal1 2.29 3.45 2.45 3.55
obra::netlabel T  metal1 1.55 2.00 1.71 2.10
obra::netlabel SD metal1 4.35 3.45 4.51 3.55

obra::finish latchsa $W $H
quit -noprompt
