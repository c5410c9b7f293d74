// Register file and code storage.
// Codes live here and drive the analog outputs directly. Training writes them through its own
// strobes, except that with hold_codes set a field that software has written keeps its value.
module dq_regs (
    input  logic          clk,
    input  logic          rst_n,

    input  logic [7:0]    reg_addr,
    input  logic          reg_wr,
    input  logic [31:0]   reg_wdata,
    output logic [31:0]   reg_rdata,

    input  logic          busy,
    input  logic          done,
    input  logic          timeout,
    input  logic          framing_error,
    input  logic          check_fail,
    input  logic [3:0]    fail_step,
    input  logic [15:0]   train_cycles,
    input  logic [191:0]  pin_errors,

    input  logic          train_strobe_wr,
    input  logic [7:0]    train_strobe,
    input  logic          train_gate_wr,
    input  logic [5:0]    train_gate,
    input  logic [63:0]   train_thr_wr,
    input  logic [383:0]  train_thr,
    input  logic [15:0]   train_deskew_wr,
    input  logic [79:0]   train_deskew,
    input  logic [15:0]   train_offset_wr,
    input  logic [31:0]   train_offset,
    input  logic [15:0]   train_latency_wr,
    input  logic [63:0]   train_latency,

    output logic          train_start,
    output logic          check_start,
    output logic          hold_codes,
    output logic [7:0]    strobe_code,
    output logic [5:0]    gate_position,
    output logic [383:0]  thr,
    output logic [79:0]   deskew,
    output logic [31:0]   bit_offset,
    output logic [63:0]   latency,
    output logic [15:0]   force_sel,
    output logic [15:0]   force_val
);

    localparam logic [7:0] AddrCtrl        = 8'h00;
    localparam logic [7:0] AddrStatus      = 8'h01;
    localparam logic [7:0] AddrStrobe      = 8'h02;
    localparam logic [7:0] AddrGate        = 8'h03;
    localparam logic [7:0] AddrTrainCycles = 8'h04;

    localparam logic [1:0] FieldThr     = 2'd0;
    localparam logic [1:0] FieldTiming  = 2'd1;
    localparam logic [1:0] FieldErrors  = 2'd2;
    localparam logic [1:0] FieldForce   = 2'd3;

    localparam logic [23:0] ThrReset     = {6'd28, 6'd36, 6'd28, 6'd36};
    localparam logic [4:0]  DeskewReset  = 5'd16;
    localparam logic [1:0]  OffsetReset  = 2'd1;
    localparam logic [3:0]  LatencyReset = 4'd6;

    // bits 31:24 of every register are reserved
    logic unused_wdata;
    assign unused_wdata = ^reg_wdata[31:24];

    // pin block decode
    logic       pin_space;
    logic [5:0] pin_address;
    logic [3:0] pin;
    logic [1:0] field;

    assign pin_space   = reg_addr >= 8'h10 && reg_addr < 8'h50;
    assign pin_address = 6'(reg_addr - 8'h10);
    assign pin         = pin_address[5:2];
    assign field       = pin_address[1:0];

    // fields written by software since reset
    logic        strobe_written;
    logic        gate_written;
    logic [15:0] thr_written;
    logic [15:0] timing_written;

    logic strobe_train, gate_train;
    assign strobe_train = train_strobe_wr && !(hold_codes && strobe_written);
    assign gate_train   = train_gate_wr && !(hold_codes && gate_written);

    // control, strobe and gate
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            train_start    <= 1'b0;
            check_start    <= 1'b0;
            hold_codes     <= 1'b0;
            strobe_code    <= '0;
            gate_position  <= 6'd16;
            strobe_written <= 1'b0;
            gate_written   <= 1'b0;
        end else begin
            train_start <= reg_wr && reg_addr == AddrCtrl && reg_wdata[0];
            check_start <= reg_wr && reg_addr == AddrCtrl && reg_wdata[1];
            if (reg_wr && reg_addr == AddrCtrl)
                hold_codes <= reg_wdata[2];

            if (reg_wr && reg_addr == AddrStrobe) begin
                strobe_code    <= reg_wdata[7:0];
                strobe_written <= 1'b1;
            end else if (strobe_train) begin
                strobe_code <= train_strobe;
            end

            if (reg_wr && reg_addr == AddrGate) begin
                gate_position <= reg_wdata[5:0];
                gate_written  <= 1'b1;
            end else if (gate_train) begin
                gate_position <= train_gate;
            end
        end
    end

    // per pin codes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int p = 0; p < 16; p++) begin
                thr[24*p +: 24]      <= ThrReset;
                deskew[5*p +: 5]     <= DeskewReset;
                bit_offset[2*p +: 2] <= OffsetReset;
                latency[4*p +: 4]    <= LatencyReset;
            end
            force_sel      <= '0;
            force_val      <= '0;
            thr_written    <= '0;
            timing_written <= '0;
        end else begin
            for (int p = 0; p < 16; p++) begin
                logic host_pin;
                host_pin = reg_wr && pin_space && pin == 4'(p);

                if (host_pin && field == FieldThr) begin
                    thr[24*p +: 24] <= reg_wdata[23:0];
                    thr_written[p]  <= 1'b1;
                end else if (!(hold_codes && thr_written[p])) begin
                    for (int k = 0; k < 4; k++)
                        if (train_thr_wr[4*p + k])
                            thr[24*p + 6*k +: 6] <= train_thr[24*p + 6*k +: 6];
                end

                if (host_pin && field == FieldTiming) begin
                    deskew[5*p +: 5]     <= reg_wdata[4:0];
                    bit_offset[2*p +: 2] <= reg_wdata[9:8];
                    latency[4*p +: 4]    <= reg_wdata[15:12];
                    timing_written[p]    <= 1'b1;
                end else if (!(hold_codes && timing_written[p])) begin
                    if (train_deskew_wr[p])
                        deskew[5*p +: 5] <= train_deskew[5*p +: 5];
                    if (train_offset_wr[p])
                        bit_offset[2*p +: 2] <= train_offset[2*p +: 2];
                    if (train_latency_wr[p])
                        latency[4*p +: 4] <= train_latency[4*p +: 4];
                end

                if (host_pin && field == FieldForce) begin
                    force_sel[p] <= reg_wdata[0];
                    force_val[p] <= reg_wdata[1];
                end
            end
        end
    end

    // read data, one cycle after the address
    logic [31:0] read_value;

    always_comb begin
        read_value = '0;
        if (pin_space) begin
            case (field)
                FieldThr:    read_value[23:0] = thr[24*pin +: 24];
                FieldTiming: begin
                    read_value[4:0]   = deskew[5*pin +: 5];
                    read_value[9:8]   = bit_offset[2*pin +: 2];
                    read_value[15:12] = latency[4*pin +: 4];
                end
                FieldErrors: read_value[11:0] = pin_errors[12*pin +: 12];
                FieldForce:  read_value[1:0]  = {force_val[pin], force_sel[pin]};
                default:     read_value = '0;
            endcase
        end else begin
            case (reg_addr)
                AddrCtrl:        read_value[2] = hold_codes;
                AddrStatus:      read_value = {20'd0, fail_step, 3'd0, check_fail, framing_error,
                                               timeout, done, busy};
                AddrStrobe:      read_value[7:0] = strobe_code;
                AddrGate:        read_value[5:0] = gate_position;
                AddrTrainCycles: read_value[15:0] = train_cycles;
                default:         read_value = '0;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reg_rdata <= '0;
        else
            reg_rdata <= read_value;
    end

endmodule
