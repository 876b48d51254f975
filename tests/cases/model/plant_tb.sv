`timescale 1ns/1ps
// Writes a word, reads it in normal and in margin mode, then plants a weak cell and
// reads again. Prints one line a read: mode, DOUT, access and bit 2's differential.
module plant_tb;
  reg clk = 0;
  reg [4:0] addr = 0;
  reg [7:0] din = 0;
  reg we = 0;
  reg tm = 0;
  wire [7:0] dout;
  real weak_ua;

  localparam int ROW = 3;
  localparam int WEAK_BIT = 2;

  sram32x8_model dut (.CLK(clk), .ADDR(addr), .DIN(din), .WE(we), .TM(tm), .DOUT(dout));

  always #5 clk = !clk;

  task automatic access(input bit write, input bit margin, input [7:0] data);
    @(posedge clk);
    #0.125;
    we = write;
    tm = margin;
    din = data;
    addr = {ROW[3:0], 1'b0};
  endtask

  task automatic report(input bit margin);
    @(posedge clk);
    #9.8;
    $display("read %0d %02h %.6f %.6f", margin, dout, dut.access_ns, dut.dv_mv[WEAK_BIT]);
  endtask

  initial begin
    if (!$value$plusargs("weak_ua=%f", weak_ua)) $fatal(1, "plant_tb: no +weak_ua");
    $display("start %02h", dout === 8'bx ? 8'h00 : 8'h01);
    access(1, 0, 8'hff);
    access(0, 0, 8'h00);
    fork report(0); access(0, 1, 8'h00); join
    fork report(1); access(0, 0, 8'h00); join
    dut.set_cell_current(ROW, 2*WEAK_BIT, 1e-6 * weak_ua);
    fork report(0); access(0, 1, 8'h00); join
    report(1);
    $finish;
  end
endmodule
