// Read half of the DQ interface: 16 pins of word building and checking, training, registers
// and gate control, all on RCLK.
// Every read command is kept in a short history with its place in its gate opening, so each
// pin can steer hsel at its own latency and all pins can tag their aligned bytes alike.
module dq_read_top (
    input  logic          clk,
    input  logic          rst_n,
    input  logic [7:0]    reg_addr,
    input  logic          reg_wr,
    input  logic [31:0]   reg_wdata,
    output logic [31:0]   reg_rdata,
    input  logic          rd_cmd_in,
    output logic          rd_cmd,
    input  logic [127:0]  q,
    output logic [31:0]   hsel,
    output logic [383:0]  thr,
    output logic [79:0]   deskew,
    output logic [15:0]   force_sel,
    output logic [15:0]   force_val,
    output logic [7:0]    strobe_code,
    output logic [7:0]    gpat,
    output logic          gload,
    output logic [255:0]  word,
    output logic          word_valid,
    output logic          train_busy,
    output logic          train_done,
    output logic          train_timeout
);

    localparam int Pins = 16;
    localparam int Depth = 17;

    // registers and training
    logic          train_start, check_start, hold_codes;
    logic [5:0]    gate_position;
    logic [31:0]   bit_offset;
    logic [63:0]   latency;
    logic [15:0]   pin_force_sel, pin_force_val;
    logic [191:0]  pin_errors;
    logic [767:0]  offset_errors;
    logic [1535:0] class_errors;

    logic          train_command, counters_clear, force_active, force_value;
    logic          framing_error, check_fail;
    logic [3:0]    fail_step;
    logic [15:0]   train_cycles;
    logic          train_strobe_wr, train_gate_wr;
    logic [7:0]    train_strobe;
    logic [5:0]    train_gate;
    logic [63:0]   train_thr_wr;
    logic [383:0]  train_thr;
    logic [15:0]   train_deskew_wr, train_offset_wr, train_latency_wr;
    logic [79:0]   train_deskew;
    logic [31:0]   train_offset;
    logic [63:0]   train_latency;
    logic          gate_closed;

    dq_regs regs (
        .clk, .rst_n, .reg_addr, .reg_wr, .reg_wdata, .reg_rdata,
        .busy(train_busy), .done(train_done), .timeout(train_timeout),
        .framing_error, .check_fail, .fail_step, .train_cycles, .pin_errors,
        .train_strobe_wr, .train_strobe, .train_gate_wr, .train_gate,
        .train_thr_wr, .train_thr, .train_deskew_wr, .train_deskew,
        .train_offset_wr, .train_offset, .train_latency_wr, .train_latency,
        .train_start, .check_start, .hold_codes, .strobe_code, .gate_position,
        .thr, .deskew, .bit_offset, .latency,
        .force_sel(pin_force_sel), .force_val(pin_force_val)
    );

    dq_train train (
        .clk, .rst_n, .train_start, .check_start, .gate_closed,
        .offset_errors, .class_errors, .strobe_code, .deskew, .bit_offset,
        .busy(train_busy), .command(train_command), .counters_clear,
        .force_active, .force_value,
        .strobe_wr(train_strobe_wr), .strobe_value(train_strobe),
        .gate_wr(train_gate_wr), .gate_value(train_gate),
        .thr_wr(train_thr_wr), .thr_value(train_thr),
        .deskew_wr(train_deskew_wr), .deskew_value(train_deskew),
        .offset_wr(train_offset_wr), .offset_value(train_offset),
        .latency_wr(train_latency_wr), .latency_value(train_latency),
        .done(train_done), .timeout(train_timeout), .framing_error, .check_fail,
        .fail_step, .train_cycles
    );

    // hold_codes only matters inside the register file
    logic unused_hold;
    assign unused_hold = hold_codes;

    assign force_sel = force_active ? '1 : pin_force_sel;
    assign force_val = force_active ? {Pins{force_value}} : pin_force_val;

    // read commands
    function automatic logic [1:0] next_group(input logic [1:0] group);
        return (group == 2'd0) ? 2'd2 : group - 2'd1;
    endfunction

    logic                 command_next;
    logic                 read_first;
    logic [1:0]           read_group;
    logic [Depth-2:0]     command_history;
    logic [10:0]          first_history;
    logic [2*Depth-3:0]   group_history;
    logic [Depth-1:0]     command_recent;
    logic [11:0]          first_recent;
    logic [2*Depth-1:0]   group_recent;

    assign command_next   = train_busy ? train_command : rd_cmd_in;
    assign command_recent = {command_history, rd_cmd};
    assign first_recent   = {first_history, read_first};
    assign group_recent   = {group_history, read_group};

    // A read two cycles after the last one is seamless and takes the ring where that one
    // stopped, two groups on. Any other read opens the gate afresh at group 0.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rd_cmd          <= 1'b0;
            read_first      <= 1'b1;
            read_group      <= '0;
            command_history <= '0;
            first_history   <= '0;
            group_history   <= '0;
        end else begin
            rd_cmd          <= command_next;
            read_first      <= !command_recent[1];
            read_group      <= command_recent[1] ? next_group(group_recent[3:2]) : 2'd0;
            command_history <= command_recent[Depth-2:0];
            first_history   <= first_recent[10:0];
            group_history   <= group_recent[2*Depth-3:0];
        end
    end

    // gate
    dq_gate gate (
        .clk, .rst_n, .command(command_next), .position(gate_position),
        .gpat, .gload, .closed(gate_closed)
    );

    // Tags of the aligned bytes, common to all pins. Byte j of a read sent in cycle c is aligned
    // in cycle c + 10 + j, and the read's window is complete one cycle after its third byte.
    logic byte_valid, read_complete, complete_first;
    logic window_ready, window_first;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            byte_valid     <= 1'b0;
            read_complete  <= 1'b0;
            complete_first <= 1'b0;
            window_ready   <= 1'b0;
            window_first   <= 1'b0;
            word_valid     <= 1'b0;
        end else begin
            byte_valid     <= |command_recent[11:9];
            read_complete  <= command_recent[11];
            complete_first <= first_recent[11];
            window_ready   <= read_complete;
            window_first   <= complete_first;
            word_valid     <= window_ready;
        end
    end

    // pins
    for (genvar p = 0; p < Pins; p++) begin : g_pin
        logic [25:0] window;

        dq_word #(.Depth(Depth)) pin_word (
            .clk, .rst_n,
            .q(q[8*p +: 8]),
            .latency(latency[4*p +: 4]),
            .bit_offset(bit_offset[2*p +: 2]),
            .command_recent, .group_recent, .byte_valid, .window_ready,
            .hsel(hsel[2*p +: 2]),
            .window,
            .word(word[16*p +: 16])
        );

        dq_prbs_check #(.Pin(p)) pin_check (
            .clk, .rst_n,
            .clear(counters_clear),
            .window, .window_ready, .window_first,
            .bit_offset(bit_offset[2*p +: 2]),
            .force_sel(force_sel[p]),
            .force_val(force_val[p]),
            .offset_errors(offset_errors[48*p +: 48]),
            .class_errors(class_errors[96*p +: 96])
        );

        logic [47:0] counts;
        assign counts = offset_errors[48*p +: 48];
        assign pin_errors[12*p +: 12] = counts[12*bit_offset[2*p +: 2] +: 12];
    end

endmodule
