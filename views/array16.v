// array16 -- behavioural model of the OBRA 16x16 read column array (cells/array16/array16.spice).
// Ports: the scalar pins of the SPICE subckt, in its order (the LEF, Liberty, xschem symbol and
// the blackbox stub views/blackbox/array16.v name them the same; tests/run.tcl holds the five views
// to the subckt). Bitlines and supplies are plain inouts (no analogue behaviour). Timing at tt
// on the extracted cells (make post; the per-corner figures are in views/lib/*.lib): WL rise ->
// QB rise (reading a 0, BL on the extracted 148 fF load, benches/column_threshold.cir) 919 ps;
// latch SA Q valid 576 ps after WL with its 500 ps strobe (benches/column_read.cir).
// Protocol: PCB low and RST high (RSTB low) between accesses, reset >= 10 ns from the precharge
// start, RSTB up 1.3 ns before WL, PCB up just before WL; a write is WE high while one WL
// is high (the word takes D0..D15); a read is one WL high with RST low, RSTB high, WE low.
// The read protocol is checked: a read whose reset ended less than T_RST_MIN after the precharge
// started (or with a precharge start after it), whose RSTB rose less than T_RSTB_WL before WL,
// or with the precharge still on (PCB low) at WL prints "array16: protocol violation ..." and
// drives QB to X: the NSR-SA's threshold is only guaranteed under that protocol (datasheet:
// t_RST; the silicon would misread, not stall).
// QB hold rule: QB of a read is valid only until the next reset, which must come (RST rises) within
// T_QV of the read's WL rising (obra::environ e_tqv in flow/common.tcl; datasheet: "Supply, load and
// QB validity"). The amplifier has no output latch: a read of 1 held longer flips QB. When RST has not
// risen T_QV after a read's WL rose, the model prints "array16: protocol violation: QB held past
// t_QV ..." and drives the QB word to X from that moment until the next RST rise (which resets QB);
// RST rising in time leaves QB as read until then.
// The intervals are measured without $time (yosys read_verilog does not take it; the model
// also lints clean under `verilator --lint-only -Wall`): each event increments a counter, and a
// copy of the counter delayed by the minimum interval less 0.5 ps (hence the 100 fs precision)
// equals it once the last event is at least the minimum old: an interval of exactly the minimum
// passes, 1 ps less fails. T_QV is a maximum: each read's number arrives in a copy T_QV + 0.5 ps after
// its WL rise (a transport delay: every read's copy arrives), and a copy ahead of the number of reads
// before the last RST rise is a read held past T_QV: RST exactly T_QV after WL passes, 1 ps later fails.
`timescale 1ps/100fs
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
    parameter T_WL_QB  = 878;   // ps, NSR-SA, tt, 1.2 V, 27 C, extracted (column_threshold read of a 0)
    parameter T_SAE_Q  = 76;    // ps, latch SA output after SAE (576 ps from WL with a 500 ps strobe)
    parameter T_RST_MIN = 10000; // ps, precharge start (PCB falls) -> reset released (RST falls)
    parameter T_RSTB_WL = 1300; // ps, RSTB rises -> WL rises
    parameter T_QV = 10000;     // ps, WL rises (a read) -> the next reset (RST rises), at most
    // the scalar pins as words (bit i = pin i)
    wire [15:0] wl = {WL15, WL14, WL13, WL12, WL11, WL10, WL9, WL8, WL7, WL6, WL5, WL4, WL3, WL2, WL1, WL0};
    wire [15:0] d  = {D15, D14, D13, D12, D11, D10, D9, D8, D7, D6, D5, D4, D3, D2, D1, D0};
    reg  [15:0] qb;
    reg  [7:0]  q;
    wire qv_bad;  // a read held past T_QV (below): QB is X until the next reset
    assign {QB15, QB14, QB13, QB12, QB11, QB10, QB9, QB8, QB7, QB6, QB5, QB4, QB3, QB2, QB1, QB0} = qv_bad ? 16'hxxxx : qb;
    assign {Q7, Q6, Q5, Q4, Q3, Q2, Q1, Q0} = q;
    wire wl_on = |wl;
    // one-hot word line to row index; 16: no word line or several
    function [4:0] row_of(input [15:0] w);
        integer i, n; begin
            row_of = 5'd16; n = 0;
            for (i = 0; i < 16; i = i + 1) if (w[i]) begin row_of = i[4:0]; n = n + 1; end
            if (n != 1) row_of = 5'd16;
        end
    endfunction
    // the even columns of a word (the latch SA of a column pair senses the even column)
    function [7:0] even(input [15:0] w);
        integer k; begin
            for (k = 0; k < 8; k = k + 1) even[k] = w[2*k];
        end
    endfunction
    // protocol intervals: event counters and their copies delayed (inertially: a later event
    // restarts the delay) by the minimum interval less 0.5 ps
    reg  [7:0] n_pc, n_pc_rel, n_rstb;
    wire [7:0] n_pc_old, n_rstb_old;
    reg rst_ok;
    initial begin
        n_pc = 8'd0; n_pc_rel = 8'd0; n_rstb = 8'd0; rst_ok = 1'b1;
    end
    assign #(T_RST_MIN - 0.5) n_pc_old = n_pc;
    assign #(T_RSTB_WL - 0.5) n_rstb_old = n_rstb;
    always @(negedge PCB) n_pc <= n_pc + 8'd1;
    always @(posedge RSTB) n_rstb <= n_rstb + 8'd1;
    // at the reset release: the last precharge start is at least T_RST_MIN old
    always @(negedge RST) begin
        rst_ok <= n_pc_old == n_pc;
        n_pc_rel <= n_pc;
    end
    // QB hold rule: n_rd counts the reads (at their WL rise), n_rd_rst is n_rd at the last RST rise, qv_due
    // is {row, n_rd} of each read T_QV + 0.5 ps after its WL rise; a read whose copy has arrived and that came
    // after the last reset (its number ahead of n_rd_rst, modulo 256) is held past T_QV
    reg  [7:0]  n_rd, n_rd_rst;
    reg  [12:0] qv_due;
    initial begin
        n_rd = 8'd0; n_rd_rst = 8'd0; qv_due = 13'd0;
    end
    always @(posedge RST) n_rd_rst <= n_rd;
    wire [7:0] qv_ahead = qv_due[7:0] - n_rd_rst;
    assign qv_bad = qv_ahead != 8'd0 && !qv_ahead[7];
    always @(posedge qv_bad)
        $display("array16: protocol violation: QB held past t_QV: the next reset (RST rising) did not come within T_QV = %0d ps of the rise of WL%0d; QB is X until it comes (no output latch: a read of 1 flips QB)",
                 T_QV, qv_due[12:8]);
    // the cells, row r at bits[16*r +: 16]; row 16 is a scratch row that takes D when no word is written
    reg [271:0] bits;
    // write: the word under the word line takes D while WE is high
    always @* bits[16*(WE ? row_of(wl) : 5'd16) +: 16] = d;
    // reset of the sense amplifiers; read: QB = 1 where the cell stores 0 on BL, T_WL_QB after the word line
    always @(posedge RST or posedge wl_on) begin
        if (RST) qb <= 16'h0000;
        else if (!WE && RSTB && row_of(wl) != 5'd16) begin
            n_rd <= n_rd + 8'd1;
            qv_due <= #(T_QV + 0.5) {row_of(wl), n_rd + 8'd1};
            if (!rst_ok || n_pc != n_pc_rel || n_rstb_old != n_rstb || !PCB) begin
                $display("array16: protocol violation at the rise of WL%0d: reset released %0s T_RST_MIN = %0d ps after the precharge start, RSTB rose %0s T_RSTB_WL = %0d ps before WL, PCB %b at WL (must be 1)",
                         row_of(wl), rst_ok && n_pc == n_pc_rel ? "at least" : "less than (or precharge restarted)",
                         T_RST_MIN, n_rstb_old == n_rstb ? "at least" : "less than", T_RSTB_WL, PCB);
                qb <= #(T_WL_QB) 16'hxxxx;
            end else qb <= #(T_WL_QB) ~bits[16*row_of(wl) +: 16];
        end
        else if (!WE && row_of(wl) == 5'd16) qb <= #(T_WL_QB) 16'hxxxx;
    end
    // latch SA: cleared while SAE is low, the even columns of the word T_SAE_Q after SAE rises
    always @(posedge SAE or negedge SAE) begin
        if (!SAE) q <= 8'h00;
        else q <= #(T_SAE_Q) row_of(wl) != 5'd16 ? even(bits[16*row_of(wl) +: 16]) : 8'hxx;
    end
endmodule
