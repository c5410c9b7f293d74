// dq_prbs_check alone: errors placed only after 0s, or only after 1s, must land in their own class
`timescale 1ns / 1ps

module prbs_check_tb;

    localparam int Pin = 5;
    localparam int Reads = 16;
    localparam int Bits = 16 * Reads + 32;

    logic         clk = 1'b0;
    logic         rst_n = 1'b0;
    logic         clear = 1'b0;
    logic [25:0]  window = '0;
    logic         window_ready = 1'b0;
    logic         window_first = 1'b0;
    logic [1:0]   bit_offset = 2'd1;
    logic         force_sel = 1'b0;
    logic         force_val = 1'b0;
    logic [47:0]  offset_errors;
    logic [95:0]  class_errors;

    dq_prbs_check #(.Pin(Pin)) dut (.*);

    always #2.5 clk = ~clk;

    // reference stream of one seamless point, from meas/prbs7.hpp
    logic reference [Bits];
    logic received  [Bits];

    initial begin
        logic [6:0] state;
        state = 7'(1 + (37 * Pin) % 127);
        for (int b = 0; b < Bits; b++) begin
            reference[b] = state[6] ^ state[5];
            state = {state[5:0], reference[b]};
        end
    end

    // Flip two bits in three of those whose reference previous bit equals previous_bit, with the
    // bit before bit 0 taken as 0. Runs of flipped bits make the received previous bit differ
    // from the reference's, which a checker that classed by received bits would get wrong.
    // Returns the number of flips among the bits of the point.
    function automatic int corrupt(input logic previous_bit);
        int flips;
        flips = 0;
        for (int b = 0; b < Bits; b++) begin
            logic earlier;
            earlier = (b == 0) ? 1'b0 : reference[b-1];
            received[b] = reference[b];
            if (earlier == previous_bit && b % 3 != 0) begin
                received[b] = !reference[b];
                if (b < 16 * Reads)
                    flips++;
            end
        end
        return flips;
    endfunction

    // one seamless point at bit offset 1, so edge e holds bit e
    task automatic run_point(input logic forced, input logic forced_value);
        force_sel = forced;
        force_val = forced_value;
        @(negedge clk) clear = 1'b1;
        @(negedge clk) clear = 1'b0;
        for (int read = 0; read < Reads; read++) begin
            for (int w = 0; w < 26; w++) begin
                int b;
                b = 16 * read + w - 2;
                window[w] = (b < 0) ? 1'b0 : received[b];
            end
            window_first = read == 0;
            window_ready = 1'b1;
            @(negedge clk) window_ready = 1'b0;
            @(negedge clk);
        end
        repeat (4) @(negedge clk);
    endtask

    function automatic int class_count(input int phase, input int expected, input int previous);
        return int'(class_errors[12 * (4 * phase + 2 * expected + previous) +: 12]);
    endfunction

    function automatic int after_count(input int previous);
        int sum;
        sum = 0;
        for (int phase = 0; phase < 2; phase++)
            for (int expected = 0; expected < 2; expected++)
                sum += class_count(phase, expected, previous);
        return sum;
    endfunction

    int failures = 0;

    task automatic expect_equal(input string name, input int value, input int wanted);
        if (value != wanted) begin
            $display("FAIL %s: %0d, expected %0d", name, value, wanted);
            failures++;
        end
    endtask

    initial begin
        int flips;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        // clean stream
        void'(corrupt(1'b0));
        for (int b = 0; b < Bits; b++)
            received[b] = reference[b];
        run_point(1'b0, 1'b0);
        expect_equal("clean, offset 1", int'(offset_errors[23:12]), 0);
        if (offset_errors[11:0] == 0 || offset_errors[35:24] == 0)
            begin $display("FAIL clean: a wrong offset counts no error"); failures++; end

        // errors only after 0s
        flips = corrupt(1'b0);
        run_point(1'b0, 1'b0);
        expect_equal("after 0s, offset 1", int'(offset_errors[23:12]), flips);
        expect_equal("after 0s, count after 1s", after_count(1), 0);
        expect_equal("after 0s, count after 0s", after_count(0), flips);
        run_point(1'b1, 1'b1);
        expect_equal("after 0s, forced to Vref+h1", int'(offset_errors[23:12]), 0);
        run_point(1'b1, 1'b0);
        expect_equal("after 0s, forced to Vref-h1", int'(offset_errors[23:12]), flips);

        // errors only after 1s
        flips = corrupt(1'b1);
        run_point(1'b0, 1'b0);
        expect_equal("after 1s, offset 1", int'(offset_errors[23:12]), flips);
        expect_equal("after 1s, count after 0s", after_count(0), 0);
        expect_equal("after 1s, count after 1s", after_count(1), flips);
        run_point(1'b1, 1'b0);
        expect_equal("after 1s, forced to Vref-h1", int'(offset_errors[23:12]), 0);
        run_point(1'b1, 1'b1);
        expect_equal("after 1s, forced to Vref+h1", int'(offset_errors[23:12]), flips);

        if (flips == 0) begin
            $display("FAIL no error was placed");
            failures++;
        end
        $display("prbs_check_failures %0d", failures);
        $finish(0);
    end

endmodule
