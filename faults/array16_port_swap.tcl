#!/usr/bin/env tclsh
# DELIBERATE TEST BUG (planted fault): the schematic of array16 with ports WL0 and WL1 swapped
# on its .subckt line, nothing else changed, against the unchanged layout.
# The saved layout build/array16/array16.{mag,gds} is copied unchanged into
# build/faults/array16_port_swap/, with array16.spice there = cells/array16/array16.spice
# with WL0 and WL1 swapped on the .subckt line only (the edit must match once, else a setup
# error); then tclsh flow/layout.tcl lvs array16 -dir runs on the copy. netgen and KLayout pair
# the top-level pins by name, so both are expected to match: only the LVS step's port-order
# comparison (the schematic's .subckt line against the extracted layout's and the LEF PIN
# order) can see the swap. Caught when lvs.txt says lvs_ports mismatch, obra::lvs_verdict is
# not ok and the port-order line the step printed names WL0 and WL1 (obra::port_swap_fault in
# flow/fault_lib.tcl); the message gives netgen's and KLayout's verdicts. The schematic copy is
# the generated netlist cells/array16/array16.spice (its .subckt line runs on over continuation
# lines; WL0 and WL1 stand on the first); the LVS step prepends the leaf schematics itself.
# Exit 0 = caught, 1 = missed, 3 = setup error.
source [file join [file dirname [file normalize [info script]]] .. flow fault_lib.tcl]
obra::port_swap_fault array16_port_swap array16 WL0 WL1
