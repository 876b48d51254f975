// Reset test of the March C- controller: no output may be unknown after rst_n
`timescale 1ns/1ps

module reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       start = 1'b0;
    logic       done;
    logic       fail;
    logic [4:0] fail_addr;
    logic [4:0] addr = 5'd7;
    logic [7:0] din = 8'h5A;
    logic       we = 1'b0;
    logic       tm = 1'b0;
    logic [4:0] mem_addr;
    logic [7:0] mem_din;
    logic       mem_we;
    logic       mem_tm;
    logic [7:0] mem_dout;

    wire [4:0] macro_addr;
    wire [7:0] macro_din;
    wire       macro_we;
    wire       macro_tm;

    bist_system system (
        .clk, .rst_n, .start, .done, .fail, .fail_addr,
        .addr, .din, .we, .tm,
        .mem_addr, .mem_din, .mem_we, .mem_tm, .mem_dout,
        .macro_addr, .macro_din, .macro_we, .macro_tm
    );

    wire [21:0] outputs = {done, fail, fail_addr, mem_addr, mem_din, mem_we, mem_tm};
    logic [21:0] unknown = '0;
    int samples = 0;

    task automatic sample(input string when);
        logic [21:0] now;
        for (int i = 0; i < 22; i++)
            now[i] = (outputs[i] === 1'bx || outputs[i] === 1'bz);
        if (now != 0)
            $display("reset_tb: unknown outputs %b %s", now, when);
        unknown |= now;
        samples++;
    endtask

    task automatic cycles(input int count, input string when);
        repeat (count) begin
            @(posedge clk);
            #2 sample(when);
        end
    endtask

    initial begin
        // asynchronous assertion with the clock stopped
        #3 rst_n = 1'b0;
        #1 sample("after rst_n fell, clock stopped");

        // clock running in reset, then released between edges
        fork
            forever #5 clk = !clk;
        join_none
        cycles(3, "in reset");
        #1 rst_n = 1'b1;
        cycles(4, "idle after reset");

        // a run, then reset again in the middle of it
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles(40, "during a run");
        #3 rst_n = 1'b0;
        #1 sample("after rst_n fell during a run");
        cycles(2, "in reset after a run");
        #1 rst_n = 1'b1;
        cycles(4, "idle after the second reset");

        $display("reset_tb: samples = %0d", samples);
        $display("reset_tb: unknown_outputs = %0d", $countones(unknown));
        $display("reset_tb: finished");
        $finish;
    end

    initial begin
        #10000;
        $display("reset_tb: time-out at %t", $time);
        $finish;
    end

endmodule
