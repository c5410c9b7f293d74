// Training testbench on a behavioural link: strobe and data in picoseconds, gate from gpat,
// capture ring and DFE slicers per pin. Delays are round numbers, not the characterised ones.
`timescale 1ps / 1ps

module train_tb;

    localparam int Pins = 16;
    localparam int Ui = 625;
    localparam int Rclk = 5000;
    localparam int MaxCycles = 12000;
    localparam int MaxSteps = 8 * MaxCycles + 64;

    // behavioural link
    localparam int StrobeBase = 600;
    localparam int CoarseStep = 160;
    localparam int FineStep = 10;
    localparam int DeskewStep = 12;
    localparam int GateDelay = 300;
    localparam int GateTcq = 300;
    localparam int StoreDelay = 1000;
    localparam int GateHold = 700;
    localparam int Tdqsck = 2000;
    localparam int ReadLatency = 10000;
    localparam int Preamble = 2500;
    localparam int EyeEdge = 100;
    localparam int Level = 10;
    localparam int Isi = 4;

    logic          clk = 1'b0;
    logic          rst_n = 1'b0;
    logic [7:0]    reg_addr = '0;
    logic          reg_wr = 1'b0;
    logic [31:0]   reg_wdata = '0;
    logic          rd_cmd_in = 1'b0;
    logic [127:0]  q = '0;
    logic [31:0]   reg_rdata;
    logic          rd_cmd;
    logic [31:0]   hsel;
    logic [383:0]  thr;
    logic [79:0]   deskew;
    logic [15:0]   force_sel;
    logic [15:0]   force_val;
    logic [7:0]    strobe_code;
    logic [7:0]    gpat;
    logic          gload;
    logic [255:0]  word;
    logic          word_valid;
    logic          train_busy;
    logic          train_done;
    logic          train_timeout;

    dq_read_top dut (.*);

    always #(Rclk / 2) clk = ~clk;

    // With +unreachable every pin reads 0, and training must end by its time-out flag.
    bit unreachable;
    initial unreachable = $test$plusargs("unreachable");

    // per pin data skew and slicer offsets, fixed
    int skew [Pins];
    int slicer_offset [Pins][4];

    initial
        for (int p = 0; p < Pins; p++) begin
            skew[p] = ((p * 7) % 11 - 5) * 12;
            for (int k = 0; k < 4; k++)
                slicer_offset[p][k] = ((p * 5 + k * 3) % 7) - 3;
        end

    // gate steps, DQS edges and bursts
    bit gate_step [MaxSteps];
    bit last_bit7;

    // burst of the read sent in each cycle (its start cycle, or -1), and bits a burst
    int burst_of [MaxCycles];
    int burst_length [MaxCycles];
    int cycle;

    // ring and pending stores per pin
    logic ring [Pins][24];
    localparam int Pending = 64;
    int   store_time  [Pins][Pending];
    int   store_pos   [Pins][Pending];
    logic store_value [Pins][Pending];
    int   store_head  [Pins];
    int   store_tail  [Pins];

    // state of the gated clock
    bit   gate_was_open;
    int   edge_count;
    logic previous_decision [Pins];
    int   processed;
    int   code_changes_open;

    // one period of each pin's PRBS7, as in meas/prbs7.hpp
    logic prbs_table [Pins][127];

    initial
        for (int p = 0; p < Pins; p++) begin
            logic [6:0] state;
            state = 7'(1 + (37 * p) % 127);
            for (int i = 0; i < 127; i++) begin
                prbs_table[p][i] = state[6] ^ state[5];
                state = {state[5:0], prbs_table[p][i]};
            end
        end

    function automatic logic prbs_bit(input int pin, input int index);
        return prbs_table[pin][index % 127];
    endfunction

    // bits of a burst: reads sent every 2 cycles from its start
    function automatic int burst_bits(input int start);
        return burst_length[start];
    endfunction

    function automatic logic data_bit(input int pin, input int start, input int index);
        if (index < 0 || index >= burst_bits(start))
            return 1'b0;
        return prbs_bit(pin, index);
    endfunction

    // time of DQS edge m of a burst at st_gate, m = -2 and -1 for the toggling preamble
    function automatic int dqs_edge_time(input int start, input int m);
        return (start + 1) * Rclk + ReadLatency + Tdqsck + Preamble + m * Ui + GateDelay;
    endfunction

    // the decision of one pin for a gated edge at st_gate time t
    task automatic sample(input int pin, input int t, input int k, input int start);
        int   strobe_delay, at_pin, offset, bit_index, position;
        int   level, threshold, slicer;
        logic value, previous_value;

        strobe_delay = StrobeBase + CoarseStep * int'(strobe_code[7:4]) + FineStep * int'(strobe_code[3:0])
                       + DeskewStep * int'(deskew[5*pin +: 5]);
        at_pin = t + strobe_delay;
        offset = at_pin - (dqs_edge_time(start, 0) - GateDelay + skew[pin]);
        bit_index = (offset >= 0) ? offset / Ui : -1 - (-offset - 1) / Ui;
        position = offset - bit_index * Ui;

        value = data_bit(pin, start, bit_index);
        previous_value = data_bit(pin, start, bit_index - 1);
        if (position < EyeEdge || position > Ui - EyeEdge)
            value = !value;

        level = 32 + (value ? Level : -Level) + (previous_value ? Isi : -Isi);
        if (force_sel[pin])
            slicer = (k % 2 == 0 ? 0 : 2) + (force_val[pin] ? 0 : 1);
        else
            slicer = (k % 2 == 0 ? 0 : 2) + (previous_decision[pin] ? 0 : 1);
        threshold = int'(thr[24*pin + 6*slicer +: 6]) + slicer_offset[pin][slicer];
        previous_decision[pin] = level > threshold;

        // stored only if the gate is still open 0.7 ns after the edge reaches the pin
        if (gate_step[(at_pin + GateHold - GateTcq) / Ui]) begin
            store_time[pin][store_tail[pin] % Pending]  = at_pin + StoreDelay;
            store_pos[pin][store_tail[pin] % Pending]   = k % 24;
            store_value[pin][store_tail[pin] % Pending] = previous_decision[pin];
            store_tail[pin]++;
        end
    endtask

    // DQS level at st_gate just after time t, for the burst that owns it
    function automatic logic dqs_high(input int start, input int t);
        int m;
        if (start < 0)
            return 1'b0;
        m = (t - dqs_edge_time(start, -2));
        if (m < 0)
            return 1'b0;
        m = m / Ui - 2;
        if (m >= burst_bits(start))
            return 1'b0;
        return (m % 2 == 0) ? 1'b1 : 1'b0;
    endfunction

    // the burst whose DQS is on the wire at step s, if any
    function automatic int burst_at(input int s);
        int first, last;
        for (int c = (s / 8) - 1; c >= 0 && c >= s / 8 - 40; c--)
            if (burst_of[c] == c) begin
                first = dqs_edge_time(c, -4);
                last  = dqs_edge_time(c, burst_bits(c) + 2);
                if (s * Ui >= first && s * Ui <= last)
                    return c;
            end
        return -1;
    endfunction

    task automatic process_step(input int s);
        int t_open, start, t;
        t_open = s * Ui + GateTcq;
        start = burst_at(s);
        if (gate_step[s] && !gate_was_open) begin
            edge_count = 0;
            for (int p = 0; p < Pins; p++)
                previous_decision[p] = 1'b0;
            // runt edge when the gate opens on a high strobe
            if (dqs_high(start, t_open)) begin
                for (int p = 0; p < Pins; p++)
                    sample(p, t_open, edge_count, start);
                edge_count++;
            end
        end
        gate_was_open = gate_step[s];
        // one DQS edge falls in every step of a burst
        if (gate_step[s] && start >= 0) begin
            int m;
            m = (t_open + Ui - 1 - dqs_edge_time(start, 0)) / Ui;
            if (t_open + Ui - 1 < dqs_edge_time(start, 0))
                m = -((dqs_edge_time(start, 0) - t_open) / Ui);
            t = dqs_edge_time(start, m);
            if (m >= -2 && m < burst_bits(start) && t >= t_open && t < t_open + Ui) begin
                for (int p = 0; p < Pins; p++)
                    sample(p, t, edge_count, start);
                edge_count++;
            end
        end
    endtask

    // commands, gate bytes, edges and Q, once a cycle
    logic [31:0] hsel_before;
    logic [7:0]  strobe_before;
    logic [79:0] deskew_before;
    logic [383:0] thr_before;

    initial begin
        for (int c = 0; c < MaxCycles; c++) begin
            burst_of[c] = -1;
            burst_length[c] = 0;
        end
        cycle = 0;
        processed = -1;
        last_bit7 = 1'b0;
        gate_was_open = 1'b0;
        code_changes_open = 0;
        hsel_before = '0;
        for (int p = 0; p < Pins; p++) begin
            store_head[p] = 0;
            store_tail[p] = 0;
            for (int i = 0; i < 24; i++)
                ring[p][i] = 1'b0;
        end
    end

    always @(posedge clk) begin
        #1;
        cycle = $time / Rclk;

        // Q loaded at this edge with the hsel of the cycle before
        for (int p = 0; p < Pins; p++) begin
            while (store_head[p] < store_tail[p]
                   && store_time[p][store_head[p] % Pending] <= cycle * Rclk + 300) begin
                ring[p][store_pos[p][store_head[p] % Pending]] = store_value[p][store_head[p] % Pending];
                store_head[p]++;
            end
            for (int b = 0; b < 8; b++)
                q[8*p + b] = unreachable ? 1'b0 : ring[p][8 * int'(hsel_before[2*p +: 2]) + b];
        end
        hsel_before = hsel;

        // codes must not move while any step of this byte or the two before it is open
        if (strobe_code != strobe_before || deskew != deskew_before || thr != thr_before) begin
            bit open;
            open = 1'b0;
            for (int s = 8 * cycle - 14; s < 8 * cycle + 10; s++)
                if (s >= 0 && gate_step[s])
                    open = 1'b1;
            if (open)
                code_changes_open++;
        end
        strobe_before = strobe_code;
        deskew_before = deskew;
        thr_before = thr;

        // read command of this cycle
        if (rd_cmd && cycle < MaxCycles) begin
            burst_of[cycle] = (cycle >= 2 && burst_of[cycle - 2] >= 0) ? burst_of[cycle - 2] : cycle;
            burst_length[burst_of[cycle]] += 16;
        end

        // gate byte of this cycle
        for (int k = 0; k < 8; k++) begin
            int s;
            s = 8 * (cycle + 1) + 2 + k;
            if (s < MaxSteps)
                gate_step[s] = gload ? gpat[k] : last_bit7;
        end
        if (gload)
            last_bit7 = gpat[7];

        // every step whose gate is known
        while (processed < 8 * cycle + 9) begin
            processed++;
            process_step(processed);
        end
    end

    // The sequencer must decide on sums of the finished counts of its point, so at every
    // decision its total equals the sum of the pins' error counts.
    int sum_mismatches = 0;

    always @(posedge clk)
        if (dut.train.stage == 3'd5) begin
            int sum;
            sum = 0;
            for (int p = 0; p < Pins; p++)
                sum += int'(dut.pin_errors[12*p +: 12]);
            if (sum != int'(dut.train.total_current))
                sum_mismatches++;
        end

    task automatic write_register(input logic [7:0] address, input logic [31:0] value);
        @(negedge clk);
        reg_addr = address;
        reg_wdata = value;
        reg_wr = 1'b1;
        @(negedge clk);
        reg_wr = 1'b0;
    endtask

    task automatic read_register(input logic [7:0] address, output logic [31:0] value);
        @(negedge clk);
        reg_addr = address;
        @(negedge clk);
        value = reg_rdata;
    endtask

    int failures = 0;

    task automatic expect_range(input string name, input int value, input int low, input int high);
        if (value < low || value > high) begin
            $display("FAIL %s: %0d, expected %0d to %0d", name, value, low, high);
            failures++;
        end
    endtask

    // Expected answers of this link. The Vref+h1 slicers see 46 and 26 after a 1, the Vref-h1
    // slicers 38 and 18 after a 0, and a decision is 1 above the threshold, so the searched
    // middles are 35 and 27 less the slicer's offset. The gate opening at step 8E + 23 comes
    // after the toggling preamble's falling edge (8E + 22.7 at st_gate), so G is 23 - 3.
    initial begin
        logic [31:0] value;
        int cycles;
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        write_register(8'h00, 32'h1);
        cycles = 0;
        while (!train_done && !train_timeout && cycles < 10000) begin
            @(negedge clk);
            cycles++;
        end
        repeat (2) @(negedge clk);

        read_register(8'h01, value);
        $display("status done %0d timeout %0d framing_error %0d check_fail %0d step %0d",
                 value[1], value[2], value[3], value[4], value[11:8]);
        if (unreachable) begin
            expect_range("done", int'(value[1]), 0, 0);
            expect_range("timeout", int'(value[2]), 1, 1);
            expect_range("busy", int'(value[0]), 0, 0);
            expect_range("step that timed out", int'(value[11:8]), 1, 9);
            read_register(8'h04, value);
            $display("train_cycles %0d", value[15:0]);
            expect_range("train_cycles", int'(value[15:0]), 1, 8000);
            $display("train_failures %0d", failures);
            $finish(0);
        end
        expect_range("done", int'(value[1]), 1, 1);
        expect_range("status flags other than done", int'(value[4:2]), 0, 0);
        read_register(8'h04, value);
        $display("train_cycles %0d", value[15:0]);
        expect_range("train_cycles", int'(value[15:0]), 1, 8000);
        read_register(8'h02, value);
        $display("strobe_code %0d", value[7:0]);
        expect_range("strobe_code", int'(value[7:0]), 32, 63);
        read_register(8'h03, value);
        $display("gate_position %0d", value[5:0]);
        expect_range("gate_position", int'(value[5:0]), 20, 20);

        for (int p = 0; p < Pins; p++) begin
            logic [31:0] timing, thresholds;
            read_register(8'h11 + 8'(4 * p), timing);
            read_register(8'h10 + 8'(4 * p), thresholds);
            $display("pin %0d deskew %0d offset %0d latency %0d thr %0d %0d %0d %0d", p,
                     timing[4:0], timing[9:8], timing[15:12], thresholds[5:0], thresholds[11:6],
                     thresholds[17:12], thresholds[23:18]);
            expect_range($sformatf("pin %0d offset", p), int'(timing[9:8]), 1, 1);
            expect_range($sformatf("pin %0d latency", p), int'(timing[15:12]), 5, 6);
            for (int k = 0; k < 4; k++) begin
                int ideal;
                ideal = ((k % 2 == 0) ? 35 : 27) - slicer_offset[p][k];
                expect_range($sformatf("pin %0d threshold %0d", p, k), int'(thresholds[6*k +: 6]),
                             ideal - 1, ideal + 1);
            end
        end

        $display("code_changes_open %0d", code_changes_open);
        expect_range("code changes with the gate open", code_changes_open, 0, 0);
        expect_range("decisions on unfinished sums", sum_mismatches, 0, 0);

        // a check at the trained codes finds no error
        write_register(8'h00, 32'h2);
        repeat (3) @(negedge clk);
        while (train_busy)
            @(negedge clk);
        read_register(8'h01, value);
        expect_range("check_fail after a check", int'(value[4]), 0, 0);
        for (int p = 0; p < Pins; p++) begin
            read_register(8'h12 + 8'(4 * p), value);
            expect_range($sformatf("pin %0d errors of the check", p), int'(value[11:0]), 0, 0);
        end

        // With hold_codes a written strobe code survives training. The gate position, never
        // written here, is moved back to 16 when training starts.
        write_register(8'h02, 32'h55);
        write_register(8'h00, 32'h4);
        write_register(8'h00, 32'h5);
        repeat (200) @(negedge clk);
        expect_range("held strobe code during training", int'(strobe_code), 8'h55, 8'h55);
        expect_range("training under hold_codes", int'(train_busy), 1, 1);
        read_register(8'h03, value);
        expect_range("unheld gate position during training", int'(value[5:0]), 16, 16);
        $display("train_failures %0d", failures);
        $finish(0);
    end

endmodule
