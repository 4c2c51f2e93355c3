// ---------------------------------------------------------------------------
// reset_tb.sv: unknown outputs of lane_logic after reset
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module reset_tb;

    logic        clk   = 1'b0;
    logic        rst_n = 1'b0;
    logic [23:0] demux_words;
    logic [7:0]  reg_addr;
    logic [31:0] reg_wdata;
    logic        reg_write;
    logic [31:0] reg_rdata;
    logic [47:0] thresholds;
    logic [6:0]  delay;
    logic [11:0] mux_sel;
    logic [4:0]  term_up;
    logic [4:0]  term_dn;
    logic        cal_en;
    logic        boost;
    logic [31:0] tx_word;
    logic [31:0] rx_word;
    logic        done;

    lane_logic dut (.*);

    localparam int OUTPUT_BITS = 176;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown;

    assign outputs = {reg_rdata, thresholds, delay, mux_sel, term_up, term_dn,
                      cal_en, boost, tx_word, rx_word, done};

    always #0.5 clk = ~clk;

    task automatic mark_unknown();
        for (int k = 0; k < OUTPUT_BITS; k++)
            if ($isunknown(outputs[k])) unknown[k] = 1'b1;
    endtask

    // DEMUX_UNDRIVEN leaves one input unknown, so that the count can be
    // checked against the 32 bits of the received word.
    initial begin
`ifdef DEMUX_UNDRIVEN
        demux_words = 'x;
`else
        demux_words = '0;
`endif
        reg_addr  = '0;
        reg_wdata = '0;
        reg_write = 1'b0;
        unknown   = '0;

        // in reset
        repeat (4) @(posedge clk);
        #0.25 mark_unknown();

        // out of reset, released away from the clock edge
        @(negedge clk) rst_n = 1'b1;
        repeat (8) @(posedge clk);
        #0.25 mark_unknown();

        $display("reset_output_bits = %0d", OUTPUT_BITS);
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
