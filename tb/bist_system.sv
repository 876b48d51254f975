// The March C- controller driving the macro model, for both testbenches
`timescale 1ns/1ps

module bist_system (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic       done,
    output logic       fail,
    output logic [4:0] fail_addr,
    input  logic [4:0] addr,
    input  logic [7:0] din,
    input  logic       we,
    input  logic       tm,
    output logic [4:0] mem_addr,
    output logic [7:0] mem_din,
    output logic       mem_we,
    output logic       mem_tm,
    output logic [7:0] mem_dout,
    output wire  [4:0] macro_addr,
    output wire  [7:0] macro_din,
    output wire        macro_we,
    output wire        macro_tm
);

    sram32x8_bist controller (
        .clk, .rst_n, .start, .done, .fail, .fail_addr,
        .addr, .din, .we, .tm,
        .mem_addr, .mem_din, .mem_we, .mem_tm, .mem_dout
    );

    // The controller's outputs reach the macro 1 ns after the edge, as the
    // routed block's clock-to-output would, to avoid a zero-delay race with
    // the model's capture. The model's DOUT is unknown until its first read,
    // as on silicon.
    assign #1 macro_addr = mem_addr;
    assign #1 macro_din  = mem_din;
    assign #1 macro_we   = mem_we;
    assign #1 macro_tm   = mem_tm;

    sram32x8_model macro (
        .CLK(clk), .ADDR(macro_addr), .DIN(macro_din), .WE(macro_we), .TM(macro_tm),
        .DOUT(mem_dout)
    );

endmodule
