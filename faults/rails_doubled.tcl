#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): the tile's supply network at twice its drawn resistance -- every
# strap, junction via, rail extension and amplifier rail resistor of benches/column_bounce.cir (the R lines
# RVS*/RVJ*/RVX*/RVO*/RVE* of VDD and RGS*/RGJ*/RGX*/RGO*/RGE* of VSS) doubled in a copy of the deck in
# build/faults/rails_doubled/. Sixteen columns read at ff on the schematics (the corner of the largest bounce:
# the largest reset current, 19.2 mV at the drawn resistance); the spec check of the copy's result must FAIL on
# row "bounce" (20 mV).
# Exit 0 = the fault was caught.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
obra::deck_fault rails_doubled column_bounce {{^(R[VG][SJXOE]\w*\s+\S+\s+\S+\s+)\{(.*)\}\s*$} {\1{2*(\2)}}} \
    {ff} obra::bounce_args bounce
