// ---------------------------------------------------------------------------
// rx_capture.sv: final 1:2, phase interleave and thermometer decode
// ---------------------------------------------------------------------------
module rx_capture (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [23:0] demux_words,
    output logic [31:0] rx_word,
    output logic [15:0] rx_msb,
    output logic [15:0] rx_lsb,
    output logic [23:0] ones,
    output logic        valid
);

    // Slicer s = 3 x phase + eye, word of slicer s in bits 4s+3..4s, q[0]
    // the oldest decision. The word taken on the falling edge is the older
    // half of each slicer's byte in decisions.
    logic [23:0] early_words;
    logic [47:0] decisions;
    logic [1:0]  filled;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) early_words <= '0;
        else        early_words <= demux_words;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            decisions <= '0;
            filled    <= '0;
        end else begin
            decisions <= {demux_words[23:20], early_words[23:20],
                          demux_words[19:16], early_words[19:16],
                          demux_words[15:12], early_words[15:12],
                          demux_words[11:8],  early_words[11:8],
                          demux_words[7:4],   early_words[7:4],
                          demux_words[3:0],   early_words[3:0]};
            filled    <= {filled[0], 1'b1};
        end
    end

    // Thermometer decode, phase 0 on even symbols. The middle slicer gives
    // the Gray MSB, and the level's parity turns it into the Gray LSB, which
    // reduces to low ^ high. The popcounts feed the level counters.
    logic [7:0]  msb_even;
    logic [7:0]  msb_odd;
    logic [7:0]  lsb_even;
    logic [7:0]  lsb_odd;
    logic [47:0] pairs;
    logic [47:0] nibbles;

    always_comb begin
        msb_even = 8'(decisions >> 8);
        msb_odd  = 8'(decisions >> 32);
        lsb_even = 8'(decisions) ^ 8'(decisions >> 16);
        lsb_odd  = 8'(decisions >> 24) ^ 8'(decisions >> 40);
        pairs    = (decisions & {6{8'h55}}) + ((decisions >> 1) & {6{8'h55}});
        nibbles  = (pairs & {6{8'h33}}) + ((pairs >> 2) & {6{8'h33}});
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rx_msb <= '0;
            rx_lsb <= '0;
            ones   <= '0;
            valid  <= 1'b0;
        end else begin
            rx_msb <= {msb_odd[7], msb_even[7], msb_odd[6], msb_even[6],
                       msb_odd[5], msb_even[5], msb_odd[4], msb_even[4],
                       msb_odd[3], msb_even[3], msb_odd[2], msb_even[2],
                       msb_odd[1], msb_even[1], msb_odd[0], msb_even[0]};
            rx_lsb <= {lsb_odd[7], lsb_even[7], lsb_odd[6], lsb_even[6],
                       lsb_odd[5], lsb_even[5], lsb_odd[4], lsb_even[4],
                       lsb_odd[3], lsb_even[3], lsb_odd[2], lsb_even[2],
                       lsb_odd[1], lsb_even[1], lsb_odd[0], lsb_even[0]};
            ones   <= {nibbles[47:44] + nibbles[43:40], nibbles[39:36] + nibbles[35:32],
                       nibbles[31:28] + nibbles[27:24], nibbles[23:20] + nibbles[19:16],
                       nibbles[15:12] + nibbles[11:8],  nibbles[7:4]   + nibbles[3:0]};
            valid  <= filled[1];
        end
    end

    // symbol k in bits 2k+1 (msb) and 2k (lsb)
    assign rx_word = {rx_msb[15], rx_lsb[15], rx_msb[14], rx_lsb[14],
                      rx_msb[13], rx_lsb[13], rx_msb[12], rx_lsb[12],
                      rx_msb[11], rx_lsb[11], rx_msb[10], rx_lsb[10],
                      rx_msb[9],  rx_lsb[9],  rx_msb[8],  rx_lsb[8],
                      rx_msb[7],  rx_lsb[7],  rx_msb[6],  rx_lsb[6],
                      rx_msb[5],  rx_lsb[5],  rx_msb[4],  rx_lsb[4],
                      rx_msb[3],  rx_lsb[3],  rx_msb[2],  rx_lsb[2],
                      rx_msb[1],  rx_lsb[1],  rx_msb[0],  rx_lsb[0]};

endmodule
