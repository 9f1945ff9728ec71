#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (a planted fault): the tile's supply network at twice its drawn resistance -- every
# strap, junction via, rail extension and amplifier rail resistor of benches/column_bounce.cir (the R lines
# RVS*/RVJ*/RVX*/RVO*/RVE* of VDD and RGS*/RGJ*/RGX*/RGO*/RGE*/RGW* of VSS, the write-driver row's strap among them)
# doubled in a copy of the deck in build/faults/rails_doubled/. Sixteen columns read at tt on the schematics (the
# corner whose droop passes the 20 mV budget, 19.98 mV at the drawn resistance, issue 48: at ff it fails already,
# on spec/notmet.tcl); the spec check of the copy's result must FAIL on row "bounce" (20 mV).
# Exit 0 = the fault was caught.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
obra::deck_fault rails_doubled column_bounce {{^(R[VG][SJXOEW]\w*\s+\S+\s+\S+\s+)\{(.*)\}\s*$} {\1{2*(\2)}}} \
    {tt} obra::bounce_args bounce
