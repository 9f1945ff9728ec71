// array16 -- behavioural model of the OBRA 16x16 read column array (cells/array16/array16.spice).
// Ports in the order of the SPICE subckt; bitlines are modelled as plain wires (no analogue
// behaviour). Timing at tt from benches/column_read.cir on the extracted cells (make post; the
// per-corner figures are in views/lib/*.lib): WL rise -> QB rise (reading a 0) 843 ps; latch SA Q
// valid 576 ps after WL with its 500 ps strobe.
// Protocol: PCB low and RST high (RSTB low) between accesses, reset >= 5.5 ns from the precharge
// start, RSTB up 1.3 ns before WL, PCB up just before WL; a write is WE high while one WL
// is high (the word takes D0..D15); a read is one WL high with RST low, RSTB high, WE low.
// The read protocol is checked: a read whose reset ended less than T_RST_MIN after the precharge
// started, whose RSTB rose less than T_RSTB_WL before WL, or with the precharge still on (PCB low)
// at WL prints "array16: protocol violation ..." and drives QB to X: the NSR-SA's threshold is
// only guaranteed under that protocol (datasheet: t_RST; the silicon would misread, not stall).
`timescale 1ps/1ps
module array16 (
    input  wire [15:0] WL,
    input  wire [15:0] D,
    output reg  [15:0] QB,
    output reg  [7:0]  Q,
    inout  wire [15:0] BL,
    inout  wire [15:0] BLB,
    input  wire PCB, WE, RST, RSTB, SAE,
    inout  wire VDD, VSS
);
    parameter T_WL_QB  = 843;   // ps, NSR-SA, tt, 1.2 V, 27 C, extracted
    parameter T_SAE_Q  = 76;    // ps, latch SA output after SAE (576 ps from WL with a 500 ps strobe)
    parameter T_RST_MIN = 5500; // ps, precharge start (PCB falls) -> reset released (RST falls)
    parameter T_RSTB_WL = 1300; // ps, RSTB rises -> WL rises
    time t_pc = 0, t_rel = 0, t_rstb = 0;
    always @(negedge PCB) t_pc = $time;
    always @(negedge RST) t_rel = $time;
    always @(posedge RSTB) t_rstb = $time;
    reg [15:0] mem [0:15];
    integer r, k;
    // one-hot word line to row index (-1: none or several)
    function integer row_of(input [15:0] wl);
        integer i, n; begin
            row_of = -1; n = 0;
            for (i = 0; i < 16; i = i + 1) if (wl[i]) begin row_of = i; n = n + 1; end
            if (n != 1) row_of = -1;
        end
    endfunction
    // reset of the sense amplifiers
    always @(posedge RST) QB <= 16'h0000;
    always @(negedge SAE) Q <= 8'h00;
    // write: the word under the word line takes D while WE is high
    always @(*) begin
        r = row_of(WL);
        if (WE && r >= 0) mem[r] = D;
    end
    // read: QB = 1 where the cell stores 0 on BL, T_WL_QB after the word line
    always @(posedge (|WL)) begin
        r = row_of(WL);
        if (!WE && !RST && RSTB && r >= 0) begin
            if (t_rel - t_pc < T_RST_MIN || $time - t_rstb < T_RSTB_WL || !PCB) begin
                $display("array16: protocol violation at %0t ps: reset %0t ps after precharge start (min %0d), RSTB %0t ps before WL (min %0d), PCB %b at WL (must be 1)",
                         $time, t_rel - t_pc, T_RST_MIN, $time - t_rstb, T_RSTB_WL, PCB);
                QB <= #(T_WL_QB) 16'hxxxx;
            end else QB <= #(T_WL_QB) ~mem[r];
        end
        else if (!WE && r < 0) QB <= #(T_WL_QB) 16'hxxxx;
    end
    always @(posedge SAE) begin
        r = row_of(WL);
        for (k = 0; k < 8; k = k + 1) Q[k] <= #(T_SAE_Q) (r >= 0) ? mem[r][2*k] : 1'bx;
    end
endmodule
