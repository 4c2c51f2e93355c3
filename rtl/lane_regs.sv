// ---------------------------------------------------------------------------
// lane_regs.sv: lane register block and error counters
// ---------------------------------------------------------------------------
module lane_regs (
    input  logic        clk,
    input  logic        rst_n,

    // bus
    input  logic [7:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_write,
    output logic [31:0] reg_rdata,

    // control
    output logic        start,
    output logic        boost,
    output logic        override,
    output logic [7:0]  dwell,
    output logic [11:0] count_window,
    output logic [11:0] error_window,
    output logic [7:0]  offset_limit,
    output logic [7:0]  term_limit,
    output logic [31:0] step_timeout,
    output logic [7:0]  middle_span,
    output logic [7:0]  outer_span,

    // manual codes
    output logic [47:0] manual_thresholds,
    output logic [6:0]  manual_delay,
    output logic [4:0]  manual_term_up,
    output logic [4:0]  manual_term_dn,
    output logic        manual_cal_en,
    output logic [11:0] manual_mux_sel,

    // status and trained codes
    input  logic        done,
    input  logic        busy,
    input  logic        dead,
    input  logic [3:0]  step,
    input  logic [7:0]  flags,
    input  logic [47:0] thresholds,
    input  logic [6:0]  delay,
    input  logic [4:0]  term_up,
    input  logic [4:0]  term_dn,
    input  logic        cal_en,
    input  logic [11:0] mux_sel,

    // received stream
    input  logic        checked,
    input  logic [4:0]  msb_errors,
    input  logic [4:0]  symbol_errors,
    input  logic [31:0] rx_word
);

    // ------------------------------------------------------------------ map
    localparam logic [7:0] CONTROL          = 8'h00;
    localparam logic [7:0] STATUS           = 8'h01;
    localparam logic [7:0] DWELL            = 8'h02;
    localparam logic [7:0] COUNT_WINDOW     = 8'h03;
    localparam logic [7:0] ERROR_WINDOW     = 8'h04;
    localparam logic [7:0] OFFSET_LIMIT     = 8'h05;
    localparam logic [7:0] TERM_LIMIT       = 8'h06;
    localparam logic [7:0] STEP_TIMEOUT     = 8'h07;
    localparam logic [7:0] MIDDLE_SPAN      = 8'h08;
    localparam logic [7:0] OUTER_SPAN       = 8'h09;
    localparam logic [7:0] THRESHOLD        = 8'h10;
    localparam logic [7:0] DELAY            = 8'h16;
    localparam logic [7:0] TERM             = 8'h17;
    localparam logic [7:0] MUX_SEL          = 8'h18;
    localparam logic [7:0] MANUAL_THRESHOLD = 8'h20;
    localparam logic [7:0] MANUAL_DELAY     = 8'h26;
    localparam logic [7:0] MANUAL_TERM      = 8'h27;
    localparam logic [7:0] MANUAL_MUX_SEL   = 8'h28;
    localparam logic [7:0] MSB_ERRORS       = 8'h30;
    localparam logic [7:0] SYMBOL_ERRORS    = 8'h31;
    localparam logic [7:0] BITS_CHECKED     = 8'h32;
    localparam logic [7:0] RX_WORD          = 8'h33;

    // ------------------------------------------------------------------ resets
    localparam logic [7:0]  DWELL_RESET        = 8'd32;
    localparam logic [11:0] WINDOW_RESET       = 12'd256;
    localparam logic [7:0]  OFFSET_LIMIT_RESET = 8'd127;
    localparam logic [7:0]  TERM_LIMIT_RESET   = 8'd16;
    localparam logic [31:0] TIMEOUT_RESET      = 32'h0100_0000;
    localparam logic [7:0]  MIDDLE_SPAN_RESET  = 8'd32;
    localparam logic [7:0]  OUTER_SPAN_RESET   = 8'd96;
    localparam logic [7:0]  MID_CODE           = 8'd128;
    localparam logic [4:0]  TERM_MID_CODE      = 5'd16;

    // ------------------------------------------------------------------ writes
    logic        clear;
    logic [31:0] msb_error_count;
    logic [31:0] symbol_error_count;
    logic [31:0] bits_checked;
    logic [7:0]  manual_code [6];

    for (genvar s = 0; s < 6; s++) begin : g_manual
        assign manual_thresholds[8 * s +: 8] = manual_code[s];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start          <= 1'b0;
            clear          <= 1'b0;
            boost          <= 1'b1;
            override       <= 1'b0;
            dwell          <= DWELL_RESET;
            count_window   <= WINDOW_RESET;
            error_window   <= WINDOW_RESET;
            offset_limit   <= OFFSET_LIMIT_RESET;
            term_limit     <= TERM_LIMIT_RESET;
            step_timeout   <= TIMEOUT_RESET;
            middle_span    <= MIDDLE_SPAN_RESET;
            outer_span     <= OUTER_SPAN_RESET;
            manual_delay   <= '0;
            manual_term_up <= TERM_MID_CODE;
            manual_term_dn <= TERM_MID_CODE;
            manual_cal_en  <= 1'b0;
            manual_mux_sel <= '0;
            for (int s = 0; s < 6; s++) manual_code[s] <= MID_CODE;
        end else begin
            start <= 1'b0;
            clear <= 1'b0;
            if (reg_write) begin
                case (reg_addr)
                    CONTROL: begin
                        start    <= reg_wdata[0];
                        boost    <= reg_wdata[1];
                        override <= reg_wdata[2];
                        clear    <= reg_wdata[3];
                    end
                    DWELL:          dwell          <= reg_wdata[7:0];
                    COUNT_WINDOW:   count_window   <= reg_wdata[11:0];
                    ERROR_WINDOW:   error_window   <= reg_wdata[11:0];
                    OFFSET_LIMIT:   offset_limit   <= reg_wdata[7:0];
                    TERM_LIMIT:     term_limit     <= reg_wdata[7:0];
                    STEP_TIMEOUT:   step_timeout   <= reg_wdata;
                    MIDDLE_SPAN:    middle_span    <= reg_wdata[7:0];
                    OUTER_SPAN:     outer_span     <= reg_wdata[7:0];
                    MANUAL_DELAY:   manual_delay   <= reg_wdata[6:0];
                    MANUAL_TERM: begin
                        manual_term_up <= reg_wdata[4:0];
                        manual_term_dn <= reg_wdata[12:8];
                        manual_cal_en  <= reg_wdata[16];
                    end
                    MANUAL_MUX_SEL: manual_mux_sel <= reg_wdata[11:0];
                    default: begin
                        for (int s = 0; s < 6; s++)
                            if (reg_addr == MANUAL_THRESHOLD + 8'(s))
                                manual_code[s] <= reg_wdata[7:0];
                    end
                endcase
            end
        end
    end

    // ------------------------------------------------------------------ counters
    // 33-bit sums, so a counter holds at all ones instead of wrapping
    logic [32:0] msb_error_sum;
    logic [32:0] symbol_error_sum;
    logic [32:0] bits_checked_sum;

    assign msb_error_sum    = {1'b0, msb_error_count} + 33'(msb_errors);
    assign symbol_error_sum = {1'b0, symbol_error_count} + 33'(symbol_errors);
    assign bits_checked_sum = {1'b0, bits_checked} + 33'd16;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            msb_error_count    <= '0;
            symbol_error_count <= '0;
            bits_checked       <= '0;
        end else if (clear) begin
            msb_error_count    <= '0;
            symbol_error_count <= '0;
            bits_checked       <= '0;
        end else if (checked) begin
            msb_error_count    <= msb_error_sum[32] ? '1 : msb_error_sum[31:0];
            symbol_error_count <= symbol_error_sum[32] ? '1 : symbol_error_sum[31:0];
            bits_checked       <= bits_checked_sum[32] ? '1 : bits_checked_sum[31:0];
        end
    end

    // ------------------------------------------------------------------ reads
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                CONTROL:        reg_rdata <= {29'b0, override, boost, 1'b0};
                STATUS:         reg_rdata <= {16'b0, flags, step, 1'b0, dead, busy, done};
                DWELL:          reg_rdata <= {24'b0, dwell};
                COUNT_WINDOW:   reg_rdata <= {20'b0, count_window};
                ERROR_WINDOW:   reg_rdata <= {20'b0, error_window};
                OFFSET_LIMIT:   reg_rdata <= {24'b0, offset_limit};
                TERM_LIMIT:     reg_rdata <= {24'b0, term_limit};
                STEP_TIMEOUT:   reg_rdata <= step_timeout;
                MIDDLE_SPAN:    reg_rdata <= {24'b0, middle_span};
                OUTER_SPAN:     reg_rdata <= {24'b0, outer_span};
                DELAY:          reg_rdata <= {25'b0, delay};
                TERM:           reg_rdata <= {15'b0, cal_en, 3'b0, term_dn, 3'b0, term_up};
                MUX_SEL:        reg_rdata <= {20'b0, mux_sel};
                MANUAL_DELAY:   reg_rdata <= {25'b0, manual_delay};
                MANUAL_TERM:    reg_rdata <= {15'b0, manual_cal_en, 3'b0, manual_term_dn, 3'b0,
                                              manual_term_up};
                MANUAL_MUX_SEL: reg_rdata <= {20'b0, manual_mux_sel};
                MSB_ERRORS:     reg_rdata <= msb_error_count;
                SYMBOL_ERRORS:  reg_rdata <= symbol_error_count;
                BITS_CHECKED:   reg_rdata <= bits_checked;
                RX_WORD:        reg_rdata <= rx_word;
                THRESHOLD:                reg_rdata <= {24'b0, thresholds[7:0]};
                THRESHOLD + 8'd1:         reg_rdata <= {24'b0, thresholds[15:8]};
                THRESHOLD + 8'd2:         reg_rdata <= {24'b0, thresholds[23:16]};
                THRESHOLD + 8'd3:         reg_rdata <= {24'b0, thresholds[31:24]};
                THRESHOLD + 8'd4:         reg_rdata <= {24'b0, thresholds[39:32]};
                THRESHOLD + 8'd5:         reg_rdata <= {24'b0, thresholds[47:40]};
                MANUAL_THRESHOLD:         reg_rdata <= {24'b0, manual_code[0]};
                MANUAL_THRESHOLD + 8'd1:  reg_rdata <= {24'b0, manual_code[1]};
                MANUAL_THRESHOLD + 8'd2:  reg_rdata <= {24'b0, manual_code[2]};
                MANUAL_THRESHOLD + 8'd3:  reg_rdata <= {24'b0, manual_code[3]};
                MANUAL_THRESHOLD + 8'd4:  reg_rdata <= {24'b0, manual_code[4]};
                MANUAL_THRESHOLD + 8'd5:  reg_rdata <= {24'b0, manual_code[5]};
                default:                  reg_rdata <= '0;
            endcase
        end
    end

endmodule
