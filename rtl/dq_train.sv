// Read training sequencer for all 16 pins.
// Each step sweeps one code through a series of points, where a point sets the trial codes while
// the gate is closed, waits for them to settle, clears the checkers, sends a burst of reads and
// waits for the last read's counts. The step's decision is taken from those counts, and its
// result is written while the gate is still closed. A time-out per step and a watchdog over the
// whole run end training with the timeout flag and the step that was running.
module dq_train (
    input  logic           clk,
    input  logic           rst_n,

    input  logic           train_start,
    input  logic           check_start,
    input  logic           gate_closed,
    input  logic [767:0]   offset_errors,
    input  logic [1535:0]  class_errors,
    input  logic [7:0]     strobe_code,
    input  logic [79:0]    deskew,
    input  logic [31:0]    bit_offset,

    output logic           busy,
    output logic           command,
    output logic           counters_clear,
    output logic           force_active,
    output logic           force_value,

    output logic           strobe_wr,
    output logic [7:0]     strobe_value,
    output logic           gate_wr,
    output logic [5:0]     gate_value,
    output logic [63:0]    thr_wr,
    output logic [383:0]   thr_value,
    output logic [15:0]    deskew_wr,
    output logic [79:0]    deskew_value,
    output logic [15:0]    offset_wr,
    output logic [31:0]    offset_value,
    output logic [15:0]    latency_wr,
    output logic [63:0]    latency_value,

    output logic           done,
    output logic           timeout,
    output logic           framing_error,
    output logic           check_fail,
    output logic [3:0]     fail_step,
    output logic [15:0]    train_cycles
);

    typedef enum logic [3:0] {
        StepIdle,
        StepStart,
        StepCoarse,
        StepCoarseOffset,
        StepGate,
        StepLatency,
        StepFine,
        StepDeskew,
        StepFraming,
        StepThreshold,
        StepRecentreFine,
        StepRecentreDeskew,
        StepCheck
    } step_t;

    typedef enum logic [2:0] {
        StageSetup,
        StageSettle,
        StageIssue,
        StageDrain,
        StageSum,
        StageEvaluate,
        StageScan
    } stage_t;

    localparam int Pins = 16;
    localparam int Trackers = Pins + 1;
    localparam int FineTracker = Pins;
    localparam logic [12:0] Watchdog = 13'd8000;
    localparam logic [23:0] ThrReset = {6'd28, 6'd36, 6'd28, 6'd36};

    // The counts of a read are complete 15 cycles after its command leaves rd_cmd, and the pin
    // sums take 3 more. Drain and sum together run from the cycle after the last issue cycle to
    // the cycle before the sums are valid.
    localparam logic [5:0] DrainCycles = 6'd16;
    localparam logic [5:0] SumCycles   = 6'd2;

    // isolated points are 4 reads of 64 bits a pin
    localparam logic [15:0] GatePassMax    = 16'd256;
    localparam logic [11:0] LatencyPassMax = 12'd16;

    function automatic logic [3:0] step_number(input step_t step);
        case (step)
            StepCoarse, StepCoarseOffset:          return 4'd1;
            StepGate:                              return 4'd2;
            StepLatency:                           return 4'd3;
            StepFine:                              return 4'd4;
            StepDeskew:                            return 4'd5;
            StepFraming:                           return 4'd6;
            StepThreshold:                         return 4'd7;
            StepRecentreFine, StepRecentreDeskew:  return 4'd8;
            StepCheck:                             return 4'd9;
            default:                               return 4'd0;
        endcase
    endfunction

    function automatic logic [5:0] step_points(input step_t step);
        case (step)
            StepCoarse:          return 6'd16;
            StepGate:            return 6'd16;
            StepLatency:         return 6'd4;
            StepFine:            return 6'd8;
            StepDeskew:          return 6'd32;
            StepThreshold:       return 6'd24;
            StepRecentreFine:    return 6'd8;
            StepRecentreDeskew:  return 6'd16;
            default:             return 6'd1;
        endcase
    endfunction

    // generous, at least twice the step's longest run
    function automatic logic [12:0] step_limit(input step_t step);
        case (step)
            StepStart:           return 13'd256;
            StepCoarse:          return 13'd2400;
            StepCoarseOffset:    return 13'd256;
            StepGate:            return 13'd1600;
            StepLatency:         return 13'd512;
            StepFine:            return 13'd1200;
            StepDeskew:          return 13'd4000;
            StepThreshold:       return 13'd4800;
            StepRecentreFine:    return 13'd1200;
            StepRecentreDeskew:  return 13'd2400;
            default:             return 13'd256;
        endcase
    endfunction

    function automatic logic isolated_reads(input step_t step);
        return step == StepGate || step == StepLatency || step == StepFraming || step == StepCheck;
    endfunction

    function automatic logic [1:0] fewest_offset(input logic [47:0] counts);
        logic [1:0]  best;
        logic [11:0] fewest;
        best   = 2'd0;
        fewest = counts[11:0];
        for (int o = 1; o < 4; o++)
            if (counts[12*o +: 12] < fewest) begin
                best   = 2'(o);
                fewest = counts[12*o +: 12];
            end
        return best;
    endfunction

    function automatic logic [11:0] offset_count(input logic [47:0] counts, input logic [1:0] offset);
        case (offset)
            2'd0:    return counts[11:0];
            2'd1:    return counts[23:12];
            2'd2:    return counts[35:24];
            default: return counts[47:36];
        endcase
    endfunction

    function automatic logic [4:0] clamp_window(input logic [4:0] code);
        return (code < 5'd8) ? 5'd0 : (code > 5'd23) ? 5'd16 : code - 5'd8;
    endfunction

    // state
    step_t       step;
    stage_t      stage;
    logic        check_only;
    logic        redone;
    logic [5:0]  point;
    logic [5:0]  timer;
    logic [12:0] watchdog_count;
    logic [12:0] step_count;

    // pin sums, three registered stages
    logic [11:0] pin_current [Pins];
    logic [11:0] pin_fewest  [Pins];
    logic [15:0] group_sum   [4][6];
    logic [15:0] total       [6];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int p = 0; p < Pins; p++) begin
                pin_current[p] <= '0;
                pin_fewest[p]  <= '0;
            end
            for (int g = 0; g < 4; g++)
                for (int s = 0; s < 6; s++)
                    group_sum[g][s] <= '0;
            for (int s = 0; s < 6; s++)
                total[s] <= '0;
        end else begin
            for (int p = 0; p < Pins; p++) begin
                pin_current[p] <= offset_count(offset_errors[48*p +: 48], bit_offset[2*p +: 2]);
                pin_fewest[p]  <= offset_count(offset_errors[48*p +: 48],
                                               fewest_offset(offset_errors[48*p +: 48]));
            end
            for (int g = 0; g < 4; g++)
                for (int s = 0; s < 6; s++) begin
                    logic [15:0] sum;
                    sum = '0;
                    for (int i = 0; i < 4; i++) begin
                        int p;
                        p = 4*g + i;
                        if (s < 4)
                            sum = sum + 16'(offset_errors[48*p + 12*s +: 12]);
                        else if (s == 4)
                            sum = sum + 16'(pin_fewest[p]);
                        else
                            sum = sum + 16'(pin_current[p]);
                    end
                    group_sum[g][s] <= sum;
                end
            for (int s = 0; s < 6; s++)
                total[s] <= group_sum[0][s] + group_sum[1][s] + group_sum[2][s] + group_sum[3][s];
        end
    end

    logic [15:0] total_fewest, total_current;
    logic [63:0] total_offsets;
    assign total_fewest  = total[4];
    assign total_current = total[5];
    assign total_offsets = {total[3], total[2], total[1], total[0]};

    // fewest-errors run trackers, one a pin and one for the strobe code
    logic [15:0] tracker_best   [Trackers];
    logic [4:0]  tracker_start  [Trackers];
    logic [5:0]  tracker_length [Trackers];
    logic [4:0]  run_start      [Trackers];
    logic [5:0]  run_length     [Trackers];
    logic        run_open       [Trackers];

    logic [15:0] metric              [Trackers];
    logic [15:0] tracker_best_next   [Trackers];
    logic [4:0]  tracker_start_next  [Trackers];
    logic [5:0]  tracker_length_next [Trackers];
    logic [4:0]  run_start_next      [Trackers];
    logic [5:0]  run_length_next     [Trackers];
    logic        run_open_next       [Trackers];
    logic [4:0]  tracker_middle      [Trackers];

    logic [4:0] point_index;
    assign point_index = point[4:0];

    always_comb begin
        for (int t = 0; t < Trackers; t++) begin
            if (t == FineTracker)
                metric[t] = total_current;
            else if (step == StepLatency)
                metric[t] = (pin_current[t] > LatencyPassMax) ? 16'd1 : 16'd0;
            else
                metric[t] = 16'(pin_current[t]);

            tracker_best_next[t]   = tracker_best[t];
            tracker_start_next[t]  = tracker_start[t];
            tracker_length_next[t] = tracker_length[t];
            run_start_next[t]      = run_start[t];
            run_length_next[t]     = run_length[t];
            run_open_next[t]       = 1'b0;

            if (point == 6'd0 || metric[t] < tracker_best[t]) begin
                tracker_best_next[t]   = metric[t];
                tracker_start_next[t]  = point_index;
                tracker_length_next[t] = 6'd1;
                run_start_next[t]      = point_index;
                run_length_next[t]     = 6'd1;
                run_open_next[t]       = 1'b1;
            end else if (metric[t] == tracker_best[t]) begin
                run_open_next[t] = 1'b1;
                if (run_open[t]) begin
                    run_length_next[t] = run_length[t] + 6'd1;
                end else begin
                    run_start_next[t]  = point_index;
                    run_length_next[t] = 6'd1;
                end
                if (run_length_next[t] > tracker_length[t]) begin
                    tracker_start_next[t]  = run_start_next[t];
                    tracker_length_next[t] = run_length_next[t];
                end
            end

            tracker_middle[t] = tracker_start_next[t] + 5'((tracker_length_next[t] - 6'd1) >> 1);
        end
    end

    // threshold searches, two slicers of a pin at a time
    logic       search_pass;
    logic       search_bottom;
    logic [2:0] search_bit;
    logic [4:0] search_point;

    assign search_pass   = point >= 6'd12;
    assign search_point  = search_pass ? 5'(point - 6'd12) : point[4:0];
    assign search_bottom = search_point >= 5'd6;
    assign search_bit    = search_bottom ? 3'(5'd11 - search_point) : 3'(5'd5 - search_point);

    logic [5:0]  search_candidate [Pins][2];
    logic [5:0]  search_top       [Pins][2];
    logic [11:0] search_fewest    [Pins][2];
    logic [5:0]  search_fewest_at [Pins][2];

    logic [5:0]  search_trial      [Pins][2];
    logic [5:0]  search_code       [Pins][2];
    logic [11:0] errors_on_one     [Pins][2];
    logic [11:0] errors_on_zero    [Pins][2];
    logic [5:0]  search_found      [Pins][2];
    logic [5:0]  search_result     [Pins][2];
    logic [12:0] search_errors     [Pins][2];

    always_comb begin
        for (int p = 0; p < Pins; p++)
            for (int ph = 0; ph < 2; ph++) begin
                logic [5:0] bottom;
                logic [6:0] middle;
                search_trial[p][ph] = search_candidate[p][ph] | (6'd1 << search_bit);
                search_code[p][ph]  = search_bottom ? ~search_trial[p][ph] : search_trial[p][ph];

                // class index is phase * 4 + expected * 2 + previous, previous = forced value
                errors_on_one[p][ph]  = search_pass ? class_errors[96*p + 12*(4*ph + 2) +: 12]
                                                    : class_errors[96*p + 12*(4*ph + 3) +: 12];
                errors_on_zero[p][ph] = search_pass ? class_errors[96*p + 12*(4*ph) +: 12]
                                                    : class_errors[96*p + 12*(4*ph + 1) +: 12];
                search_errors[p][ph]  = 13'(errors_on_one[p][ph]) + 13'(errors_on_zero[p][ph]);

                if ((search_bottom ? errors_on_zero[p][ph] : errors_on_one[p][ph]) == 12'd0)
                    search_found[p][ph] = search_trial[p][ph];
                else
                    search_found[p][ph] = search_candidate[p][ph];

                // Where the eye is closed the top edge lies below the bottom one, and we take
                // the searched code with the fewest errors instead.
                bottom = ~search_found[p][ph];
                middle = 7'(search_top[p][ph]) + 7'(bottom);
                search_result[p][ph] = (search_top[p][ph] >= bottom) ? 6'(middle >> 1)
                                                                     : search_fewest_at[p][ph];
            end
    end

    // coarse sweep records and the run scan
    logic [15:0] coarse_figure  [16];
    logic [63:0] coarse_offsets [16];
    logic [15:0] figure_fewest;
    logic [15:0] figure_most;
    logic [15:0] figure_good;
    logic [4:0]  scan_code;
    logic        scan_open;
    logic [3:0]  scan_start;
    logic [19:0] scan_sums [4];
    logic        chosen_valid;
    logic [3:0]  chosen_code;
    logic        fallback_valid;
    logic [3:0]  fallback_code;
    logic        eye_at_zero;

    assign figure_good = figure_fewest + ((figure_most - figure_fewest) >> 4);

    logic        scan_good;
    logic [1:0]  scan_offset;
    logic [3:0]  scan_middle;
    logic [1:0]  code_offset;
    logic [1:0]  run_offset;

    logic [3:0] scan_index;
    assign scan_index = scan_code[3:0];

    always_comb begin
        logic [19:0] fewest;
        logic [15:0] code_fewest;
        scan_good = scan_code < 5'd16 && coarse_figure[scan_index] <= figure_good;

        // the scanned code's own best offset
        code_offset = 2'd0;
        code_fewest = coarse_offsets[scan_index][15:0];
        for (int o = 1; o < 4; o++)
            if (coarse_offsets[scan_index][16*o +: 16] < code_fewest) begin
                code_offset = 2'(o);
                code_fewest = coarse_offsets[scan_index][16*o +: 16];
            end

        scan_offset = 2'd0;
        fewest = scan_sums[0];
        for (int o = 1; o < 4; o++)
            if (scan_sums[o] < fewest) begin
                scan_offset = 2'(o);
                fewest = scan_sums[o];
            end
        scan_middle = scan_start + ((scan_index - 4'd1 - scan_start) >> 1);
    end

    // per pin bases of the recentring sweep
    logic [7:0] fine_start;
    logic [4:0] deskew_start [Pins];
    logic       gate_passed;

    // sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step           <= StepIdle;
            stage          <= StageSetup;
            check_only     <= 1'b0;
            redone         <= 1'b0;
            point          <= '0;
            timer          <= '0;
            watchdog_count <= '0;
            step_count     <= '0;
            busy           <= 1'b0;
            command        <= 1'b0;
            counters_clear <= 1'b0;
            force_active   <= 1'b0;
            force_value    <= 1'b0;
            strobe_wr      <= 1'b0;
            strobe_value   <= '0;
            gate_wr        <= 1'b0;
            gate_value     <= '0;
            thr_wr         <= '0;
            thr_value      <= '0;
            deskew_wr      <= '0;
            deskew_value   <= '0;
            offset_wr      <= '0;
            offset_value   <= '0;
            latency_wr     <= '0;
            latency_value  <= '0;
            done           <= 1'b0;
            timeout        <= 1'b0;
            framing_error  <= 1'b0;
            check_fail     <= 1'b0;
            fail_step      <= '0;
            train_cycles   <= '0;
            fine_start     <= '0;
            gate_passed    <= 1'b0;
            figure_fewest  <= '0;
            figure_most    <= '0;
            scan_code      <= '0;
            scan_open      <= 1'b0;
            run_offset     <= '0;
            eye_at_zero    <= 1'b0;
            scan_start     <= '0;
            chosen_valid   <= 1'b0;
            chosen_code    <= '0;
            fallback_valid <= 1'b0;
            fallback_code  <= '0;
            for (int o = 0; o < 4; o++)
                scan_sums[o] <= '0;
            for (int c = 0; c < 16; c++) begin
                coarse_figure[c]  <= '0;
                coarse_offsets[c] <= '0;
            end
            for (int t = 0; t < Trackers; t++) begin
                tracker_best[t]   <= '0;
                tracker_start[t]  <= '0;
                tracker_length[t] <= '0;
                run_start[t]      <= '0;
                run_length[t]     <= '0;
                run_open[t]       <= 1'b0;
            end
            for (int p = 0; p < Pins; p++) begin
                deskew_start[p] <= '0;
                for (int ph = 0; ph < 2; ph++) begin
                    search_candidate[p][ph] <= '0;
                    search_top[p][ph]       <= '0;
                    search_fewest[p][ph]    <= '1;
                    search_fewest_at[p][ph] <= '0;
                end
            end
        end else begin
            command        <= 1'b0;
            counters_clear <= 1'b0;
            strobe_wr      <= 1'b0;
            gate_wr        <= 1'b0;
            thr_wr         <= '0;
            deskew_wr      <= '0;
            offset_wr      <= '0;
            latency_wr     <= '0;

            if (step == StepIdle) begin
                if (train_start || check_start) begin
                    step           <= step_t'(train_start ? StepStart : StepCheck);
                    stage          <= StageSetup;
                    check_only     <= !train_start;
                    redone         <= 1'b0;
                    point          <= '0;
                    timer          <= '0;
                    watchdog_count <= '0;
                    step_count     <= '0;
                    busy           <= 1'b1;
                    force_active   <= 1'b0;
                    check_fail     <= 1'b0;
                    for (int p = 0; p < Pins; p++)
                        for (int ph = 0; ph < 2; ph++) begin
                            search_candidate[p][ph] <= '0;
                            search_fewest[p][ph]    <= '1;
                        end
                    if (train_start) begin
                        done          <= 1'b0;
                        timeout       <= 1'b0;
                        framing_error <= 1'b0;
                        fail_step     <= '0;
                    end
                end
            end else if (!check_only && (watchdog_count >= Watchdog - 13'd1
                                         || step_count >= step_limit(step))) begin
                // time-out of the step or of the whole run
                step         <= StepIdle;
                busy         <= 1'b0;
                force_active <= 1'b0;
                timeout      <= 1'b1;
                fail_step    <= step_number(step);
                train_cycles <= 16'(watchdog_count) + 16'd1;
            end else begin
                watchdog_count <= watchdog_count + 13'd1;
                step_count     <= step_count + 13'd1;
                timer          <= timer + 6'd1;

                case (stage)
                    StageSetup: begin
                        // Codes are written only here and at the end of a step, both with the
                        // gate closed and no read queued. The first point of a step waits for
                        // the last step's results to reach the registers.
                        if (gate_closed && (point != 6'd0 || timer >= 6'd3)) begin
                            stage <= StageSettle;
                            timer <= '0;
                            case (step)
                                StepStart: begin
                                    strobe_wr     <= 1'b1;
                                    strobe_value  <= '0;
                                    gate_wr       <= 1'b1;
                                    gate_value    <= 6'd16;
                                    thr_wr        <= '1;
                                    thr_value     <= {Pins{ThrReset}};
                                    deskew_wr     <= '1;
                                    deskew_value  <= {Pins{5'd16}};
                                    offset_wr     <= '1;
                                    offset_value  <= {Pins{2'd1}};
                                    latency_wr    <= '1;
                                    latency_value <= {Pins{4'd6}};
                                end
                                StepCoarse: begin
                                    strobe_wr    <= 1'b1;
                                    strobe_value <= {point[3:0], 4'd0};
                                end
                                StepGate: begin
                                    gate_wr    <= 1'b1;
                                    gate_value <= 6'd16 + point;
                                end
                                StepLatency: begin
                                    latency_wr    <= '1;
                                    latency_value <= {Pins{4'd4 + point[3:0]}};
                                end
                                StepFine, StepRecentreFine: begin
                                    logic [7:0] start;
                                    start = (point == 6'd0)
                                        ? ((strobe_code < 8'd8) ? 8'd0
                                           : (strobe_code > 8'd247) ? 8'd240 : strobe_code - 8'd8)
                                        : fine_start;
                                    fine_start   <= start;
                                    strobe_wr    <= 1'b1;
                                    strobe_value <= start + {1'b0, point[5:0], 1'b0};
                                end
                                StepDeskew: begin
                                    deskew_wr    <= '1;
                                    deskew_value <= {Pins{point[4:0]}};
                                end
                                StepRecentreDeskew: begin
                                    deskew_wr <= '1;
                                    for (int p = 0; p < Pins; p++) begin
                                        logic [4:0] start;
                                        start = (point == 6'd0) ? clamp_window(deskew[5*p +: 5])
                                                                : deskew_start[p];
                                        deskew_start[p] <= start;
                                        deskew_value[5*p +: 5] <= start + point[4:0];
                                    end
                                end
                                StepThreshold: begin
                                    force_active <= 1'b1;
                                    force_value  <= !search_pass;
                                    for (int p = 0; p < Pins; p++)
                                        for (int k = 0; k < 4; k++)
                                            if ((k % 2 == 1) == search_pass) begin
                                                thr_wr[4*p + k] <= 1'b1;
                                                thr_value[24*p + 6*k +: 6] <= search_code[p][k/2];
                                            end
                                end
                                default: ;
                            endcase
                        end
                    end

                    StageSettle: begin
                        // Thresholds need 160 ns to settle. Delay codes are in place two cycles
                        // after the setup, long before the first read's gate opens.
                        if (timer >= ((step == StepStart || step == StepThreshold
                                       || (step == StepRecentreFine && point == 6'd0))
                                      ? 6'd31 : 6'd0)) begin
                            if (step == StepStart) begin
                                step       <= StepCoarse;
                                stage      <= StageSetup;
                                point      <= '0;
                                step_count <= '0;
                            end else begin
                                stage          <= StageIssue;
                                counters_clear <= 1'b1;
                            end
                            timer <= '0;
                        end
                    end

                    StageIssue: begin
                        if (isolated_reads(step)) begin
                            command <= timer[1:0] == 2'd0;
                            if (timer == 6'd12) begin
                                stage <= StageDrain;
                                timer <= '0;
                            end
                        end else begin
                            command <= !timer[0];
                            if (timer == 6'd30) begin
                                stage <= StageDrain;
                                timer <= '0;
                            end
                        end
                    end

                    StageDrain: begin
                        if (timer >= DrainCycles && gate_closed) begin
                            stage <= StageSum;
                            timer <= '0;
                        end
                    end

                    StageSum: begin
                        if (timer >= SumCycles - 6'd1) begin
                            stage <= StageEvaluate;
                            timer <= '0;
                        end
                    end

                    StageEvaluate: begin
                        logic last;
                        logic finished;
                        step_t next;
                        last     = point == step_points(step) - 6'd1;
                        finished = last;
                        next     = StepIdle;

                        for (int t = 0; t < Trackers; t++) begin
                            tracker_best[t]   <= tracker_best_next[t];
                            tracker_start[t]  <= tracker_start_next[t];
                            tracker_length[t] <= tracker_length_next[t];
                            run_start[t]      <= run_start_next[t];
                            run_length[t]     <= run_length_next[t];
                            run_open[t]       <= run_open_next[t];
                        end

                        case (step)
                            StepCoarse: begin
                                coarse_figure[point[3:0]]  <= total_fewest;
                                coarse_offsets[point[3:0]] <= total_offsets;
                                if (point == 6'd0 || total_fewest < figure_fewest)
                                    figure_fewest <= total_fewest;
                                if (point == 6'd0 || total_fewest > figure_most)
                                    figure_most <= total_fewest;
                                if (last) begin
                                    // the scan picks the code and moves on by itself
                                    finished       = 1'b0;
                                    scan_code      <= '0;
                                    scan_open      <= 1'b0;
                                    chosen_valid   <= 1'b0;
                                    fallback_valid <= 1'b0;
                                end
                            end

                            StepCoarseOffset, StepFraming: begin
                                offset_wr <= '1;
                                for (int p = 0; p < Pins; p++) begin
                                    logic [1:0] best;
                                    best = fewest_offset(offset_errors[48*p +: 48]);
                                    offset_value[2*p +: 2] <= best;
                                    if (step == StepFraming && best > 2'd1)
                                        framing_error <= 1'b1;
                                end
                                next = step_t'((step == StepFraming) ? StepThreshold : StepGate);
                            end

                            StepGate: begin
                                next = StepLatency;
                                if (total_current <= GatePassMax) begin
                                    gate_passed <= 1'b1;
                                end else if (gate_passed) begin
                                    finished   = 1'b1;
                                    gate_wr    <= 1'b1;
                                    gate_value <= 6'd16 + point - 6'd3;
                                end
                                if (last && !(total_current > GatePassMax && gate_passed))
                                    next = StepIdle;
                            end

                            StepLatency: begin
                                next = StepFine;
                                if (last) begin
                                    latency_wr <= '1;
                                    for (int p = 0; p < Pins; p++) begin
                                        latency_value[4*p +: 4] <= 4'd4 + tracker_middle[p][3:0];
                                        if (tracker_best_next[p] != 16'd0)
                                            next = StepIdle;
                                    end
                                end
                            end

                            StepFine, StepRecentreFine: begin
                                next = step_t'((step == StepFine) ? StepDeskew : StepRecentreDeskew);
                                if (last) begin
                                    strobe_wr    <= 1'b1;
                                    // When the coarse step had to take the eye that holds strobe code
                                    // 0 (slow corner), that eye's centre lies at or below code 0, so
                                    // the strobe stays there.
                                    strobe_value <= eye_at_zero ? 8'd0
                                                    : fine_start + {2'd0, tracker_middle[FineTracker], 1'b0};
                                end
                            end

                            StepDeskew, StepRecentreDeskew: begin
                                next = step_t'((step == StepDeskew) ? StepFraming : StepCheck);
                                if (last) begin
                                    deskew_wr <= '1;
                                    // and each pin takes the earliest code of its run there
                                    for (int p = 0; p < Pins; p++)
                                        deskew_value[5*p +: 5] <= ((step == StepDeskew) ? 5'd0 : deskew_start[p])
                                                                  + (eye_at_zero ? tracker_start_next[p]
                                                                                 : tracker_middle[p]);
                                end
                            end

                            StepThreshold: begin
                                next = StepRecentreFine;
                                for (int p = 0; p < Pins; p++)
                                    for (int ph = 0; ph < 2; ph++) begin
                                        search_candidate[p][ph] <= search_found[p][ph];
                                        if (search_errors[p][ph] < 13'(search_fewest[p][ph])) begin
                                            search_fewest[p][ph]    <= search_errors[p][ph][11:0];
                                            search_fewest_at[p][ph] <= search_code[p][ph];
                                        end
                                        if (search_bit == 3'd0 && !search_bottom) begin
                                            search_top[p][ph]       <= search_found[p][ph];
                                            search_candidate[p][ph] <= '0;
                                        end
                                        if (search_bit == 3'd0 && search_bottom) begin
                                            for (int k = 0; k < 4; k++)
                                                if (k / 2 == ph && (k % 2 == 1) == search_pass) begin
                                                    thr_wr[4*p + k] <= 1'b1;
                                                    thr_value[24*p + 6*k +: 6] <= search_result[p][ph];
                                                end
                                            search_candidate[p][ph] <= '0;
                                            search_fewest[p][ph]    <= '1;
                                        end
                                    end
                                if (last)
                                    force_active <= 1'b0;
                            end

                            StepCheck: begin
                                next = StepIdle;
                                if (total_current != 16'd0) begin
                                    check_fail <= 1'b1;
                                    if (!check_only && !redone) begin
                                        redone <= 1'b1;
                                        next   = StepGate;
                                    end
                                end
                            end

                            default: ;
                        endcase

                        stage <= stage_t'((step == StepCoarse && last) ? StageScan : StageSetup);
                        timer <= '0;
                        if (finished) begin
                            point      <= '0;
                            step_count <= '0;
                            gate_passed <= 1'b0;
                            if (next == StepIdle) begin
                                step <= StepIdle;
                                busy <= 1'b0;
                                if (!check_only) begin
                                    train_cycles <= 16'(watchdog_count) + 16'd1;
                                    if (step == StepCheck && total_current == 16'd0) begin
                                        done <= 1'b1;
                                    end else begin
                                        timeout   <= 1'b1;
                                        fail_step <= step_number(step);
                                    end
                                end
                            end else begin
                                step <= next;
                            end
                        end else if (step != StepCoarse || !last) begin
                            point <= point + 6'd1;
                        end
                    end

                    StageScan: begin
                        // One code a cycle, then a last pass that closes any open run and one
                        // that picks the code.
                        scan_code <= scan_code + 5'd1;
                        // A run also ends where the best offset changes, because the codes
                        // between two eyes split their errors between the eyes' offsets and can
                        // look good on the sum alone (slow, between the j+2 and j+3 eyes).
                        if (scan_code <= 5'd16) begin
                            if (scan_good && scan_open && code_offset == run_offset) begin
                                for (int o = 0; o < 4; o++)
                                    scan_sums[o] <= scan_sums[o]
                                                    + 20'(coarse_offsets[scan_code[3:0]][16*o +: 16]);
                            end else begin
                                scan_open <= scan_good;
                                if (scan_good) begin
                                    scan_start <= scan_code[3:0];
                                    run_offset <= code_offset;
                                    for (int o = 0; o < 4; o++)
                                        scan_sums[o] <= 20'(coarse_offsets[scan_code[3:0]][16*o +: 16]);
                                end
                                if (scan_open && scan_offset <= 2'd1) begin
                                    if (scan_start != 4'd0 && !chosen_valid) begin
                                        chosen_valid <= 1'b1;
                                        chosen_code  <= scan_middle;
                                    end else if (scan_start == 4'd0 && !fallback_valid) begin
                                        fallback_valid <= 1'b1;
                                        fallback_code  <= scan_middle;
                                    end
                                end
                            end
                        end else begin
                            timer      <= '0;
                            step_count <= '0;
                            point      <= '0;
                            if (chosen_valid || fallback_valid) begin
                                eye_at_zero  <= !chosen_valid;
                                strobe_wr    <= 1'b1;
                                strobe_value <= {chosen_valid ? chosen_code : fallback_code, 4'd0};
                                step         <= StepCoarseOffset;
                                stage        <= StageSetup;
                            end else begin
                                step         <= StepIdle;
                                busy         <= 1'b0;
                                timeout      <= 1'b1;
                                fail_step    <= 4'd1;
                                train_cycles <= 16'(watchdog_count) + 16'd1;
                            end
                        end
                    end

                    default: stage <= StageSetup;
                endcase
            end
        end
    end

endmodule
