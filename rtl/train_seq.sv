// ---------------------------------------------------------------------------
// train_seq.sv: receiver training sequencer
// ---------------------------------------------------------------------------
module train_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [7:0]  dwell,
    input  logic [11:0] count_window,
    input  logic [11:0] error_window,
    input  logic [7:0]  offset_limit,
    input  logic [7:0]  term_limit,
    input  logic [31:0] step_timeout,
    input  logic [7:0]  middle_span,
    input  logic [7:0]  outer_span,
    input  logic [23:0] ones,
    input  logic [4:0]  msb_errors,
    input  logic [4:0]  symbol_errors,
    input  logic [6:0]  delay,
    output logic [47:0] thresholds,
    output logic [6:0]  delay_target,
    output logic [11:0] mux_sel,
    output logic [4:0]  term_up,
    output logic [4:0]  term_dn,
    output logic        cal_en,
    output logic        pattern_restart,
    output logic        busy,
    output logic        done,
    output logic [7:0]  flags,
    output logic [3:0]  step
);

    // ------------------------------------------------------------------ constants
    typedef enum logic [3:0] {
        IDLE     = 4'd0,
        OFFSET   = 4'd1,
        TERM_UP  = 4'd2,
        TERM_DN  = 4'd3,
        MIDDLE   = 4'd4,
        COARSE   = 4'd5,
        OUTER    = 4'd6,
        FINE     = 4'd7,
        FINAL    = 4'd8,
        COMPLETE = 4'd9
    } step_t;

    typedef enum logic [1:0] {
        APPLY    = 2'd0,
        SETTLE   = 2'd1,
        COUNT    = 2'd2,
        EVALUATE = 2'd3
    } phase_t;

    // Every point sends the PRBS again from its seeds once the delay has
    // settled, so that each code is counted over the same symbols and the
    // level mix of a short window does not move from code to code. PIPELINE
    // covers four cycles of this logic's own stages from the restart to the
    // counters and two cycles from a TX word to its decisions at the capture
    // registers. DWELL adds the DAC settling and any longer analog latency.
    localparam logic [8:0] PIPELINE      = 9'd6;
    localparam logic [7:0] MID_CODE      = 8'd128;
    localparam logic [4:0] TERM_MID_CODE = 5'd16;
    localparam logic [1:0] MISSION       = 2'd0;
    localparam logic [1:0] INPUTS_V50    = 2'd1;
    localparam logic [1:0] VCAL_UP       = 2'd2;
    localparam logic [1:0] VCAL_DN       = 2'd3;
    localparam int         CAL_SLICER    = 1;
    localparam logic [9:0] COARSE_LAST   = 10'd31;
    localparam logic [9:0] FINE_LAST     = 10'd127;

    // ------------------------------------------------------------------ state
    step_t       state;
    phase_t      phase;
    logic [9:0]  point;
    logic [8:0]  settle_count;
    logic [11:0] window_count;
    logic [31:0] step_cycles;
    logic [14:0] ones_total  [6];
    logic [17:0] error_total;
    logic [7:0]  offset_code [6];
    logic [7:0]  code        [6];
    logic [1:0]  select      [6];

    // ------------------------------------------------------------------ step order
    function automatic step_t following(input step_t current);
        case (current)
            OFFSET:  return TERM_UP;
            TERM_UP: return TERM_DN;
            TERM_DN: return MIDDLE;
            MIDDLE:  return COARSE;
            COARSE:  return OUTER;
            OUTER:   return FINE;
            FINE:    return FINAL;
            default: return COMPLETE;
        endcase
    endfunction

    logic        training;
    logic        sweeping;
    logic        scanning;
    logic [5:0]  swept;
    logic [9:0]  last_point;
    logic [11:0] window_length;
    logic [11:0] window_last;
    logic [14:0] decisions;
    logic [4:0]  cycle_errors;
    logic        expired;

    assign training = state != IDLE && state != COMPLETE;
    assign sweeping = state == MIDDLE || state == OUTER || state == FINAL;
    assign scanning = state == COARSE || state == FINE;

    always_comb begin
        case (state)
            MIDDLE:  swept = 6'b010010;
            OUTER:   swept = 6'b101101;
            FINAL:   swept = 6'b111111;
            default: swept = 6'b000000;
        endcase
    end

    always_comb begin
        case (state)
            COARSE:  last_point = COARSE_LAST;
            FINE:    last_point = FINE_LAST;
            MIDDLE:  last_point = {1'b0, middle_span, 1'b0};
            OUTER:   last_point = {2'b0, outer_span};
            default: last_point = {1'b0, middle_span, 1'b0} > {2'b0, outer_span}
                                ? {1'b0, middle_span, 1'b0} : {2'b0, outer_span};
        endcase
    end
    assign window_length = scanning ? error_window : count_window;
    assign window_last   = window_length == '0 ? '0 : window_length - 12'd1;
    assign decisions     = {count_window, 3'b000};
    assign cycle_errors  = state == COARSE ? msb_errors : symbol_errors;
    assign expired       = training && step_cycles >= step_timeout;

    // ------------------------------------------------------------------ sweep codes
    // Each slicer sweeps upwards from its own first code: a middle slicer
    // from middle_span below its trimmed offset code to as far above it, a
    // low slicer from outer_span below it to the offset code, and a high
    // slicer from the offset code to outer_span above it. The CTLE output
    // sits within a few millivolts of v50, so the outer plateaus lie on
    // their own side of the offset code. Codes beyond the DAC are skipped.
    logic signed [11:0] sweep_wide [6];
    logic        [9:0]  sweep_last [6];
    logic        [7:0]  sweep_code [6];
    logic        [5:0]  sweep_valid;

    for (genvar s = 0; s < 6; s++) begin : g_slicer
        if (s % 3 == 1) begin : g_middle
            assign sweep_wide[s] = $signed({4'b0, offset_code[s]}) - $signed({4'b0, middle_span})
                                 + $signed({2'b0, point});
            assign sweep_last[s] = {1'b0, middle_span, 1'b0};
        end else if (s % 3 == 0) begin : g_low
            assign sweep_wide[s] = $signed({4'b0, offset_code[s]}) - $signed({4'b0, outer_span})
                                 + $signed({2'b0, point});
            assign sweep_last[s] = {2'b0, outer_span};
        end else begin : g_high
            assign sweep_wide[s] = $signed({4'b0, offset_code[s]}) + $signed({2'b0, point});
            assign sweep_last[s] = {2'b0, outer_span};
        end

        assign sweep_valid[s] = point <= sweep_last[s] && sweep_wide[s] >= 0 && sweep_wide[s] <= 255;
        assign sweep_code[s]  = sweep_wide[s][7:0];

        assign thresholds[8 * s +: 8] = code[s];
        assign mux_sel[2 * s +: 2]    = select[s];
    end

    // ------------------------------------------------------------------ searches
    logic        offset_restart;
    logic        offset_evaluate;
    logic [7:0]  offset_search [6];
    logic [5:0]  offset_done;
    logic [5:0]  offset_flag;
    logic        term_restart;
    logic        term_evaluate;
    logic [4:0]  term_search;
    logic        term_done;
    logic        term_flag;

    for (genvar s = 0; s < 6; s++) begin : g_offset
        step_search #(.WIDTH(8)) search (
            .clk         (clk),
            .rst_n       (rst_n),
            .restart     (offset_restart),
            .start       (MID_CODE),
            .up_lowers   (1'b1),
            .limit       (offset_limit),
            .evaluate    (offset_evaluate),
            .ones        (ones_total[s]),
            .total       (decisions),
            .code        (offset_search[s]),
            .done        (offset_done[s]),
            .flag        (offset_flag[s])
        );
    end

    // A higher pull-up code lowers the pull-up resistance and raises
    // vcal_up, and a higher pull-down code lowers vcal_dn.
    step_search #(.WIDTH(5)) term_search_lane (
        .clk         (clk),
        .rst_n       (rst_n),
        .restart     (term_restart),
        .start       (TERM_MID_CODE),
        .up_lowers   (state == TERM_DN),
        .limit       (term_limit),
        .evaluate    (term_evaluate),
        .ones        (ones_total[CAL_SLICER]),
        .total       (decisions),
        .code        (term_search),
        .done        (term_done),
        .flag        (term_flag)
    );

    // ------------------------------------------------------------------ trackers
    logic        tracker_clear;
    logic        tracker_update;
    logic [7:0]  tracker_code [6];
    logic [5:0]  tracker_flag;
    logic [5:0]  tracker_seen;
    logic        scan_clear;
    logic        scan_update;
    logic [6:0]  scan_code;
    logic [6:0]  scan_result;
    logic        scan_flag;
    logic        scan_touched;
    logic        scan_seen;

    // ones targets in sixteenths: 3/4 low, 1/2 middle, 1/4 high
    localparam logic [5:0]  MIDDLE_SLICERS = 6'b010010;
    localparam logic [23:0] TARGETS        = {4'd4, 4'd8, 4'd12, 4'd4, 4'd8, 4'd12};

    for (genvar s = 0; s < 6; s++) begin : g_tracker
        sweep_track tracker (
            .clk    (clk),
            .rst_n  (rst_n),
            .clear  (tracker_clear),
            .update (tracker_update && swept[s] && sweep_valid[s]),
            .middle (MIDDLE_SLICERS[s]),
            .target (TARGETS[4 * s +: 4]),
            .code   (sweep_code[s]),
            .ones   (ones_total[s]),
            .total  (decisions),
            .result (tracker_code[s]),
            .flag   (tracker_flag[s]),
            .seen   (tracker_seen[s])
        );
    end

    assign scan_code = state == COARSE ? {point[4:0], 2'b00} : point[6:0];

    scan_track scan (
        .clk          (clk),
        .rst_n        (rst_n),
        .clear        (scan_clear),
        .update       (scan_update),
        .prefer_inner (state == COARSE),
        .first_point  (point == '0),
        .final_point  (point == last_point),
        .code         (scan_code),
        .errors       (error_total),
        .result       (scan_result),
        .flag         (scan_flag),
        .touched      (scan_touched),
        .seen         (scan_seen)
    );

    // ------------------------------------------------------------------ step control
    logic  step_complete;
    logic  finishing;
    logic  point_idle;
    logic  step_flag;
    step_t next_state;

    always_comb begin
        case (state)
            OFFSET:           step_complete = &offset_done;
            TERM_UP, TERM_DN: step_complete = term_done;
            default:          step_complete = point > last_point;
        endcase
    end

    always_comb begin
        case (state)
            OFFSET:           step_flag = |offset_flag;
            TERM_UP, TERM_DN: step_flag = term_flag;
            COARSE, FINE:     step_flag = scan_flag;
            default:          step_flag = |(tracker_flag & swept);
        endcase
    end

    assign next_state = following(state);
    assign finishing  = training && phase == APPLY && (expired || step_complete);
    assign point_idle = sweeping && (swept & sweep_valid) == '0;

    assign offset_restart  = !training && start;
    assign term_restart    = finishing && (state == OFFSET || state == TERM_UP);
    assign tracker_clear   = finishing && (next_state == MIDDLE || next_state == OUTER ||
                                            next_state == FINAL);
    assign scan_clear      = finishing && (next_state == COARSE || next_state == FINE);
    assign offset_evaluate = phase == EVALUATE && state == OFFSET;
    assign term_evaluate   = phase == EVALUATE && (state == TERM_UP || state == TERM_DN);
    assign tracker_update  = phase == EVALUATE && sweeping;
    assign scan_update     = phase == EVALUATE && scanning;

    assign busy            = training;
    assign step            = state;
    assign pattern_restart = phase == SETTLE && delay == delay_target && settle_count == '0;

    // ------------------------------------------------------------------ sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= IDLE;
            phase        <= APPLY;
            point        <= '0;
            settle_count <= '0;
            window_count <= '0;
            step_cycles  <= '0;
            error_total  <= '0;
            delay_target <= '0;
            term_up      <= TERM_MID_CODE;
            term_dn      <= TERM_MID_CODE;
            cal_en       <= 1'b0;
            done         <= 1'b0;
            flags        <= '0;
            for (int s = 0; s < 6; s++) begin
                ones_total[s]  <= '0;
                offset_code[s] <= MID_CODE;
                code[s]        <= MID_CODE;
                select[s]      <= MISSION;
            end
        end else if (!training) begin
            if (start) begin
                state       <= OFFSET;
                phase       <= APPLY;
                point       <= '0;
                step_cycles <= '0;
                done        <= 1'b0;
                flags       <= '0;
            end
        end else begin
            step_cycles <= step_cycles + 32'd1;

            case (phase)
                // step end, or codes of the next point
                APPLY: begin
                    if (finishing) begin
                        flags[state - 4'd1] <= step_flag || expired;
                        state       <= next_state;
                        point       <= '0;
                        step_cycles <= '0;
                        if (next_state == COMPLETE)
                            done <= 1'b1;

                        case (state)
                            OFFSET: begin
                                for (int s = 0; s < 6; s++) begin
                                    offset_code[s] <= offset_search[s];
                                    code[s]        <= offset_search[s];
                                end
                            end
                            TERM_UP: term_up <= term_search;
                            TERM_DN: begin
                                term_dn <= term_search;
                                cal_en  <= 1'b0;
                                for (int s = 0; s < 6; s++) select[s] <= MISSION;
                            end
                            MIDDLE, OUTER, FINAL: begin
                                for (int s = 0; s < 6; s++)
                                    if (swept[s] && tracker_seen[s]) code[s] <= tracker_code[s];
                            end
                            COARSE, FINE: begin
                                if (scan_seen) delay_target <= scan_result;
                            end
                            default: ;
                        endcase
                    end else if (point_idle) begin
                        point <= point + 10'd1;
                    end else begin
                        phase        <= SETTLE;
                        settle_count <= '0;

                        case (state)
                            OFFSET: begin
                                cal_en <= 1'b0;
                                for (int s = 0; s < 6; s++) begin
                                    code[s]   <= offset_search[s];
                                    select[s] <= INPUTS_V50;
                                end
                            end
                            TERM_UP: begin
                                cal_en             <= 1'b1;
                                term_up            <= term_search;
                                select[CAL_SLICER] <= VCAL_UP;
                            end
                            TERM_DN: begin
                                cal_en             <= 1'b1;
                                term_dn            <= term_search;
                                select[CAL_SLICER] <= VCAL_DN;
                            end
                            MIDDLE, OUTER, FINAL: begin
                                for (int s = 0; s < 6; s++)
                                    if (swept[s] && sweep_valid[s]) code[s] <= sweep_code[s];
                            end
                            COARSE, FINE: delay_target <= scan_code;
                            default: ;
                        endcase
                    end
                end

                // delay slewed and decisions settled
                SETTLE: begin
                    if (expired) begin
                        phase <= APPLY;
                    end else if (delay != delay_target) begin
                        settle_count <= '0;
                    end else if (settle_count >= PIPELINE + {1'b0, dwell}) begin
                        phase        <= COUNT;
                        window_count <= '0;
                        error_total  <= '0;
                        for (int s = 0; s < 6; s++) ones_total[s] <= '0;
                    end else begin
                        settle_count <= settle_count + 9'd1;
                    end
                end

                // level and error counts over the window
                COUNT: begin
                    for (int s = 0; s < 6; s++)
                        ones_total[s] <= ones_total[s] + 15'(ones[4 * s +: 4]);
                    error_total  <= error_total + 18'(cycle_errors);
                    window_count <= window_count + 12'd1;
                    if (expired)
                        phase <= APPLY;
                    else if (window_count >= window_last)
                        phase <= EVALUATE;
                end

                // searches and trackers take the totals on this edge
                EVALUATE: begin
                    point <= point + 10'd1;
                    phase <= APPLY;
                end

                default: phase <= APPLY;
            endcase
        end
    end

endmodule
