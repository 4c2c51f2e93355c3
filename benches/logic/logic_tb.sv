// ---------------------------------------------------------------------------
// logic_tb.sv: lane_logic with the demux stand-in of the cocotb bench
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb (
    input  logic         clk,
    input  logic         rst_n,
    input  logic [47:0]  decisions,
    input  logic [7:0]   reg_addr,
    input  logic [31:0]  reg_wdata,
    input  logic         reg_write,
    output logic [31:0]  reg_rdata,
    output logic [111:0] observed
);

    logic [23:0] demux_words;
    logic [23:0] newer_words;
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

    lane_logic lane (.*);

    // One write a cycle carries eight decisions of each slicer, the older
    // words in bits 23..0. Each word is put on the ports half a cycle ahead
    // of the edge that captures it, as the demux does.
    always @(posedge clk) begin
        demux_words <= decisions[23:0];
        newer_words <= decisions[47:24];
    end

    always @(negedge clk) demux_words <= newer_words;

    // one read a cycle for the bench
    assign observed = {done, boost, cal_en, term_dn, term_up, mux_sel, delay, thresholds, tx_word};

endmodule
