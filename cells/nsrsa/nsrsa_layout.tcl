# nsrsa_layout.tcl -- offset-compensated non-strobed SA (cells/nsrsa/nsrsa.spice), hand-painted.
# Run: tclsh flow/layout.tcl gds nsrsa   (writes build/nsrsa/nsrsa.mag and .gds)
#
# Cell 5.52 um wide (two bitcell columns), 31.65 um tall (174.7 um2). All MOS devices sit UNDER
# the capacitor stack (MiM caps are between Metal5 and TopMetal1).
#
# Capacitors: 24 unit cap_cmim 1.16 x 1.16 um. PLUS (first terminal) = MIM top plate
# (Vmim + TopMetal1), MINUS = Metal5 bottom plate, as the schematic orders them:
#   C1 (15) BL over A, CK (1) D over A, C2 (2) X over B, dummies (6) VSS over VSS.
# TopMetal1 needs 1.64 um width and 1.64 um space, and Metal5 must surround each MIM by
# 0.60 um, so units sharing a row must share both plates (MIM space 0.60 only between such
# units); groups with another top net need a 1.64 um TopMetal1 gap, and each top net needs a
# TopVia1 landing 1.117 um from any MIM contact. Stack, bottom to top (MIM y, L/R columns):
#   dummies  V1 R(+VSS TopVia1 at L) 1.13 | V2 L R 2.89 | V3 L R 4.65 | V4 R 6.41
#   C1       BL1..BL7 L R 9.21 + k*1.76 | BL8 R 21.53 (+BL TopVia1 at L)
#   CK       R 24.63 (+D TopVia1 at L)
#   C2       X1 R 27.91 (+X TopVia1 at L) | X2 R 29.67
# Columns: L x 1.30-2.46, R x 3.06-4.22. Bottom plates: VSS (dummies), A (C1 + CK, one plate),
# B (C2). TopMetal1 plates: VSS, BL, D, X.
#
# Transistors (y 20.60-31.30), one p+ substrate ring (VSS) around all of them; its left and
# right sides are centred on the cell edges (shared with the neighbouring SA). Inside:
#   RP3  n: VSS|MD1(RSTB)|D1            p: VDD|MD2(RSTB)|D1        (shared gate)
#   ntap (VDD) in nwell NA
#   RP2  p: D|MD4(D1)|VDD|M5(Y)|QP|M6(D1)|QB
#        n: D|MD3(D1)|VSS|M8(Y)|QB|M9(D1)|VSS                     (shared gates)
#   ptap strip (VSS)
#   RP1  n: Y|M7(X)|A|MR1N(RST)|X|M1(A)|VSS|M3(B)|Y|MR2(RST)|B
#        p:        A|MR1(RSTB)|X|M2(A)|VDD|M4(B)|Y|MR2P(RSTB)|B (gates A, B shared)
#   ntap (VDD) in nwell NB
# Straps (full width, abut with the neighbours): VSS metal1 on the ring's top (31.00-31.30)
# and bottom (20.55-20.85) sides; RST metal3 y 26.88-27.08; RSTB metal3 y 29.77-29.97;
# VDD metal3 y 30.35-30.55.
# Pins: BL metal2 at the top edge, x 0.16-0.38 (the left column's BL); QB metal2 at the
# bottom edge, x 4.95-5.15. Internal names A X Y B D D1 QP are labelled for the benches.

source [file join [file dirname [file normalize [info script]]] .. .. flow magic_lib.tcl]
set W 5.52
set H 31.65
obra::begin nsrsa

# =============================================================== capacitors
set xL 1.30; set xR 3.06
# bottom plates (metal5) and top plates (TopMetal1) first: Magic keeps the MIM contact
# only when TopMetal1 is painted before it
obra::rect metal5 0.70 0.53 4.82 8.17             ;# VSS (dummies)
obra::rect metal5 0.70 8.61 4.82 21.53            ;# A: C1 L+R columns
obra::rect metal5 2.46 20.93 4.82 26.39           ;# A: R column up to CK
obra::rect metal5 2.46 27.31 4.82 31.43           ;# B (C2)
obra::rect metal5 4.82 27.65 5.40 28.25           ;# B tab for via4
obra::rect metal6 0.98 0.82 4.22 7.57             ;# VSS
obra::rect metal6 0.98 9.21 4.22 22.99            ;# BL
obra::rect metal6 0.98 24.63 4.22 26.27           ;# D
obra::rect metal6 0.98 27.91 4.22 30.83           ;# X

obra::mimunit $xR 1.13
foreach y {2.89 4.65} { obra::mimunit $xL $y; obra::mimunit $xR $y }
obra::mimunit $xR 6.41
for {set k 0} {$k < 7} {incr k} {
    set y [expr {9.21 + 1.76*$k}]
    obra::mimunit $xL $y; obra::mimunit $xR $y
}
obra::mimunit $xR 21.53          ;# BL8
obra::mimunit $xR 24.63          ;# CK
obra::mimunit $xR 27.91          ;# X1
obra::mimunit $xR 29.67          ;# X2

# TopVia1 landings (metal5 islands; VSS lands on its own bottom plate)
obra::topvia 1.30 1.14           ;# VSS
obra::topvia 1.30 22.05          ;# BL
obra::topvia 1.30 24.95          ;# D
obra::topvia 1.30 28.25          ;# X

# via4 from the plates / islands down to metal4 (>= 0.81 from any MIM)
obra::via 4 1.61 1.45            ;# VSS
obra::via 4 1.61 22.36           ;# BL
obra::via 4 1.61 25.26           ;# D
obra::via 4 1.61 28.56           ;# X
obra::via 4 3.35 23.63           ;# A (between BL8 and CK)
obra::via 4 5.20 27.95           ;# B (tab)

# =============================================================== transistors
# --- p+ ring (VSS), sides centred on the cell edges
set rb 20.55; set rt 31.30
obra::tapring p -0.15 $rb [expr {$W+0.15}] $rt
obra::tapstrip p 0.15 25.80 [expr {$W-0.15}] 26.10 0.25   ;# VSS strip between RP1 and RP2
# --- n-wells and n-taps (VDD)
obra::rect nwell 0.39 28.40 5.13 30.76                       ;# NB
obra::tapstrip n 0.63 30.22 4.89 30.52
obra::rect nwell 0.39 21.82 5.13 24.30                       ;# NA
obra::tapstrip n 0.63 22.80 4.89 23.10

# --- RP1 (n yc 27.45, p yc 29.40)
set yn1 27.45; set yp1 29.40
set n1 [obra::chain n 0.75 $yn1 {
    {Y 0.37} {X 0.13 0.30} {A 0.44} {RST 0.13 0.15} {X 0.70} {A 0.25 0.15}
    {VSS 0.60} {B 0.25 0.15} {Y 0.60} {RST 0.13 0.50} {B 0.37}}]
set p1 [obra::chain p 1.32 $yp1 {
    {A 0.37} {RSTB 0.13 0.50} {X 0.70} {A 0.25 0.30}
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
    {D 0.37} {D1 1.00 0.30} {VDD 0.44} {Y 0.60 0.30} {QP 0.44} {D1 0.13 0.30} {QB 0.50}}]
set n2 [obra::chain n 0.97 $yn2 {
    {D 0.37} {D1 1.00 0.15} {VSS 0.675} {Y 0.13 0.60} {QB 0.675} {D1 0.13 0.30} {VSS 0.50}}]
# shared gate poly through the gap: D1 col1 1.34-2.34, Y col2 (p 2.78-3.38, n 3.015-3.145),
# D1 col3 3.82-3.95
obra::rect poly 1.34 23.70 2.34 25.00
obra::rect poly 3.82 23.70 3.95 25.00
obra::rect poly 2.78 23.70 3.38 24.35
obra::rect poly 3.015 24.30 3.145 25.00
obra::pcont 1.84 24.02
obra::pcont 3.885 24.02
obra::pcont 3.08 24.50
obra::hw 1 1.84 3.885 24.02 0.16                 ;# D1 between its two gates
obra::vw 1 1.12 $yp2 $yn2 0.16                   ;# D strap
# QB: p (4.30, 23.60) -> y 24.50 -> n (3.4825, 25.10)
obra::vw 1 4.30 $yp2 24.50 0.16
obra::hw 1 3.4825 4.30 24.50 0.16
obra::vw 1 3.4825 24.50 $yn2 0.16
# VDD down to the n-tap, VSS up to the strip
obra::vw 1 2.56 22.95 $yp2 0.16
obra::rect metal1 3.45 23.45 3.75 23.75              ;# QP contact pad (min area)
obra::vw 1 2.6775 $yn2 25.95 0.16
obra::vw 1 4.30 $yn2 25.95 0.16

# --- RP3 (n yc 21.35, p yc 22.30)
set yn3 21.35; set yp3 22.30
set n3 [obra::chain n 0.97 $yn3 {{VSS 0.37} {RSTB 1.00 0.15} {D1 0.37}}]
set p3 [obra::chain p 0.97 $yp3 {{VDD 0.37} {RSTB 1.00 0.15} {D1 0.37}}]
obra::rect poly 1.34 21.45 2.34 22.20
obra::pcont 1.84 21.75
obra::vw 1 2.56 $yn3 $yp3 0.16                   ;# D1 strap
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
obra::via 1 1.84 21.75
obra::hw 2 0.40 1.84 21.75
obra::vw 2 0.40 21.75 29.87
obra::via 2 0.40 29.87
# VDD: strap over the top n-tap, stacks; lower n-tap via metal2 at x 5.05
obra::rect metal3 0 30.35 $W 30.55
foreach x {1.00 2.30 3.07} { obra::stack 1 3 $x 30.45 $P38 }
obra::rect metal1 4.80 22.80 5.155 23.10
obra::via 1 5.05 22.95 {0.21 0.30}
obra::vw 2 5.05 22.95 30.45
obra::via 2 5.05 30.45
# A: plate via4 (3.35, 23.63) -> metal4 up to 26.20, left to 1.47, up to the RP1 stack
obra::vw 4 3.35 23.63 26.20
obra::hw 4 1.47 3.35 26.20
obra::vw 4 1.47 26.20 27.95
obra::via 1 1.47 27.95; obra::via 2 1.47 27.95 $P30 $P38; obra::via 3 1.47 27.95 $P38 $P30
obra::hw 2 1.47 2.645 27.95                      ;# A jumper to the shared gate A
obra::via 1 2.645 27.95 $P30 {0.40 0.22}
# X: island via4 (1.61, 28.56) -> metal4 -> stack onto the X strap at (2.17, 28.95)
obra::rect metal4 1.46 28.41 2.32 29.10
obra::via 1 2.17 28.95 $P30 $P38; obra::via 2 2.17 28.95 $P38 $P38; obra::via 3 2.17 28.95 $P38 $P30
# X to the M7 gate: X strap down to 26.50, metal2 jumper to the M7 pc
obra::vw 1 2.17 26.45 $yn1 0.16
obra::via 1 2.17 26.45 $P30 {0.40 0.22}
obra::hw 2 1.185 2.17 26.45
obra::vw 2 1.185 26.45 26.98
obra::via 1 1.185 26.98 $P30 {0.22 0.40}
# Y: M7 source (0.90) up to 28.42, metal2 jumper to the Y strap, metal2 down at 4.05 to RP2
obra::vw 1 0.90 $yn1 28.42 0.16
obra::via 1 0.90 28.42 $P30 {0.30 0.22}
obra::hw 2 0.90 4.05 28.42
obra::via 1 3.92 28.42 $P30 {0.40 0.22}
obra::vw 2 4.05 24.50 28.42
obra::hw 2 3.08 4.05 24.50 0.22
obra::via 1 3.08 24.50 {0.21 0.42} {0.40 0.22}
# B: tab via4 (5.20, 27.95) -> metal4 -> stack on the B strap; metal3 jumper to gate B
obra::hw 4 4.55 5.20 27.95
obra::via 1 4.55 27.95 $P30 {0.30 0.48}; obra::via 2 4.55 27.95 {0.30 0.48} $P30; obra::via 3 4.55 27.95
obra::hw 3 3.495 4.55 27.95
obra::via 1 3.495 27.95 $P30 {0.48 0.30}; obra::via 2 3.495 27.95 {0.48 0.30} $P30
# D: island via4 (1.61, 25.26) -> stack -> metal1 to the D strap
obra::stack 1 4 1.61 25.26 $P38
obra::rect metal1 1.04 25.18 1.61 25.34
# D1: RP3 strap -> metal2 x 2.56 -> jog to 2.15 -> via onto the D1 line of RP2
obra::via 1 2.56 21.75
obra::vw 2 2.56 21.75 24.02
obra::hw 2 2.15 2.56 24.02 0.22
obra::via 1 2.15 24.02 $P30 {0.40 0.22}
# QB: p contact (4.30, 23.60) -> metal2 down to 22.30 -> right to 5.05 -> down to the pin
obra::via 1 4.30 23.60
obra::vw 2 4.30 22.30 23.60
obra::hw 2 4.30 5.05 22.30
obra::rect metal2 4.95 0 5.15 22.30
# BL: island via4 (1.61, 22.36) -> metal4 left to 0.27 -> up to the top -> metal2 pin
obra::hw 4 0.27 1.61 22.36
obra::vw 4 0.27 22.36 31.40
obra::via 2 0.27 31.40 {0.22 0.40} $P38; obra::via 3 0.27 31.40 $P38 $P30
obra::rect metal2 0.16 30.99 0.38 $H
# VSS dummies: plate via4 (1.61, 1.45) -> metal4 left to 0.27 -> up to the ring corner
obra::hw 4 0.27 1.61 1.45
obra::vw 4 0.27 1.45 20.70
obra::stack 1 4 0.27 20.70 $P38
# VSS straps: metal1 over the ring's bottom and top sides, full width
obra::rect metal1 0 $rb $W [expr {$rb+0.30}]
obra::rect metal1 0 [expr {$rt-0.30}] $W $rt

# =============================================================== labels and pins
obra::pin BL   metal2 1 0.16 31.40 0.38 $H
obra::pin RST  metal3 2 0 26.88 0.2 27.08
obra::pin RSTB metal3 3 0 29.77 0.2 29.97
obra::pin QB   metal2 4 4.95 0 5.15 0.3
obra::pin VDD  metal3 5 0 30.35 0.2 30.55 power
obra::pin VSS  metal1 6 0 [expr {$rt-0.30}] 0.2 $rt ground
obra::netlabel A  metal4 1.37 26.10 1.57 26.30
obra::netlabel X  metal4 1.70 28.46 1.90 28.66
obra::netlabel Y  metal2 3.85 26.00 4.05 26.20
obra::netlabel B  metal3 3.90 27.85 4.10 28.05
obra::netlabel D  metal1 1.04 24.30 1.20 24.50
obra::netlabel D1 metal2 2.46 22.40 2.66 22.60
obra::netlabel QP metal1 3.55 23.55 3.65 23.65

obra::finish nsrsa $W $H
quit -noprompt
