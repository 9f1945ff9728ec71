// array16 -- blackbox stub of the OBRA 16x16 read column array for synthesis and linking
// (yosys read_verilog, OpenSTA with views/lib/array16_<corner>.lib, a netlist around the macro):
// the ports only, the scalar pins of the SPICE subckt cells/array16/array16.spice in its order,
// named as in the LEF, Liberty, xschem symbol and the behavioural model views/array16.v
// (tests/run.tcl holds the five views to the subckt). A stub drives nothing and reads nothing:
// the lint_off pairs below silence only the unused-input / undriven-output warnings of
// `verilator -Wall` for this module.
/* verilator lint_off UNUSEDSIGNAL */
/* verilator lint_off UNDRIVEN */
(* blackbox *)
module array16 (
    input  wire WL0, WL1, WL2, WL3, WL4, WL5, WL6, WL7, WL8, WL9, WL10, WL11, WL12, WL13, WL14, WL15,
    input  wire D0, D1, D2, D3, D4, D5, D6, D7, D8, D9, D10, D11, D12, D13, D14, D15,
    output wire QB0, QB1, QB2, QB3, QB4, QB5, QB6, QB7, QB8, QB9, QB10, QB11, QB12, QB13, QB14, QB15,
    output wire Q0, Q1, Q2, Q3, Q4, Q5, Q6, Q7,
    inout  wire BL0, BL1, BL2, BL3, BL4, BL5, BL6, BL7, BL8, BL9, BL10, BL11, BL12, BL13, BL14, BL15,
    inout  wire BLB0, BLB1, BLB2, BLB3, BLB4, BLB5, BLB6, BLB7, BLB8, BLB9, BLB10, BLB11, BLB12, BLB13, BLB14, BLB15,
    input  wire PCB, WE, RST, RSTB, SAE,
    inout  wire VDD, VSS
);
endmodule
/* verilator lint_on UNDRIVEN */
/* verilator lint_on UNUSEDSIGNAL */
