// Gate pattern for the strobe's 625 ps shift register
module dq_gate (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       command,
    input  logic [5:0] position,
    output logic [7:0] gpat,
    output logic       gload,
    output logic       closed
);

    localparam int Width = 88;
    localparam int OpenSteps = 21;
    localparam logic [Width-1:0] OpenMask = Width'((1 << OpenSteps) - 1);

    // Bit i of the window is gate step 8r + 6 + i in cycle r on st_gate, with LOAD falling 150 ps
    // after the cycle's middle CK800 rising edge, and 8r + 10 + i in the link model; the low byte
    // is this cycle's gpat. The command input is rd_cmd as it will stand in the next cycle, which
    // lets a read taken at edge E open at step 8E + G - 4 (8E + G in the model) for any G from 2
    // up. G of 0 or 1 acts as 2.
    logic [Width-1:0] window;
    logic [1:0]       recent_open;
    logic [5:0]       shift;

    assign shift = (position < 6'd2) ? 6'd0 : position - 6'd2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window      <= '0;
            recent_open <= '0;
        end else begin
            window      <= (window >> 8) | (command ? OpenMask << shift : '0);
            recent_open <= {recent_open[0], |window[7:0]};
        end
    end

    assign gpat = window[7:0];

    // every cycle loads its byte
    assign gload = 1'b1;

    // A byte loaded in cycle r drives GATE until 3.1 ns after edge r + 1 on st_gate and 1.25 ns
    // after edge r + 2 in the model, so the gate counts as closed only after three empty bytes
    // and with nothing queued.
    assign closed = ~|window & ~|recent_open;

endmodule
