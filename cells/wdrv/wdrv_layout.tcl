# wdrv_layout.tcl -- write driver, pitch-matched to bitcell (2.76 um).
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc cells/wdrv/wdrv_layout.tcl
# Writes build/wdrv/wdrv.mag and .gds (top cell wdrv).
#
# Main n row (W=1.00): BL | WE | NB | DB | VSS | D | NC | WE | BLB  = MB1 MB2 MC2 MC1
# Inverter D -> DB below it: n row (W=0.30) VSS | D | DB, p row (W=0.60) VDD | D | DB in nwell.
# WE: metal1 strap at the top with poly contacts onto both WE gates. D: metal1 pad on a poly
# contact of the D gate line. VSS: metal2 at the bitcell's VSS x (1.235-1.525), a ptap on the left.
# VDD: metal1 rail + ntap at the bottom; nwell reaches the bottom edge.
# BL: metal2 over the full height. BLB: metal3 (x 2.38-2.60) over the full height with a via2/via1
# stack on its contact pad and a via2 onto a short metal2 stub at the bottom edge (the latch SA
# below takes BLB on metal2): no metal2 BLB beside the next column's BL.
# The top edge keeps >= 0.70 active, >= 0.38 metal1 clearance so it abuts either bitcell edge.

source [file join [file dirname [file normalize [info script]]] .. .. flow magic_lib.tcl]
set W 2.76
set H 4.88
obra::begin wdrv

# --- diffusion ---
obra::rect ndiff 0.34 3.18 2.42 4.18     ;# main row
obra::rect ndiff 1.23 2.10 2.04 2.40     ;# inverter n
obra::rect pdiff 1.23 0.88 2.04 1.48     ;# inverter p
obra::rect nwell 0 0 $W 1.79
obra::rect nsd 0.50 0.25 1.00 0.55       ;# ntap
obra::rect nsc 0.67 0.32 0.83 0.48
obra::rect psd 0.40 2.03 0.845 2.53      ;# ptap
obra::rect psc 0.615 2.15 0.775 2.31

# --- poly ---
obra::rect poly 0.68 3.00 0.81 4.55      ;# WE1
obra::rect poly 0.55 4.25 0.85 4.55
obra::rect pc   0.62 4.32 0.78 4.48
obra::rect poly 1.95 3.00 2.08 4.55      ;# WE2
obra::rect poly 1.91 4.25 2.21 4.55
obra::rect pc   1.98 4.32 2.14 4.48
obra::rect poly 1.06 2.47 1.19 4.36      ;# DB gate
obra::rect poly 0.92 2.47 1.22 2.77
obra::rect pc   0.99 2.54 1.15 2.70
obra::rect poly 1.57 0.70 1.70 4.36      ;# D gate line (inverter + MC2)
obra::rect poly 1.43 2.81 1.73 3.11
obra::rect pc   1.50 2.88 1.66 3.04

# --- diffusion contacts ---
foreach y {3.60 3.94} {
    obra::rect ndc 0.41 $y 0.57 [expr {$y+0.16}]   ;# BL
    obra::rect ndc 1.30 $y 1.46 [expr {$y+0.16}]   ;# VSS
    obra::rect ndc 2.19 $y 2.35 [expr {$y+0.16}]   ;# BLB
}
obra::rect ndc 1.30 2.17 1.46 2.33       ;# inverter VSS
obra::rect ndc 1.81 2.17 1.97 2.33       ;# inverter DB (n)
obra::rect pdc 1.30 1.10 1.46 1.26       ;# inverter VDD
obra::rect pdc 1.81 1.10 1.97 1.26       ;# inverter DB (p)

# --- metal1 ---
obra::rect m1 0 4.32 $W 4.48             ;# WE strap
obra::rect m1 0 0.20 $W 0.60             ;# VDD rail
obra::rect m1 1.25 0.60 1.51 1.26        ;# inverter VDD to rail
obra::rect m1 0.125 3.60 0.62 4.10       ;# BL pad
obra::rect m1 1.235 3.60 1.525 4.10      ;# VSS pad (main)
obra::rect m1 2.14 3.60 2.40 4.10        ;# BLB pad (narrow: the next column's BL pad is 0.25 to the right)
obra::rect m1 1.235 1.95 1.525 2.355     ;# VSS pad (inverter)
obra::rect m1 1.81 1.05 1.97 2.70        ;# DB bar
obra::rect m1 0.94 2.54 1.97 2.70        ;# DB to DB gate contact
obra::rect m1 1.45 2.88 1.71 3.23        ;# D pad
obra::rect m1 0.565 2.15 1.30 2.31       ;# ptap to inverter VSS pad

# --- via1, metal2 ---
obra::rect via1 0.17 3.75 0.37 3.95
obra::rect via1 1.28 3.75 1.48 3.95
obra::rect via1 2.17 3.75 2.37 3.95
obra::rect via1 1.28 2.15 1.48 2.35
obra::rect m2 0.16 0 0.38 $H             ;# BL
obra::rect via2 2.17 3.75 2.37 3.95      ;# BLB: stacked on via1
obra::rect m2 1.80 3.70 2.38 4.00        ;# BLB via pad
# BLB metal3 at the bitcell's x (1.99-2.21), stepped right around the D via stack (metal3 pad
# 1.76-2.14 x 2.86-3.24, drawn by array16; >= 0.21 clear of it) and onto the via stack
obra::rect metal3 2.16 3.45 2.38 4.00
obra::rect metal3 1.99 3.45 2.21 $H
obra::rect metal3 2.35 2.40 2.57 3.67
obra::rect metal3 1.99 2.40 2.57 2.62
obra::rect metal3 1.99 0 2.21 2.62
obra::rect via2 2.00 0.025 2.20 0.225
obra::rect metal3 1.95 0 2.25 0.30
obra::rect m2 1.75 0 2.60 0.25           ;# BLB stub to the latch SA's metal2 (x 2.38-2.60)
obra::rect m2 1.235 0 1.525 $H           ;# VSS

# --- ports (schematic order: BL BLB D WE VDD VSS) ---
obra::pin BL  metal2 1 0.16 1.0 0.38 1.2
obra::pin BLB metal3 2 1.99 1.0 2.21 1.2
obra::pin D   metal1 3 1.45 2.90 1.71 3.20
obra::pin WE  metal1 4 0.0 4.32 0.2 4.48
obra::pin VDD metal1 5 0.0 0.20 0.2 0.60 power
obra::pin VSS metal2 6 1.235 4.5 1.525 4.7 ground
obra::netlabel DB metal1 1.81 1.5 1.97 1.7

obra::finish wdrv $W $H
quit -noprompt
