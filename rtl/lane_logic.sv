// ---------------------------------------------------------------------------
// lane_logic.sv: PAM4 lane logic top level
// ---------------------------------------------------------------------------
module lane_logic (
    input  logic        clk,
    input  logic        rst_n,

    // six 1:4 demux words, slicer s in bits 4s+3..4s
    input  logic [23:0] demux_words,

    // register bus
    input  logic [7:0]  reg_addr,
    input  logic [31:0] reg_wdata,
    input  logic        reg_write,
    output logic [31:0] reg_rdata,

    // codes
    output logic [47:0] thresholds,
    output logic [6:0]  delay,
    output logic [11:0] mux_sel,
    output logic [4:0]  term_up,
    output logic [4:0]  term_dn,
    output logic        cal_en,
    output logic        boost,

    // streams
    output logic [31:0] tx_word,
    output logic [31:0] rx_word,
    output logic        done
);

    // ------------------------------------------------------------------ control
    logic        start;
    logic        boost_bit;
    logic        override;
    logic [7:0]  dwell;
    logic [11:0] count_window;
    logic [11:0] error_window;
    logic [7:0]  offset_limit;
    logic [7:0]  term_limit;
    logic [31:0] step_timeout;
    logic [7:0]  middle_span;
    logic [7:0]  outer_span;
    logic [47:0] manual_thresholds;
    logic [6:0]  manual_delay;
    logic [4:0]  manual_term_up;
    logic [4:0]  manual_term_dn;
    logic        manual_cal_en;
    logic [11:0] manual_mux_sel;

    // ------------------------------------------------------------------ sequencer
    logic [47:0] trained_thresholds;
    logic [6:0]  trained_delay;
    logic [11:0] trained_mux_sel;
    logic [4:0]  trained_term_up;
    logic [4:0]  trained_term_dn;
    logic        trained_cal_en;
    logic        pattern_restart;
    logic        trained_done;
    logic        busy;
    logic [7:0]  flags;
    logic [3:0]  step;

    // ------------------------------------------------------------------ receive path
    logic [15:0] rx_msb;
    logic [15:0] rx_lsb;
    logic [23:0] ones;
    logic        rx_valid;
    logic [15:0] msb_errors;
    logic [15:0] lsb_errors;
    logic [4:0]  msb_count;
    logic [4:0]  lsb_count;
    logic [4:0]  symbol_count;
    logic        msb_dead;
    logic        lsb_dead;

    // A symbol is in error when either of its Gray bits is.
    logic [15:0] symbol_errors;
    logic [15:0] pairs;
    logic [15:0] nibbles;
    logic [15:0] bytes;

    always_comb begin
        symbol_errors = msb_errors | lsb_errors;
        pairs         = (symbol_errors & 16'h5555) + ((symbol_errors >> 1) & 16'h5555);
        nibbles       = (pairs & 16'h3333) + ((pairs >> 2) & 16'h3333);
        bytes         = (nibbles & 16'h0F0F) + ((nibbles >> 4) & 16'h0F0F);
        symbol_count  = 5'(bytes + (bytes >> 8));
    end

    pam4_gen generator (
        .clk     (clk),
        .rst_n   (rst_n),
        .restart (pattern_restart),
        .tx_word (tx_word)
    );

    rx_capture capture (
        .clk         (clk),
        .rst_n       (rst_n),
        .demux_words (demux_words),
        .rx_word     (rx_word),
        .rx_msb      (rx_msb),
        .rx_lsb      (rx_lsb),
        .ones        (ones),
        .valid       (rx_valid)
    );

    prbs15_check msb_checker (
        .clk    (clk),
        .rst_n  (rst_n),
        .valid  (rx_valid),
        .bits   (rx_msb),
        .errors (msb_errors),
        .count  (msb_count),
        .dead   (msb_dead)
    );

    prbs15_check lsb_checker (
        .clk    (clk),
        .rst_n  (rst_n),
        .valid  (rx_valid),
        .bits   (rx_lsb),
        .errors (lsb_errors),
        .count  (lsb_count),
        .dead   (lsb_dead)
    );

    train_seq sequencer (
        .clk          (clk),
        .rst_n        (rst_n),
        .start        (start),
        .dwell        (dwell),
        .count_window (count_window),
        .error_window (error_window),
        .offset_limit (offset_limit),
        .term_limit   (term_limit),
        .step_timeout (step_timeout),
        .middle_span  (middle_span),
        .outer_span   (outer_span),
        .ones         (ones),
        .msb_errors   (msb_count),
        .symbol_errors (symbol_count),
        .delay        (delay),
        .thresholds   (trained_thresholds),
        .delay_target (trained_delay),
        .mux_sel      (trained_mux_sel),
        .term_up      (trained_term_up),
        .term_dn      (trained_term_dn),
        .cal_en       (trained_cal_en),
        .pattern_restart (pattern_restart),
        .busy         (busy),
        .done         (trained_done),
        .flags        (flags),
        .step         (step)
    );

    lane_regs registers (
        .clk               (clk),
        .rst_n             (rst_n),
        .reg_addr          (reg_addr),
        .reg_wdata         (reg_wdata),
        .reg_write         (reg_write),
        .reg_rdata         (reg_rdata),
        .start             (start),
        .boost             (boost_bit),
        .override          (override),
        .dwell             (dwell),
        .count_window      (count_window),
        .error_window      (error_window),
        .offset_limit      (offset_limit),
        .term_limit        (term_limit),
        .step_timeout      (step_timeout),
        .middle_span       (middle_span),
        .outer_span        (outer_span),
        .manual_thresholds (manual_thresholds),
        .manual_delay      (manual_delay),
        .manual_term_up    (manual_term_up),
        .manual_term_dn    (manual_term_dn),
        .manual_cal_en     (manual_cal_en),
        .manual_mux_sel    (manual_mux_sel),
        .done              (trained_done),
        .busy              (busy),
        .dead              (msb_dead),
        .step              (step),
        .flags             (flags),
        .thresholds        (trained_thresholds),
        .delay             (trained_delay),
        .term_up           (trained_term_up),
        .term_dn           (trained_term_dn),
        .cal_en            (trained_cal_en),
        .mux_sel           (trained_mux_sel),
        .checked           (rx_valid),
        .msb_errors        (msb_count),
        .symbol_errors     (symbol_count),
        .rx_word           (rx_word)
    );

    // ------------------------------------------------------------------ code outputs
    delay_slew slew (
        .clk    (clk),
        .rst_n  (rst_n),
        .target (override ? manual_delay : trained_delay),
        .delay  (delay)
    );

    // done is registered with the codes, so it rises with the trained codes
    // already on the outputs
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            done       <= 1'b0;
            thresholds <= {6{8'd128}};
            mux_sel    <= '0;
            term_up    <= 5'd16;
            term_dn    <= 5'd16;
            cal_en     <= 1'b0;
            boost      <= 1'b1;
        end else begin
            done       <= trained_done;
            thresholds <= override ? manual_thresholds : trained_thresholds;
            mux_sel    <= override ? manual_mux_sel    : trained_mux_sel;
            term_up    <= override ? manual_term_up    : trained_term_up;
            term_dn    <= override ? manual_term_dn    : trained_term_dn;
            cal_en     <= override ? manual_cal_en     : trained_cal_en;
            boost      <= boost_bit;
        end
    end

endmodule
