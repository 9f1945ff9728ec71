`timescale 1ps/1ps
// array16_tb -- write a word, read it under the column protocol (reset 5.5 ns from the precharge
// start, RSTB 1.3 ns before WL, precharge off before WL): QB = ~word, latch Q = even bits.
// Then read again with RSTB only 0.5 ns before WL: the model must flag it and drive QB to X.
module tb;
  reg [15:0] WL=0, D=0; reg PCB=0, WE=0, RST=1, RSTB=0, SAE=0;
  wire [15:0] QB, BL, BLB; wire [7:0] Q; wire VDD, VSS;
  array16 dut(WL, D, QB, Q, BL, BLB, PCB, WE, RST, RSTB, SAE, VDD, VSS);
  initial begin
    // write 0xAAAA into row 0 (precharge off during the write)
    PCB = 1; D = 16'hAAAA; WE = 1; WL = 16'h0001; #1000 WL = 0; WE = 0;
    // read row 0: precharge from t0, reset released 5.5 ns later, RSTB up, WL 1.3 ns after
    PCB = 0; #5500 RST = 0; RSTB = 1; #1200 PCB = 1; #100 WL = 16'h0001; #500 SAE = 1; #1500;
    if (QB !== 16'h5555 || Q !== 8'h00) begin $display("FAIL protocol read: QB=%h Q=%h", QB, Q); $finish; end
    WL = 0; SAE = 0; RST = 1; RSTB = 0;
    // read again with RSTB only 0.5 ns before WL
    PCB = 0; #5500 RST = 0; RSTB = 1; #400 PCB = 1; #100 WL = 16'h0001; #1500;
    if (QB !== 16'hxxxx) begin $display("FAIL short RSTB-WL read not flagged: QB=%h", QB); $finish; end
    $display("PASS QB=%h Q=%h, violating read gives X", 16'h5555, Q); $finish;
  end
endmodule
