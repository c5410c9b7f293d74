// One pin's half select, byte alignment and word building.
// We steer the ring's groups into Q with hsel at the pin's own read latency, then delay each
// byte so that every pin's bytes line up at the same cycle whatever its latency. The aligned
// bytes of a read and two bits before them form a window of edges -2 to 23 of the read, from
// which the checker takes all four bit offsets and the word takes the trained one.
module dq_word #(
    parameter int Depth = 17
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic [7:0]           q,
    input  logic [3:0]           latency,
    input  logic [1:0]           bit_offset,
    input  logic [Depth-1:0]     command_recent,
    input  logic [2*Depth-1:0]   group_recent,
    input  logic                 byte_valid,
    input  logic                 window_ready,
    output logic [1:0]           hsel,
    output logic [25:0]          window,
    output logic [15:0]          word
);

    localparam int LatencyMax = 7;

    function automatic logic [1:0] add_mod3(input logic [1:0] group, input logic [1:0] step);
        logic [2:0] sum;
        sum = {1'b0, group} + {1'b0, step};
        return 2'((sum >= 3'd3) ? sum - 3'd3 : sum);
    endfunction

    // half select
    logic [1:0] hsel_next;

    always_comb begin
        hsel_next = hsel;
        for (int j = 2; j >= 0; j--) begin
            int index;
            index = int'(latency) + j - 1;
            if (index >= 0 && index < Depth && command_recent[index])
                hsel_next = add_mod3(group_recent[2*index +: 2], 2'(j));
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            hsel <= '0;
        else
            hsel <= hsel_next;
    end

    // alignment to the longest latency
    // A pin trained to L above LatencyMax gets no extra delay, so its bytes arrive late and its
    // words and counts are wrong. Training only tries 4 to 7.
    logic [7:0] delayed [LatencyMax+1];
    logic [7:0] aligned;
    logic [2:0] delay_index;

    assign delay_index = (latency > 4'(LatencyMax)) ? 3'd0 : 3'(LatencyMax - int'(latency));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int i = 0; i <= LatencyMax; i++)
                delayed[i] <= '0;
            aligned <= '0;
        end else begin
            delayed[0] <= q;
            for (int i = 1; i <= LatencyMax; i++)
                delayed[i] <= delayed[i-1];
            aligned <= delayed[delay_index];
        end
    end

    // edge history, newest byte on top
    logic [25:0] history;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            history <= '0;
        else if (byte_valid)
            history <= {aligned, history[25:8]};
    end

    assign window = history;

    // word at the trained offset
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            word <= '0;
        else if (window_ready)
            word <= window[5'd3 - 5'(bit_offset) +: 16];
    end

endmodule
