// Self-checking testbench of the March C- controller around the macro model
`timescale 1ns/1ps

// One controller and one macro model with its own planted weaknesses.
module bist_case #(parameter int CASE = 0) (
    input  logic        clk,
    output logic        finished,
    output logic [15:0] errors
);

    localparam int OPERATIONS = 320;

    // Planted weaknesses are placed by bisection on the model itself, a fixed
    // number of steps over these ranges.
    localparam int  SEARCH_STEPS    = 20;
    localparam real LOWEST_CURRENT  = 1e-9;
    localparam real HIGHEST_CURRENT = 1e-4;
    localparam real HIGHEST_OFFSET  = 1.0;

    logic       rst_n;
    logic       start;
    logic       done;
    logic       fail;
    logic [4:0] fail_addr;
    logic [4:0] addr;
    logic [7:0] din;
    logic       we;
    logic       tm;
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

    // expected March C- operations
    logic [4:0] expected_addr  [OPERATIONS];
    logic       expected_we    [OPERATIONS];
    logic       expected_value [OPERATIONS];

    task automatic build_march();
        int count;
        count = 0;
        for (int element = 0; element < 6; element++) begin
            for (int step = 0; step < 32; step++) begin
                int address;
                address = (element == 3 || element == 4) ? 31 - step : step;
                if (element == 0 || element == 5) begin
                    expected_addr[count]  = address;
                    expected_we[count]    = (element == 0);
                    expected_value[count] = 1'b0;
                    count++;
                end else begin
                    expected_addr[count]  = address;
                    expected_we[count]    = 1'b0;
                    expected_value[count] = (element == 2 || element == 4);
                    count++;
                    expected_addr[count]  = address;
                    expected_we[count]    = 1'b1;
                    expected_value[count] = (element == 1 || element == 3);
                    count++;
                end
            end
        end
    endtask

    task automatic check(input logic passed, input string what);
        if (!passed) begin
            errors++;
            $display("CHECK FAIL case %0d: %s", CASE, what);
        end
    endtask

    // Functional access in one cycle, read data taken at the following edge
    task automatic access(input logic [4:0] address, input logic write, input logic [7:0] data,
                          input logic margin, output logic [7:0] read_data);
        @(posedge clk);
        #1;
        addr = address;
        we   = write;
        din  = data;
        tm   = margin;
        #1;
        check(mem_addr === addr && mem_din === din && mem_we === we && mem_tm === tm,
              $sformatf("idle mux passes %h %h %b %b as %h %h %b %b",
                        addr, din, we, tm, mem_addr, mem_din, mem_we, mem_tm));
        @(posedge clk);
        #1;
        we = 1'b0;
        @(posedge clk);
        read_data = mem_dout;
    endtask

    task automatic write_word(input logic [4:0] address, input logic [7:0] data);
        logic [7:0] unused;
        access(address, 1'b1, data, 1'b0, unused);
    endtask

    task automatic read_word(input logic [4:0] address, input logic margin, output logic [7:0] data);
        access(address, 1'b0, 8'h00, margin, data);
    endtask

    // Read values that fail in margin mode: cells by word, bit and value, and
    // sense amplifiers by bit and value, since one amplifier serves both columns.
    logic cell_fails   [32*8*2];
    logic offset_fails [8*2];
    logic weak_word    [32];

    function automatic logic read_fails(input int address, input logic value);
        for (int b = 0; b < 8; b++)
            if (cell_fails[(address*8 + b)*2 + value] || offset_fails[b*2 + value])
                return 1'b1;
        return 1'b0;
    endfunction

    // first failing read in March order, -1 for none
    function automatic int first_failing_address();
        for (int i = 0; i < OPERATIONS; i++)
            if (!expected_we[i] && read_fails(expected_addr[i], expected_value[i]))
                return expected_addr[i];
        return -1;
    endfunction

    function automatic string failing_values(input logic zero, input logic one);
        if (zero && one)
            return "0 and 1";
        return zero ? "0" : one ? "1" : "neither value";
    endfunction

    task automatic bit_reads_right(input int address, input int bit_index, input logic value,
                                   input logic margin, output logic right);
        logic [7:0] data;
        write_word(address, {8{value}});
        read_word(address, margin, data);
        right = (data[bit_index] === value);
    endtask

    task automatic set_current(input int address, input int bit_index, input real amps);
        system.macro.set_cell_current(address / 2, 2 * bit_index + address % 2, amps);
    endtask

    // Least cell current at which both values read right, on a log scale
    task automatic cell_threshold(input int address, input int bit_index, input logic margin,
                                  output real amps);
        real low, high, middle;
        logic right0, right1;
        low  = LOWEST_CURRENT;
        high = HIGHEST_CURRENT;
        repeat (SEARCH_STEPS) begin
            middle = $sqrt(low * high);
            set_current(address, bit_index, middle);
            bit_reads_right(address, bit_index, 1'b0, margin, right0);
            bit_reads_right(address, bit_index, 1'b1, margin, right1);
            if (right0 && right1)
                high = middle;
            else
                low = middle;
        end
        check(high < HIGHEST_CURRENT && low > LOWEST_CURRENT,
              $sformatf("no threshold of cell current for word %0d bit %0d, margin %b", address, bit_index, margin));
        amps = high;
    endtask

    // A weak cell is planted midway, on a log scale, between the currents at
    // which a normal and a margin-mode read begin to fail.
    task automatic plant_cell(input int address, input int bit_index);
        real normal, margin, amps;
        logic [3:0] right;
        logic read_right;
        cell_threshold(address, bit_index, 1'b0, normal);
        cell_threshold(address, bit_index, 1'b1, margin);
        check(margin > 1.1 * normal,
              $sformatf("margin mode screens no band of cell current (%.3g against %.3g A)", margin, normal));
        amps = $sqrt(normal * margin);
        set_current(address, bit_index, amps);
        for (int mode = 0; mode < 2; mode++)
            for (int value = 0; value < 2; value++) begin
                bit_reads_right(address, bit_index, value, mode, read_right);
                right[mode*2 + value] = read_right;
            end
        check(right[0] && right[1],
              $sformatf("normal read of the weak cell at word %0d bit %0d fails", address, bit_index));
        check(!right[2] || !right[3],
              $sformatf("margin read of the weak cell at word %0d bit %0d passes", address, bit_index));
        for (int value = 0; value < 2; value++)
            cell_fails[(address*8 + bit_index)*2 + value] = !right[2 + value];
        weak_word[address] = 1'b1;
        $display("case %0d: word %0d bit %0d at %.3f uA (normal reads fail below %.3f uA, margin reads below %.3f uA), margin mode fails reading %s",
                 CASE, address, bit_index, 1e6 * amps, 1e6 * normal, 1e6 * margin, failing_values(!right[2], !right[3]));
    endtask

    // Greatest extra offset at which the bit still reads the value it makes harder
    task automatic offset_threshold(input int address, input int bit_index, input int sign,
                                    input logic margin, output real volts);
        real low, high, middle;
        logic right;
        low  = 0.0;
        high = HIGHEST_OFFSET;
        repeat (SEARCH_STEPS) begin
            middle = 0.5 * (low + high);
            system.macro.set_offset(bit_index, sign * middle);
            bit_reads_right(address, bit_index, sign > 0, margin, right);
            if (right)
                low = middle;
            else
                high = middle;
        end
        check(low > 0.0 && high < HIGHEST_OFFSET,
              $sformatf("no threshold of offset for bit %0d, margin %b", bit_index, margin));
        volts = low;
    endtask

    // A poor sense amplifier gets an extra offset midway between the ones at
    // which a normal and a margin-mode read fail. Sign +1 makes reading a 1
    // harder, -1 reading a 0. The search runs on a word without weak cells.
    task automatic plant_offset(input int bit_index, input int sign);
        real normal, margin, volts;
        logic [3:0] right;
        logic read_right;
        int address;
        address = 0;
        while (address < 31 && weak_word[address])
            address++;
        offset_threshold(address, bit_index, sign, 1'b0, normal);
        offset_threshold(address, bit_index, sign, 1'b1, margin);
        check(normal > margin + 0.01,
              $sformatf("margin mode screens no band of offset (%.4f against %.4f V)", margin, normal));
        volts = 0.5 * (normal + margin);
        system.macro.set_offset(bit_index, sign * volts);
        for (int mode = 0; mode < 2; mode++)
            for (int value = 0; value < 2; value++) begin
                bit_reads_right(address, bit_index, value, mode, read_right);
                right[mode*2 + value] = read_right;
            end
        check(right[0] && right[1], $sformatf("normal read of bit %0d fails with its offset", bit_index));
        check(!right[2 + (sign > 0)], $sformatf("margin read of bit %0d passes with its offset", bit_index));
        for (int value = 0; value < 2; value++)
            offset_fails[bit_index*2 + value] = !right[2 + value];
        $display("case %0d: bit %0d offset %.1f mV (normal reads fail beyond %.1f mV, margin reads beyond %.1f mV), margin mode fails reading %s",
                 CASE, bit_index, 1e3 * sign * volts, 1e3 * normal, 1e3 * margin, failing_values(!right[2], !right[3]));
    endtask

    task automatic run_march();
        int expected;
        int mismatches;
        int early_done;
        expected   = first_failing_address();
        mismatches = 0;
        early_done = 0;

        @(posedge clk);
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;

        // every operation as the macro captures it
        for (int i = 0; i < OPERATIONS; i++) begin
            @(posedge clk);
            if (macro_addr !== expected_addr[i] || macro_we !== expected_we[i] || macro_tm !== 1'b1
                    || (expected_we[i] && macro_din !== {8{expected_value[i]}})) begin
                if (mismatches == 0)
                    $display("case %0d: operation %0d is %h we=%b tm=%b din=%h, expected %h we=%b value %b",
                             CASE, i, macro_addr, macro_we, macro_tm, macro_din,
                             expected_addr[i], expected_we[i], expected_value[i]);
                mismatches++;
            end
            #1;
            if (done !== 1'b0)
                early_done++;
        end
        check(mismatches == 0, $sformatf("%0d of %0d operations differ from March C-", mismatches, OPERATIONS));
        check(early_done == 0, $sformatf("done raised during %0d operations of the run", early_done));

        // last read compared, no further write
        @(posedge clk);
        check(macro_we === 1'b0, "write after the last operation");
        #1;
        check(done === 1'b1, "done not raised one cycle after the last operation");
        if (expected < 0)
            check(fail === 1'b0, $sformatf("fail on a healthy macro, fail_addr %0d", fail_addr));
        else begin
            check(fail === 1'b1, $sformatf("no fail, expected one at word %0d", expected));
            check(fail_addr === expected, $sformatf("fail_addr %0d, expected %0d", fail_addr, expected));
        end
        $display("case %0d: done %b fail %b fail_addr %0d, expected %0d", CASE, done, fail, fail_addr, expected);

        // back to the functional port
        repeat (2) @(posedge clk);
        #1;
        check(done === 1'b1, "done dropped while idle");
        check(mem_addr === addr && mem_we === we && mem_tm === tm, "mux not back on the functional port");
    endtask

    initial begin
        logic [7:0] data;

        errors   = 0;
        finished = 1'b0;
        rst_n    = 1'b0;
        start    = 1'b0;
        addr     = 5'd0;
        din      = 8'h00;
        we       = 1'b0;
        tm       = 1'b0;
        for (int i = 0; i < 32*8*2; i++)
            cell_fails[i] = 1'b0;
        for (int i = 0; i < 8*2; i++)
            offset_fails[i] = 1'b0;
        for (int a = 0; a < 32; a++)
            weak_word[a] = 1'b0;
        build_march();

        // after the model's own start-up values
        #1;
        repeat (2) @(posedge clk);
        #2 rst_n = 1'b1;

        // functional port while idle, or the weaknesses planted through it
        case (CASE)
            0: begin
                write_word(5'd13, 8'hA5);
                read_word(5'd13, 1'b0, data);
                check(data === 8'hA5, $sformatf("functional read of word 13 gave %h, wrote a5", data));
            end
            1: begin
                plant_cell(21, 3);
                plant_cell(9, 0);
                plant_cell(14, 7);
            end
            2: plant_offset(5, 1);
            3: begin
                plant_cell(6, 1);
                plant_cell(27, 4);
                plant_offset(6, 1);
            end
            4: begin
                plant_cell(11, 0);
                plant_cell(25, 5);
                plant_offset(3, -1);
            end
            5: plant_cell(31, 2);
            default: ;
        endcase

        run_march();

        // after the run the array holds zeros, and the port works again
        if (CASE == 0) begin
            read_word(5'd13, 1'b0, data);
            check(data === 8'h00, $sformatf("word 13 after the run gave %h, expected 00", data));
            write_word(5'd30, 8'h3C);
            read_word(5'd30, 1'b0, data);
            check(data === 8'h3C, $sformatf("functional read of word 30 gave %h, wrote 3c", data));
        end

        finished = 1'b1;
    end

endmodule

module bist_tb;

    localparam int CASES = 6;

    logic clk = 1'b0;
    always #5 clk = !clk;

    logic [CASES-1:0]       finished;
    logic [CASES-1:0][15:0] errors;

    for (genvar c = 0; c < CASES; c++) begin : run
        bist_case #(.CASE(c)) bench (.clk(clk), .finished(finished[c]), .errors(errors[c]));
    end

    initial begin
        int failures;
        wait (finished === {CASES{1'b1}});
        failures = 0;
        for (int c = 0; c < CASES; c++)
            failures += errors[c];
        $display("bist_tb: cases = %0d", CASES);
        $display("bist_tb: failures = %0d", failures);
        $display("bist_tb: finished");
        $finish;
    end

    // a bench that stops short prints no figure
    initial begin
        #1000000;
        $display("bist_tb: time-out at %t", $time);
        $finish;
    end

endmodule
