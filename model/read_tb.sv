`timescale 1ns/1ps
// Read sequence of the model bench: the far row written as the transistor read's
// checkerboard, then both polarities in normal and in margin mode.
module read_tb;
  reg clk = 0;
  reg [4:0] addr = 0;
  reg [7:0] din = 0;
  reg we = 0;
  reg tm = 0;
  wire [7:0] dout;

  localparam real PERIOD_NS = 10.0;
  localparam int FAR_ROW = 15;

  sram32x8_model dut (.CLK(clk), .ADDR(addr), .DIN(din), .WE(we), .TM(tm), .DOUT(dout));

  always #(PERIOD_NS / 2) clk = !clk;

  task automatic cycle(input bit write, input bit column, input bit margin, input [7:0] data);
    @(posedge clk);
    #0.125;
    we = write;
    addr = {FAR_ROW[3:0], column};
    tm = margin;
    din = data;
  endtask

  task automatic report(input bit margin, input [7:0] expected);
    string line;
    @(posedge clk);
    #(PERIOD_NS - 0.1);
    line = $sformatf("read %0d %02h %02h %.6f", margin, expected, dout, dut.access_ns);
    for (int b = 0; b < 8; b++) line = {line, $sformatf(" %.6f", dut.dv_mv[b])};
    $display("%s", line);
  endtask

  initial begin
    cycle(1, 0, 0, 8'hff);
    cycle(1, 1, 0, 8'h00);
    cycle(0, 1, 0, 8'h00);
    fork
      report(0, 8'h00);
      cycle(0, 0, 0, 8'h00);
    join
    fork
      report(0, 8'hff);
      cycle(0, 1, 1, 8'h00);
    join
    fork
      report(1, 8'h00);
      cycle(0, 0, 1, 8'h00);
    join
    report(1, 8'hff);
    $finish;
  end
endmodule
