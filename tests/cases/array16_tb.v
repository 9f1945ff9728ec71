`timescale 1ps/1ps
// array16_tb -- write two words, read them under the column protocol (reset 5.5 ns from the
// precharge start, RSTB 1.3 ns before WL, precharge off before WL: both intervals at exactly their
// minimum): QB = ~word, latch Q = even bits. Then five reads that break the protocol, one rule
// each (RSTB only 0.5 ns before WL; reset released 5.0 ns after the precharge start; precharge
// still on at WL; then RSTB and the reset release each 1 ps inside its minimum): the model must
// flag each and drive QB to X. The model's pins are the scalar pins of the subckt (WL0..WL15 ...),
// wired here to the bits of vectors.
module tb;
  reg [15:0] WL=0, D=0; reg PCB=0, WE=0, RST=1, RSTB=0, SAE=0;
  wire [15:0] QB, BL, BLB; wire [7:0] Q; wire VDD, VSS;
  integer bad = 0;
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
  // one read of row r: precharge from t0, reset released trst later, RSTB up with it, precharge off
  // 100 ps before WL (pcoff = 0: the precharge stays on), WL trw after RSTB; SAE 500 ps after WL
  task read(input integer r, input integer trst, input integer trw, input integer pcoff);
    begin
      WL = 0; SAE = 0; RST = 1; RSTB = 0; PCB = 0;
      #(trst) RST = 0; RSTB = 1;
      #(trw - 100) PCB = pcoff != 0;
      #100 WL = 16'h0001 << r;
      #500 SAE = 1;
      #1500;
    end
  endtask
  task expect_x(input [8*40-1:0] what);
    begin
      if (QB !== 16'hxxxx) begin $display("FAIL %0s not flagged: QB=%h", what, QB); bad = bad + 1; end
    end
  endtask
  initial begin
    // write 0xAAAA into row 0 and 0x1234 into row 15 (precharge off during the writes)
    PCB = 1; WE = 1; D = 16'hAAAA; WL = 16'h0001; #1000 WL = 0;
    #100 D = 16'h1234; #100 WL = 16'h8000; #1000 WL = 0; WE = 0;
    read(0, 10000, 1300, 1);
    if (QB !== 16'h5555 || Q !== 8'h00) begin $display("FAIL protocol read of row 0: QB=%h Q=%h", QB, Q); bad = bad + 1; end
    read(15, 10000, 1300, 1);
    if (QB !== 16'hEDCB || Q !== 8'h46) begin $display("FAIL protocol read of row 15: QB=%h Q=%h", QB, Q); bad = bad + 1; end
    read(0, 10000, 500, 1);   expect_x("RSTB 0.5 ns before WL");
    read(0, 9500, 1300, 1); expect_x("reset released 9.5 ns after precharge start");
    read(0, 10000, 1300, 0);  expect_x("precharge on at WL");
    // 1 ps inside each minimum interval (the reads above sit exactly on them)
    read(0, 10000, 1299, 1);  expect_x("RSTB 1299 ps before WL");
    read(0, 9999, 1300, 1);  expect_x("reset released 9999 ps after precharge start");
    if (bad == 0) $display("PASS QB=%h (row 0) %h (row 15), the five violating reads give X", 16'h5555, 16'hEDCB);
    $finish;
  end
endmodule
