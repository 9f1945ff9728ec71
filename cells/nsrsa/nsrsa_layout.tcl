# nsrsa_layout.tcl -- offset-compensated non-strobed SA (cells/nsrsa/nsrsa.spice), hand-painted.
# Run: tclsh flow/layout.tcl gds nsrsa   (writes build/nsrsa/nsrsa.mag and .gds)
#
# Abutment box 5.52 um wide (two bitcell columns) x 26.56 um (146.6 um2); drawn over every layer 5.88 x 26.56 um
# (156.2 um2: the p+ ring's sides, centred on the box edges and shared with the neighbours, overhang it by
# 0.15 um, their pSD implant by 0.18 um). All MOS devices sit UNDER the capacitor stack (MiM caps are
# between Metal5 and TopMetal1).
#
# Capacitors: 20 unit cap_cmim 1.16 x 1.16 um and C2 (1.64 x 2.92 um). PLUS (first terminal) = MIM top plate (Vmim +
# TopMetal1), MINUS = Metal5 bottom plate:
#   C1 (17) A over BL, CK (1) A over D, dummies (2, top row) A over A  -> one TopMetal1 plate A
#   C2 (1)  X over B                                           -> one TopMetal1 plate X
# Rules that set the geometry (Magic drc(full) and the kit deck):
#   TopMetal1 width/space 1.64 and 0.82 from the cell edges -> TopMetal1 only in x 0.82-4.70,
#     A and X plates stacked, 1.64 apart; MIM space 0.60 within one bottom plate;
#   Metal5 encloses MIM by 0.60 and wide Metal5 needs 0.24 space -> MIMs on different bottom
#     plates 1.44 apart;
#   TopVia1 1.12 from any MIM contact (Magic), Via4 0.81 from any MIM (Magic MIM.i).
# Array (MIM lower-left corners), columns "K" x 1.48 (CK at 0.94) and "T" x 3.54:
#   y 0.82  C1 K, C1 T             (bottom row on the BL plate; TopVia1 A on its own Metal5 island
#                                  3.76-4.38 x 3.10-3.72 with via4 at (4.00, 3.41), >= 1.33 from every MIM)
#   col K:  C1 3.42 5.18 6.94 | CK 9.54 | C1 12.14 13.90 15.66 17.42
#   col T:  C1 4.84 + k*1.76 (k = 0..7)
#   y 20.02 dummy K, dummy T       (top A plate)
#   X:      C2 x 3.06-4.70, y 22.82-25.74 (B plate); TopVia1 X at (1.14, 24.42). The X plate is L-shaped
#           (x 3.06-4.70 over C2, arm y 24.10-25.74 over the TopVia1): little A-X coupling
# Bottom plates: A (top dummies, and the TopVia1 island, joined by metal4), BL (all C1), D (CK island),
# B (C2). Via4 landings: A TopVia1 island (4.00, 3.41), D (0.535, 11.60) on a finger of the CK
# island, BL (0.535, 14.48), A top (2.30, 22.10), X (0.80, 24.73), B (2.63, 24.80).
#
# Transistors (block y 15.46-26.21), one p+ substrate ring (VSS) around all of them; its left
# and right sides are centred on the cell edges (shared with the neighbouring SA). Inside:
#   RP3  n: VSS|MD1(RSTB)|D1            p: VDD|MD2(RSTB)|D1        (shared gate)
#   ntap (VDD) in nwell NA
#   RP2  p: D|MD4(D1)|VDD|M5(Y)|QP|M6(D1)|QB
#        n: D|MD3(D1)|VSS|M8(Y)|QB|M9(D1)|VSS                     (shared gates)
#   ptap strip (VSS)
#   RP1  n: Y|M7(X)|A|MR1N(RST)|X|M1(A)|VSS|M3(B)|Y|MR2(RST)|B
#        p:        A|MR1(RSTB)|X|M2(A)|VDD|M4(B)|Y|MR2P(RSTB)|B (gates A, B shared)
#   ntap (VDD) in nwell NB
# Straps (full width, abut with the neighbours): VSS metal1 on the ring's top (25.91-26.21)
# and bottom (15.46-15.76) sides; RST metal3 y 21.79-21.99; RSTB metal3 y 24.68-24.88;
# VDD metal3 y 25.26-25.46.
# Pins: BL metal2 at the top edge, x 0.16-0.38 (the left column's BL); QB metal2 at the
# bottom edge, x 4.95-5.15. Internal names A X Y B D D1 QP are labelled for the benches.

source [file join [file dirname [file normalize [info script]]] .. .. flow magic_lib.tcl]
set W 5.52
set H 26.56
set H0 31.65
obra::begin nsrsa

# =============================================================== transistors
# Drawn in the block's own frame (top edge H0 = 31.65), then moved down by H0 - H.
# --- p+ ring (VSS), sides centred on the cell edges
set rb 20.55; set rt 31.30
obra::tapring p -0.15 $rb [expr {$W+0.15}] $rt
obra::tapstrip p 0.15 25.80 [expr {$W-0.15}] 26.10 0.25   ;# VSS strip between RP1 and RP2
# --- n-wells and n-taps (VDD)
obra::rect nwell 0.39 28.40 5.13 30.76                       ;# NB
obra::tapstrip n 0.63 30.22 4.89 30.52
obra::rect nwell 0.39 21.82 5.13 24.30                       ;# NA
obra::tapstrip n 0.63 22.80 4.89 23.10

# --- RP1 (n yc 27.45, p yc 29.30)
set yn1 27.45; set yp1 29.30
set n1 [obra::chain n 0.75 $yn1 {
    {Y 0.37} {X 0.13 0.30} {A 0.44} {RST 0.13 0.15} {X 0.70} {A 0.25 0.30}
    {VSS 0.60} {B 0.25 0.15} {Y 0.60} {RST 0.13 0.50} {B 0.37}}]
set p1 [obra::chain p 1.32 $yp1 {
    {A 0.37} {RSTB 0.13 0.60} {X 0.70} {A 0.25 0.60}
    {VDD 0.60} {B 0.25 0.30} {Y 0.60} {RSTB 0.13 0.15} {B 0.37}}]
# shared gates A (x 2.52-2.77) and B (3.37-3.62): poly through the gap
obra::rect poly 2.52 27.50 2.77 29.40
obra::rect poly 3.37 27.50 3.62 29.40
obra::pcont 2.645 27.95 1
obra::pcont 3.495 27.95 1
# RST gates below the n row: MR1N (1.69-1.82) straight down, MR2 (4.22-4.35) by a stub
obra::rect poly 1.69 26.90 1.82 27.40
obra::pcont 1.755 26.98 1
obra::rect poly 4.22 26.83 4.35 27.40
obra::rect poly 4.22 26.83 4.57 27.13
obra::pcont 4.57 26.98 1
# M7 gate (X, 1.12-1.25) below the n row
obra::rect poly 1.12 26.90 1.25 27.40
obra::pcont 1.185 26.98 1
# RSTB gates above the p row
obra::rect poly 1.69 29.60 1.82 29.95
obra::pcont 1.755 29.87 1
obra::rect poly 4.22 29.50 4.35 29.95
obra::pcont 4.285 29.87 1
# S/D straps through the gap (n contact to p contact): A 1.47, X 2.17, Y 3.92, B 4.57
foreach x {1.47 2.17 3.92 4.57} { obra::vw 1 $x $yn1 $yp1 0.16 }
# VSS down to the strip, VDD up to the n-tap
obra::vw 1 3.07 25.95 $yn1 0.16
obra::vw 1 3.07 $yp1 30.45 0.16

# --- RP2 (p yc 23.60 below, n yc 25.10 above)
set yp2 23.60; set yn2 25.10
set p2 [obra::chain p 0.97 $yp2 {
    {D 0.72} {D1 0.35 0.30} {VDD 0.975} {Y 0.13 0.30} {QP 0.675} {D1 0.13 0.30} {QB 0.50}}]
set n2 [obra::chain n 0.97 $yn2 {
    {D 0.72} {D1 0.35 0.15} {VSS 0.975} {Y 0.13 0.70} {QB 0.675} {D1 0.13 0.30} {VSS 0.50}}]
# shared gate poly through the gap: D1 col1 1.34-2.04, Y col2 3.015-3.145 (M5 and M8 aligned),
# D1 col3 3.82-3.95
obra::rect poly 1.69 23.70 2.04 25.00
obra::rect poly 3.82 23.70 3.95 25.00
obra::rect poly 3.015 23.70 3.145 24.35
obra::rect poly 3.015 24.30 3.145 25.00
obra::pcont 1.865 24.02
obra::pcont 3.885 24.02
obra::pcont 3.08 24.50
obra::hw 1 1.865 3.885 24.02 0.16                 ;# D1 between its two gates
obra::vw 1 1.12 $yp2 $yn2 0.16                   ;# D strap
# QB: p (4.30, 23.60) -> y 24.50 -> n (3.4825, 25.10)
obra::vw 1 4.30 $yp2 24.50 0.16
obra::hw 1 3.4825 4.30 24.50 0.16
obra::vw 1 3.4825 24.50 $yn2 0.16
# VDD down to the n-tap, VSS up to the strip
obra::vw 1 2.5275 22.95 $yp2 0.16
obra::rect metal1 3.3325 23.45 3.6325 23.75          ;# QP contact pad (min area)
obra::vw 1 2.5275 $yn2 25.95 0.16
obra::vw 1 4.30 $yn2 25.95 0.16

# --- RP3 (n yc 21.35, p yc 22.30)
set yn3 21.35; set yp3 22.30
set n3 [obra::chain n 0.97 $yn3 {{VSS 0.37} {RSTB 1.00 0.15} {D1 0.67}}]
set p3 [obra::chain p 0.97 $yp3 {{VDD 0.37} {RSTB 1.00 0.15} {D1 0.67}}]
obra::rect poly 1.34 21.45 2.34 22.20
obra::pcont 1.69 21.75
obra::vw 1 2.86 $yn3 $yp3 0.16                   ;# D1 strap
obra::vw 1 1.12 20.70 $yn3 0.16                  ;# VSS down to the ring
obra::vw 1 1.12 $yp3 22.95 0.16                  ;# VDD up to the n-tap

# =============================================================== routing
set P38 {0.38 0.38}; set P30 {0.30 0.30}
# RST: stacks on the two pcs onto the metal3 strap
obra::rect metal3 0 26.88 $W 27.08
obra::via 1 1.755 26.98 $P30 {0.48 0.30}; obra::via 2 1.755 26.98 {0.48 0.30} $P30
obra::via 1 4.57 26.98 $P30 {0.30 0.48};  obra::via 2 4.57 26.98 {0.30 0.48} $P30
# RSTB: strap, stacks on the RP1 pcs; RP3 pc via metal2 at x 0.40
obra::rect metal3 0 29.77 $W 29.97
foreach x {1.755 4.285} {
    obra::via 1 $x 29.87 $P30 {0.30 0.48}; obra::via 2 $x 29.87 {0.30 0.48} $P30
}
obra::via 1 1.69 21.75
obra::hw 2 0.40 1.69 21.75
obra::vw 2 0.40 21.75 29.87
obra::via 2 0.40 29.87
# VDD: strap over the top n-tap, stacks; lower n-tap via metal2 at x 5.05
obra::rect metal3 0 30.35 $W 30.55
foreach x {1.00 2.30 3.07} { obra::stack 1 3 $x 30.45 $P38 }
obra::rect metal1 4.80 22.80 5.155 23.10
obra::via 1 5.05 22.95 {0.21 0.30}
obra::vw 2 5.05 22.95 30.45
obra::via 2 5.05 30.45
# A: stack from the RP1 A strap up to metal4 (landing of the A route, drawn after the move)
obra::via 1 1.47 27.95; obra::via 2 1.47 27.95 $P30 $P38; obra::via 3 1.47 27.95 $P38 $P30
obra::hw 2 1.47 2.645 27.95                      ;# A jumper to the shared gate A
obra::via 1 2.645 27.95 $P30 {0.40 0.22}
# X: stack from the X strap up to metal4 (landing of the X route)
obra::via 1 2.17 28.95 $P30 $P38; obra::via 2 2.17 28.95 $P38 $P38; obra::via 3 2.17 28.95 $P38 $P30
# X to the M7 gate: X strap down to 26.50, metal2 jumper to the M7 pc
obra::vw 1 2.17 26.45 $yn1 0.16
obra::via 1 2.17 26.45 $P30 {0.40 0.22}
obra::hw 2 1.185 2.17 26.45
obra::vw 2 1.185 26.45 26.98
obra::via 1 1.185 26.98 $P30 {0.22 0.40}
# Y: M7 source (0.90) up to 28.42, metal2 jumper to the Y strap, metal2 down at 4.05 to RP2
# The jumper is metal3 (in metal2 it ran 0.2 um beside the A jumper and the A stack pads: 0.19 fF of
# Y-A coupling), at y 28.45: 0.21 from the A stack's metal3 pad below and the X stack's above
obra::vw 1 0.90 $yn1 28.45 0.16
obra::via 1 0.90 28.45 $P30 $P38; obra::via 2 0.90 28.45 $P38 {0.30 0.22}
obra::hw 3 0.90 4.05 28.45
obra::via 1 3.92 28.45 $P30 {0.40 0.22}; obra::via 2 4.05 28.45 {0.30 0.30} {0.30 0.22}
obra::vw 2 4.05 24.50 28.45
obra::hw 2 3.08 4.05 24.50 0.22
obra::via 1 3.08 24.50 {0.21 0.42} {0.40 0.22}
# B: stack from the B strap up to metal4 (landing of the B route); metal3 jumper to gate B
obra::via 1 4.55 27.95 $P30 {0.30 0.48}; obra::via 2 4.55 27.95 {0.30 0.48} $P30; obra::via 3 4.55 27.95
obra::hw 3 3.495 4.55 27.95
obra::via 1 3.495 27.95 $P30 {0.48 0.30}; obra::via 2 3.495 27.95 {0.48 0.30} $P30
# D: stack up to metal4 (landing of the D route) on the MD4 D contact
obra::stack 1 4 1.12 23.60 $P38
# D1: RP3 strap -> metal2 x 2.56 -> jog to 2.15 -> via onto the D1 line of RP2
obra::hw 1 2.56 2.86 21.75 0.30                  ;# D1 jog: the metal2 stays at x 2.56 (clear of the Y metal2)
obra::via 1 2.56 21.75
obra::vw 2 2.56 21.75 24.02
obra::hw 2 2.15 2.56 24.02 0.22
obra::via 1 2.15 24.02 $P30 {0.40 0.22}
# QB: p contact (4.30, 23.60) -> metal2 down to 22.30 -> right to 5.05 (down to the pin after the move)
obra::via 1 4.30 23.60
obra::vw 2 4.30 22.30 23.60
obra::hw 2 4.30 5.05 22.30
# BL: metal4 (route drawn after the move) -> via3/via2 at x 0.27 -> metal2 pin at the top edge
obra::via 2 0.27 31.40 {0.22 0.40} $P38; obra::via 3 0.27 31.40 $P38 $P30
obra::rect metal2 0.16 30.99 0.38 $H0
# VSS straps: metal1 over the ring's bottom and top sides, full width
obra::rect metal1 0 $rb $W [expr {$rb+0.30}]
obra::rect metal1 0 [expr {$rt-0.30}] $W $rt


# block-internal net names (moved with the block)
obra::netlabel Y  metal2 3.85 26.00 4.05 26.20
obra::netlabel B  metal3 3.90 27.85 4.10 28.05
obra::netlabel D  metal1 1.04 24.30 1.20 24.50
obra::netlabel D1 metal2 2.46 22.40 2.66 22.60
obra::netlabel QP metal1 3.55 23.55 3.65 23.65

# --- move the block down into the cell frame
set dy [expr {$H0 - $H}]
box -1 [expr {$rb-0.5}] [expr {$W+1}] [expr {$H0+0.5}]
select area
move s $dy
select clear
set yb [expr {$rb - $dy}]                       ;# ring bottom in the cell frame (15.46)

# QB down to the pin at the bottom edge
obra::rect metal2 4.95 0 5.15 [expr {22.30 - $dy}]

# =============================================================== capacitors
set xK 1.48; set xT 3.54; set xCK 0.94
# bottom plates (metal5) and top plates (TopMetal1) first: Magic keeps the MIM contact
# only when TopMetal1 is painted before it
obra::rect metal5 0.88 0.22 5.30 2.58             ;# BL: bottom row (C1_16, C1_17)
obra::rect metal5 0.88 2.58 3.24 2.82             ;# BL: bottom row joined to col K
obra::rect metal5 0.88 2.82 3.24 8.70             ;# BL: col K below CK
obra::rect metal5 0.88 11.54 3.24 19.18           ;# BL: col K above CK
obra::rect metal5 2.94 4.24 5.30 18.92            ;# BL: col T
obra::rect metal5 0.385 14.33 0.88 14.63          ;# BL: tab for via4
obra::rect metal5 0.34 8.94 2.70 11.30            ;# D: CK island
obra::rect metal5 0.43 11.30 0.64 11.75           ;# D: finger for via4
obra::rect metal5 0.88 19.42 5.30 21.78           ;# A: top dummies
obra::rect metal5 1.85 21.78 2.15 22.25           ;# A: finger for via4
obra::rect metal5 0.65 24.42 1.76 25.04           ;# X: island under TopVia1 X
obra::rect metal5 2.46 22.22 5.30 26.34           ;# B: C2
obra::rect metal5 2.00 24.65 2.46 24.95           ;# B: tab for via4
obra::rect metal6 0.82 0.82 4.70 21.18            ;# A
obra::rect metal6 3.06 22.82 4.70 25.74           ;# X: over C2 (only 1.64 facing the A plate)
obra::rect metal6 0.82 24.10 4.70 25.74           ;# X: arm over TopVia1 X

foreach x [list $xK $xT] { obra::mimunit $x 0.82; obra::mimunit $x 20.02 }   ;# y 0.82: C1 (BL plate), y 20.02: dummies
foreach y {3.42 5.18 6.94 12.14 13.90 15.66 17.42} { obra::mimunit $xK $y }   ;# C1 col K
for {set k 0} {$k < 8} {incr k} { obra::mimunit $xT [expr {4.84 + 1.76*$k}] } ;# C1 col T
obra::mimunit $xCK 9.54                                                     ;# CK
obra::mimunit 3.06 22.82 1.64 2.92                                        ;# C2: one 1.64 x 2.92 MiM

obra::topvia 3.76 3.10           ;# A
obra::topvia 1.14 24.42          ;# X

# via4 from the plates down to metal4 (>= 0.81 from any MIM)
obra::via 4 4.00 3.41           ;# A: TopVia1 island (>= 1.33 from every MIM)
obra::via 4 0.535 11.60 {0.30 0.30} {0.21 0.30}   ;# D
obra::via 4 0.535 14.48          ;# BL
obra::via 4 2.00 22.10           ;# A top
obra::via 4 0.80 24.73           ;# X
obra::via 4 2.15 24.80           ;# B

# =============================================================== metal4 routes (cell frame)
set yD1s 19.86                                   ;# top of the D1 stub (3.2 um)
# A: bottom via4 -> right to x 3.90 (under the BL plate, away from the D route) -> up to
# y 21.45 (below the A dummy plate, 0.8 um clear of the B plate edge at 22.22 and of the B jumper)
# -> left to x 2.30 -> up to the top via4 (22.10) -> left to x 1.47 -> up to the RP1 stack
# (crossing the X strap at x 2.17 rather than running along it: little A-X coupling)
set yA [expr {27.95 - $dy}]
obra::vw 4 3.90 3.41 21.45
obra::hw 4 3.90 4.00 3.41
obra::hw 4 2.00 3.90 21.45                       ;# below the B plate's edge (22.22), away from B
obra::vw 4 2.00 21.45 22.10
obra::hw 4 1.47 2.00 22.10
obra::vw 4 1.47 22.10 $yA
# D: via4 -> right to x 1.61 -> up under the BL plate to the RP2 stack on the MD4 contact (y 18.51):
# the route ends below the BL plate's top (19.18), so no D metal4 lies under the A dummy plate or
# the A TopMetal1 in the 19.18-19.42 gap (measured: less D load than a route up the free left
# margin, which runs beside the BL metal4 track). D-A coupling 0.575 -> 0.271 fF with the shield.
set yD [expr {23.60 - $dy}]
obra::hw 4 0.535 1.61 11.60
obra::vw 4 1.61 11.60 $yD
obra::rect metal4 0.93 [expr {$yD-0.19}] 1.71 [expr {$yD+0.19}]
# VSS shield metal4 between the D route (x 1.61) and the A route (x 3.90), tied to the ring's
# bottom side: without it the two parallel metal4 tracks coupled D to A by 0.22 fF
obra::vw 4 2.75 11.00 19.00
obra::stack 1 4 2.75 [expr {$yb+0.15}] $P38
# D1 stub: metal4 beside the A route (0.21 gap), from the D1 metal2 (RP3 drain; via2 on the via1
# at (2.56, 16.66)) up 3.2 um (0.90 fF extracted). D1 falls before D rises (RSTB -> D1 -> D, both
# before the precharge ends): a negative step that cancels the D-A parasitic (0.27 fF: the CK
# island's Metal5 beyond the MiM, MIM.c 0.6 um, under the A TopMetal1) and lowers the threshold,
# more at the slow corners (it pushes X up before the step, so X runs away less): the length sets the
# centre of the corner spread (analysis/hand_report.md 6e). flow/no_step.tcl freezes D1 as well, so
# nsrsa_polarity does not see it.
obra::via 2 2.56 16.66 {0.30 0.30} {0.30 0.30}
obra::hw 3 2.56 3.49 16.66
obra::via 3 3.49 16.66 {0.30 0.30} {0.20 0.30}
obra::vw 4 3.49 16.66 $yD1s
# BL: via4 -> left to x 0.27 -> up to the pin stack
set yBL [expr {31.40 - $dy}]
obra::hw 4 0.27 0.535 14.48 0.30
obra::vw 4 0.27 14.48 $yBL
# X: via4 -> down to y 23.86 -> right to the X strap stack
set yX [expr {28.95 - $dy}]
obra::vw 4 0.80 $yX 24.73
obra::hw 4 0.80 2.17 $yX
# B: via4 -> right to x 4.55 -> down to the B strap stack
set yB [expr {27.95 - $dy}]
obra::hw 4 2.15 4.55 24.80
obra::vw 4 4.55 $yB 24.80

# =============================================================== labels and pins
set dn [expr {-$dy}]
obra::pin BL   metal2 1 0.16 [expr {$H-0.25}] 0.38 $H
obra::pin RST  metal3 2 0 [expr {26.88+$dn}] 0.2 [expr {27.08+$dn}]
obra::pin RSTB metal3 3 0 [expr {29.77+$dn}] 0.2 [expr {29.97+$dn}]
obra::pin QB   metal2 4 4.95 0 5.15 0.3
obra::pin VDD  metal3 5 0 [expr {30.35+$dn}] 0.2 [expr {30.55+$dn}] power
obra::pin VSS  metal1 6 0 [expr {$rt-0.30+$dn}] 0.2 [expr {$rt+$dn}] ground
obra::netlabel A  metal4 3.80 10.00 4.00 10.20
obra::netlabel X  metal4 0.70 24.10 0.90 24.30

obra::finish nsrsa $W $H
quit -noprompt
