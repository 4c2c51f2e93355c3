// ---------------------------------------------------------------------------
// pam4_gen.sv: Gray-coded PAM4 PRBS15 source, 16 symbols a cycle
// ---------------------------------------------------------------------------
module pam4_gen #(
    parameter logic [14:0] MSB_SEED = 15'h1357,
    parameter logic [14:0] LSB_SEED = 15'h52C9
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        restart,
    output logic [31:0] tx_word
);

    // The history registers hold the last 15 bits in time order, bit 0 the
    // oldest, so they start from the seed reversed (seed bit 14 is the
    // oldest bit in the Python source). A restart holds the word for one
    // cycle and sends the pattern again from the seeds.
    function automatic logic [14:0] reversed(input logic [14:0] value);
        for (int k = 0; k < 15; k++) reversed[k] = value[14 - k];
    endfunction

    localparam logic [14:0] MSB_START = reversed(MSB_SEED);
    localparam logic [14:0] LSB_START = reversed(LSB_SEED);

    logic [14:0] msb_history;
    logic [14:0] lsb_history;
    logic [15:0] msb_bits;
    logic [15:0] lsb_bits;
    logic [15:0] msb_next;
    logic [15:0] lsb_next;

    // 16 bits of b[k] = b[k-14] ^ b[k-15] after the history, bit 0 first.
    // Bits 14 and 15 depend on bits of the same word.
    assign msb_next[13:0] = msb_history[14:1] ^ msb_history[13:0];
    assign msb_next[14]   = msb_next[0] ^ msb_history[14];
    assign msb_next[15]   = msb_next[1] ^ msb_next[0];
    assign lsb_next[13:0] = lsb_history[14:1] ^ lsb_history[13:0];
    assign lsb_next[14]   = lsb_next[0] ^ lsb_history[14];
    assign lsb_next[15]   = lsb_next[1] ^ lsb_next[0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            msb_history <= MSB_START;
            lsb_history <= LSB_START;
            msb_bits    <= '0;
            lsb_bits    <= '0;
        end else if (restart) begin
            msb_history <= MSB_START;
            lsb_history <= LSB_START;
        end else begin
            msb_history <= msb_next[15:1];
            lsb_history <= lsb_next[15:1];
            msb_bits    <= msb_next;
            lsb_bits    <= lsb_next;
        end
    end

    // symbol k in bits 2k+1 (msb) and 2k (lsb)
    assign tx_word = {msb_bits[15], lsb_bits[15], msb_bits[14], lsb_bits[14],
                      msb_bits[13], lsb_bits[13], msb_bits[12], lsb_bits[12],
                      msb_bits[11], lsb_bits[11], msb_bits[10], lsb_bits[10],
                      msb_bits[9],  lsb_bits[9],  msb_bits[8],  lsb_bits[8],
                      msb_bits[7],  lsb_bits[7],  msb_bits[6],  lsb_bits[6],
                      msb_bits[5],  lsb_bits[5],  msb_bits[4],  lsb_bits[4],
                      msb_bits[3],  lsb_bits[3],  msb_bits[2],  lsb_bits[2],
                      msb_bits[1],  lsb_bits[1],  msb_bits[0],  lsb_bits[0]};

endmodule
