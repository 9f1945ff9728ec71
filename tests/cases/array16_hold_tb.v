`timescale 1ps/1ps
// array16_hold_tb -- the QB hold rule of the behavioural model (views/array16.v, T_QV = obra::environ
// e_tqv = 10 ns): QB of a read is valid only until the next reset, which must come (RST rises) within
// T_QV of WL rising. Row 0 holds 0xAAAA (QB = 0x5555: the bits of 1 are the reads that would flip). Each
// case is one read under the column protocol (reset 10 ns from the precharge start, RSTB 1.3 ns before
// WL, precharge off 0.1 ns before WL, WL high 2 ns), then the next reset TRST after WL rises:
//   a  RST 9.9 ns after WL     in time: QB as read until the reset, never X
//   b  RST 10.1 ns after WL    late: QB X from T_QV after WL until the reset, which clears it
//   c  no RST (20 ns)          QB X from T_QV after WL on
//   d  RST exactly 10 ns       in time (the limit itself passes)
//   e  RST 10.001 ns           late by 1 ps (flagged; QB X for the 0.5 ps before the reset)
// QB is sampled at WL + 9.8 ns (before any of these resets), WL + 10.05 ns (after T_QV, before the 10.1 ns
// reset) and WL + 12 ns. The testbench prints "CASE <x>" as each case starts, "FAIL ..." per wrong sample and
// "PASS" at the end when every sample is right; the model's own messages ("array16: protocol violation: QB
// held past t_QV ...") are counted per case by tests/verilog_hold.tcl (a, d: none; b, c, e: one).
module tb;
  reg [15:0] WL=0, D=0; reg PCB=0, WE=0, RST=1, RSTB=0, SAE=0;
  wire [15:0] QB, BL, BLB; wire [7:0] Q; wire VDD, VSS;
  integer bad = 0;
  reg [15:0] q1, q2, q3;
  array16 dut(
    .WL0(WL[0]), .WL1(WL[1]), .WL2(WL[2]), .WL3(WL[3]), .WL4(WL[4]), .WL5(WL[5]), .WL6(WL[6]), .WL7(WL[7]),
    .WL8(WL[8]), .WL9(WL[9]), .WL10(WL[10]), .WL11(WL[11]), .WL12(WL[12]), .WL13(WL[13]), .WL14(WL[14]), .WL15(WL[15]),
    .D0(D[0]), .D1(D[1]), .D2(D[2]), .D3(D[3]), .D4(D[4]), .D5(D[5]), .D6(D[6]), .D7(D[7]),
    .D8(D[8]), .D9(D[9]), .D10(D[10]), .D11(D[11]), .D12(D[12]), .D13(D[13]), .D14(D[14]), .D15(D[15]),
    .QB0(QB[0]), .QB1(QB[1]), .QB2(QB[2]), .QB3(QB[3]), .QB4(QB[4]), .QB5(QB[5]), .QB6(QB[6]), .QB7(QB[7]),
    .QB8(QB[8]), .QB9(QB[9]), .QB10(QB[10]), .QB11(QB[11]), .QB12(QB[12]), .QB13(QB[13]), .QB14(QB[14]), .QB15(QB[15]),
    .Q0(Q[0]), .Q1(Q[1]), .Q2(Q[2]), .Q3(Q[3]), .Q4(Q[4]), .Q5(Q[5]), .Q6(Q[6]), .Q7(Q[7]),
    .BL0(BL[0]), .BL1(BL[1]), .BL2(BL[2]), .BL3(BL[3]), .BL4(BL[4]), .BL5(BL[5]), .BL6(BL[6]), .BL7(BL[7]),
    .BL8(BL[8]), .BL9(BL[9]), .BL10(BL[10]), .BL11(BL[11]), .BL12(BL[12]), .BL13(BL[13]), .BL14(BL[14]), .BL15(BL[15]),
    .BLB0(BLB[0]), .BLB1(BLB[1]), .BLB2(BLB[2]), .BLB3(BLB[3]), .BLB4(BLB[4]), .BLB5(BLB[5]), .BLB6(BLB[6]), .BLB7(BLB[7]),
    .BLB8(BLB[8]), .BLB9(BLB[9]), .BLB10(BLB[10]), .BLB11(BLB[11]), .BLB12(BLB[12]), .BLB13(BLB[13]), .BLB14(BLB[14]), .BLB15(BLB[15]),
    .PCB(PCB), .WE(WE), .RST(RST), .RSTB(RSTB), .SAE(SAE), .VDD(VDD), .VSS(VSS));
  // case NAME: a read of row 0, the next reset (RST up, RSTB down, precharge on) TRST ps after WL rises
  // (0: none); the three samples must equal W1, W2, W3 (===, so X is compared as X)
  task hold(input [7:0] name, input integer trst, input [15:0] w1, input [15:0] w2, input [15:0] w3);
    begin
      $display("CASE %c", name);
      WL = 0; SAE = 0; RST = 1; RSTB = 0; PCB = 0;
      #10000 RST = 0; RSTB = 1;
      #1200 PCB = 1;
      #100 WL = 16'h0001;
      fork
        begin #2000 WL = 0; end
        begin #9800 q1 = QB; #250 q2 = QB; #1950 q3 = QB; end
        begin if (trst != 0) begin #(trst) RST = 1; RSTB = 0; PCB = 0; end end
      join
      if (q1 !== w1 || q2 !== w2 || q3 !== w3) begin
        $display("FAIL case %c (next reset %0d ps after WL, 0: none): QB %h / %h / %h at WL + 9.8 / 10.05 / 12 ns, want %h / %h / %h",
                 name, trst, q1, q2, q3, w1, w2, w3);
        bad = bad + 1;
      end
    end
  endtask
  initial begin
    // write 0xAAAA into row 0 (precharge off during the write)
    PCB = 1; WE = 1; D = 16'hAAAA; WL = 16'h0001; #1000 WL = 0; WE = 0;
    hold("a",  9900, 16'h5555, 16'h0000, 16'h0000);
    hold("b", 10100, 16'h5555, 16'hxxxx, 16'h0000);
    hold("c",     0, 16'h5555, 16'hxxxx, 16'hxxxx);
    hold("d", 10000, 16'h5555, 16'h0000, 16'h0000);
    hold("e", 10001, 16'h5555, 16'h0000, 16'h0000);
    if (bad == 0) $display("PASS QB 5555 as read until the reset in time (9.9 ns, 10 ns); X after T_QV when it is late (10.1 ns) or missing");
    $finish;
  end
endmodule
