// One pin's PRBS7 error counters.
// The reference restarts from the pin's own seed at the first read of every gate opening and
// runs on through seamless reads. It never takes a received bit, so a slicer forced to the wrong
// level cannot drag the reference along with it. Each read is compared at all four bit offsets,
// and at the pin's offset the errors are also sorted by phase, expected bit and the reference's
// previous bit.
module dq_prbs_check #(
    parameter int Pin = 0
) (
    input  logic          clk,
    input  logic          rst_n,
    input  logic          clear,
    input  logic [25:0]   window,
    input  logic          window_ready,
    input  logic          window_first,
    input  logic [1:0]    bit_offset,
    input  logic          force_sel,
    input  logic          force_val,
    output logic [47:0]   offset_errors,
    output logic [95:0]   class_errors
);

    localparam logic [6:0] Seed = 7'(1 + (37 * Pin) % 127);

    // sixteen steps of x^7 + x^6 + 1, bits in the low half and the new state on top
    function automatic logic [22:0] prbs7_read(input logic [6:0] start);
        logic [6:0]  state;
        logic [15:0] bits;
        state = start;
        for (int p = 0; p < 16; p++) begin
            bits[p] = ^(state & 7'b1100000);
            state = {state[5:0], bits[p]};
        end
        return {state, bits};
    endfunction

    // reference bits of one read
    logic [6:0]  reference_state;
    logic        reference_last;
    logic [6:0]  state_after;
    logic [15:0] expected;
    logic [15:0] previous;

    assign {state_after, expected} = prbs7_read(window_first ? Seed : reference_state);
    assign previous = {expected[14:0], window_first ? 1'b0 : reference_last};

    // compare at every offset
    // Edges -2 and -1 belong to the previous read only inside one opening. At the first read they
    // count as errors, because the bit they would hold is lost.
    logic [15:0] counted;
    logic [15:0] mismatch [4];

    always_comb begin
        for (int p = 0; p < 16; p++)
            counted[p] = !force_sel || (previous[p] == force_val);
        for (int o = 0; o < 4; o++)
            for (int p = 0; p < 16; p++) begin
                if (p + 3 - o < 2 && window_first)
                    mismatch[o][p] = counted[p];
                else
                    mismatch[o][p] = counted[p] && (window[p + 3 - o] != expected[p]);
            end
    end

    // registered compare results
    logic        compared;
    logic [15:0] offset_mismatch [4];
    logic [15:0] current_mismatch;
    logic [15:0] compared_expected;
    logic [15:0] compared_previous;
    logic [15:0] odd_phase;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reference_state   <= Seed;
            reference_last    <= 1'b0;
            compared          <= 1'b0;
            current_mismatch  <= '0;
            compared_expected <= '0;
            compared_previous <= '0;
            odd_phase         <= '0;
            for (int o = 0; o < 4; o++)
                offset_mismatch[o] <= '0;
        end else begin
            compared <= window_ready && !clear;
            if (window_ready) begin
                reference_state   <= state_after;
                reference_last    <= expected[15];
                current_mismatch  <= mismatch[bit_offset];
                compared_expected <= expected;
                compared_previous <= previous;
                // bit p is on edge p + 1 - o
                odd_phase         <= bit_offset[0] ? 16'haaaa : 16'h5555;
                for (int o = 0; o < 4; o++)
                    offset_mismatch[o] <= mismatch[o];
            end
        end
    end

    // class index is phase * 4 + expected * 2 + previous
    logic [15:0] class_mismatch [8];

    always_comb
        for (int c = 0; c < 8; c++)
            class_mismatch[c] = current_mismatch
                                & ((c & 4) != 0 ? odd_phase : ~odd_phase)
                                & ((c & 2) != 0 ? compared_expected : ~compared_expected)
                                & ((c & 1) != 0 ? compared_previous : ~compared_previous);

    // saturating counters
    function automatic logic [11:0] accumulate(input logic [11:0] count, input logic [15:0] errors);
        logic [12:0] sum;
        sum = {1'b0, count} + 13'($countones(errors));
        return sum[12] ? 12'hfff : sum[11:0];
    endfunction

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            offset_errors <= '0;
            class_errors  <= '0;
        end else if (clear) begin
            offset_errors <= '0;
            class_errors  <= '0;
        end else if (compared) begin
            for (int o = 0; o < 4; o++)
                offset_errors[12*o +: 12] <= accumulate(offset_errors[12*o +: 12], offset_mismatch[o]);
            for (int c = 0; c < 8; c++)
                class_errors[12*c +: 12] <= accumulate(class_errors[12*c +: 12], class_mismatch[c]);
        end
    end

endmodule
