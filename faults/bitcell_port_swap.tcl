#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (planted fault): the schematic of bitcell with ports BL and BLB swapped
# on its .subckt line, nothing else changed, against the unchanged layout.
# The saved layout build/bitcell/bitcell.{mag,gds} is copied unchanged into
# build/faults/bitcell_port_swap/, with bitcell.spice there = cells/bitcell/bitcell.spice with
# BL and BLB swapped on the .subckt line only (the edit must match once, else a setup error);
# then tclsh flow/layout.tcl lvs bitcell -dir runs on the copy. netgen and KLayout pair
# the top-level pins by name, so both are expected to match: only the LVS step's port-order
# comparison (the schematic's .subckt line against the extracted layout's and the LEF PIN
# order) can see the swap. Caught when lvs.txt says lvs_ports mismatch, obra::lvs_verdict is
# not ok and the port-order line the step printed names BL and BLB (obra::port_swap_fault in
# flow/fault_lib.tcl); the message gives netgen's and KLayout's verdicts.
# Exit 0 = caught, 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
obra::port_swap_fault bitcell_port_swap bitcell BL BLB
