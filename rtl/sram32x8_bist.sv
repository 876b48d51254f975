// March C- self-test for the sram32x8 macro, run in margin mode.
// A pulse on start walks the six March C- elements over the 32 words, one
// operation a cycle with TM held at 1, while the macro's inputs are switched
// from the functional port to the controller. Each read is checked against its
// expected word at the next rising edge, the first failing address is kept,
// and done rises once the last read has been checked.
module sram32x8_bist (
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
    input  logic [7:0] mem_dout
);

    // elements: any(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); any(r0)
    localparam logic [2:0] LAST_ELEMENT = 3'd5;

    logic       active;
    logic       draining;
    logic [2:0] element;
    logic [4:0] address;
    logic       phase;

    logic       check_valid;
    logic       check_value;
    logic [4:0] check_address;

    // operation decode
    logic single;
    logic descending;
    logic next_descending;
    logic last_address;
    logic op_read;
    logic op_value;

    assign single          = (element == 3'd0) || (element == LAST_ELEMENT);
    assign descending      = (element == 3'd3) || (element == 3'd4);
    assign next_descending = (element == 3'd2) || (element == 3'd3);
    assign last_address    = descending ? (address == 5'd0) : (address == 5'd31);
    assign op_read         = !draining && (element != 3'd0) && (single || !phase);

    // r1 in elements 2 and 4, w1 in elements 1 and 3
    assign op_value = op_read ? (element == 3'd2 || element == 3'd4)
                              : (element == 3'd1 || element == 3'd3);

    // macro inputs
    assign mem_addr = active ? address : addr;
    assign mem_din  = active ? {8{op_value}} : din;
    assign mem_we   = active ? !op_read && !draining : we;
    assign mem_tm   = active ? 1'b1 : tm;

    // sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active   <= 1'b0;
            draining <= 1'b0;
            done     <= 1'b0;
            element  <= 3'd0;
            address  <= 5'd0;
            phase    <= 1'b0;
        end else if (!active) begin
            if (start) begin
                active  <= 1'b1;
                done    <= 1'b0;
                element <= 3'd0;
                address <= 5'd0;
                phase   <= 1'b0;
            end
        end else if (draining) begin
            active   <= 1'b0;
            draining <= 1'b0;
            done     <= 1'b1;
        end else if (!single && !phase) begin
            phase <= 1'b1;
        end else begin
            phase <= 1'b0;
            if (!last_address)
                address <= descending ? address - 5'd1 : address + 5'd1;
            else if (element == LAST_ELEMENT)
                draining <= 1'b1;
            else begin
                element <= element + 3'd1;
                address <= next_descending ? 5'd31 : 5'd0;
            end
        end
    end

    // The macro captures this cycle's read at the next edge and its DOUT is
    // compared one edge later, so the read's address and expected value wait
    // one cycle in check_*.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            check_valid   <= 1'b0;
            check_value   <= 1'b0;
            check_address <= 5'd0;
        end else begin
            check_valid   <= active && op_read;
            check_value   <= op_value;
            check_address <= address;
        end
    end

    // Compare with !== so that an unknown DOUT counts as a failure in
    // simulation. Synthesis treats it as !=.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            fail      <= 1'b0;
            fail_addr <= 5'd0;
        end else if (start && !active) begin
            fail      <= 1'b0;
            fail_addr <= 5'd0;
        end else if (check_valid && !fail && mem_dout !== {8{check_value}}) begin
            fail      <= 1'b1;
            fail_addr <= check_address;
        end
    end

endmodule
