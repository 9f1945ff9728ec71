`timescale 1ps/1ps
module tb;
  reg [15:0] WL=0, D=0; reg PCB=0, WE=0, RST=1, RSTB=0, SAE=0;
  wire [15:0] QB, BL, BLB; wire [7:0] Q; wire VDD, VSS;
  array16 dut(WL, D, QB, Q, BL, BLB, PCB, WE, RST, RSTB, SAE, VDD, VSS);
  initial begin
    D = 16'hAAAA; WE = 1; WL = 16'h0001; #1000 WL = 0; WE = 0;
    #1000 RST = 0; RSTB = 1; #1000 WL = 16'h0001; #500 SAE = 1; #1000;
    if (QB !== 16'h5555 || Q !== 8'h00) begin $display("FAIL QB=%h Q=%h", QB, Q); $finish; end
    $display("PASS QB=%h Q=%h", QB, Q); $finish;
  end
endmodule
