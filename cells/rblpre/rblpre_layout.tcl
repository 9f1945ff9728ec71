# rblpre_layout.tcl -- read-bitline precharge of the 8T column (1 pMOS), pitch-matched to bitcell8t (2.76 um).
# Run: tclsh flow/layout.tcl gds rblpre  (Magic; writes build/rblpre/rblpre.mag and .gds, top cell rblpre)
#
# One row (W=0.90): RBL | PCB | VDD = MP1; gate to a poly pad at the bottom with one contact onto
# the PCB metal1 strap (as cells/precharge). RBL: metal3 at bitcell8t's x (0.12-0.42) from the
# bottom edge to a via2/via1 stack on a metal1 bar from its contact. VDD: metal1 rail + ntap at the top.
# The bottom edge keeps the precharge's clearances (>= 0.49 active/pSD, >= 0.50 metal1, 0.39 nwell),
# so the cell abuts the read-row edge of a bitcell8t column. Nwell spans the full width.

source [file join [file dirname [file normalize [info script]]] .. .. flow magic_lib.tcl]
set W 2.76
set H 3.18
obra::begin rblpre

obra::rect nwell 0 0.39 $W 3.09
obra::rect pdiff 0.72 1.31 1.53 2.21     ;# MP1 (W 0.90)
# poly: gate, pad at the bottom, contact
obra::rect poly 1.06 0.43 1.19 2.39
obra::rect poly 1.06 0.43 1.73 0.73
obra::rect pc   1.30 0.5 1.46 0.66
# diffusion contacts
obra::rect pdc 0.79 1.53 0.95 1.69   ;# RBL
obra::rect pdc 1.30 1.53 1.46 1.69   ;# VDD
# ntap
obra::rect nsd 1.10 2.55 1.66 2.85
obra::rect nsc 1.30 2.62 1.46 2.78
# metal1
obra::rect m1 0 0.5 $W 0.66             ;# PCB strap
obra::rect m1 0 2.5 $W 2.9              ;# VDD rail
obra::rect m1 1.30 1.48 1.46 2.5        ;# VDD contact to rail
obra::rect m1 0.79 1.2 0.95 1.74        ;# RBL bar
obra::rect m1 0.125 1.2 0.95 1.41       ;# RBL to the via stack
# via1, metal2 pad, via2, metal3
obra::rect via1 0.17 1.205 0.37 1.405
obra::rect m2 0.10 1.10 0.49 1.51
obra::rect via2 0.17 1.205 0.37 1.405
obra::rect metal3 0.12 0 0.42 1.51      ;# RBL down to the bitcells

# ports (schematic order: RBL PCB VDD)
obra::pin RBL metal3 1 0.12 0.2 0.42 0.4
obra::pin PCB metal1 2 0.0 0.50 0.2 0.66
obra::pin VDD metal1 3 0.0 2.50 0.2 2.90 power

obra::finish rblpre $W $H
quit -noprompt
