// ---------------------------------------------------------------------------
// prbs15_check.sv: self-synchronising PRBS15 checker, 16 bits a cycle
// ---------------------------------------------------------------------------
module prbs15_check (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        valid,
    input  logic [15:0] bits,
    output logic [15:0] errors,
    output logic [4:0]  count,
    output logic        dead
);

    logic [14:0] history;
    logic        primed;

    // stream[14:0] are the last 15 bits received, oldest first, and
    // stream[30:15] this cycle's bits, so bit k of the word is stream[15+k].
    // The chain is one always_comb, with shifts in place of selects, because
    // Icarus runs it many times faster that way than as continuous assigns.
    logic [30:0] stream;
    logic [30:0] ones_two;
    logic [30:0] ones_four;
    logic [30:0] ones_eight;
    logic [30:0] zeros_two;
    logic [30:0] zeros_four;
    logic [30:0] zeros_eight;
    logic [15:0] mismatch;
    logic [15:0] long_ones;
    logic [15:0] long_zeros;
    logic [15:0] errors_next;
    logic [15:0] pairs;
    logic [15:0] nibbles;
    logic [15:0] bytes;

    always_comb begin
        stream = {bits, history};

        // b[k] = b[k-14] ^ b[k-15]
        mismatch = bits ^ 16'(stream) ^ 16'(stream >> 1);

        // An all-zero stream satisfies the predictor, so a bit that ends a
        // run longer than PRBS15 allows (15 ones, 14 zeros) is an error too.
        // The products mark runs of 2, 4 and 8 equal bits from each position.
        ones_two    = stream & (stream >> 1);
        ones_four   = ones_two & (ones_two >> 2);
        ones_eight  = ones_four & (ones_four >> 4);
        zeros_two   = ~stream & ~(stream >> 1);
        zeros_four  = zeros_two & (zeros_two >> 2);
        zeros_eight = zeros_four & (zeros_four >> 4);
        long_ones   = 16'(ones_eight & (ones_eight >> 8));
        long_zeros  = 16'((zeros_eight & (zeros_four >> 8) & (zeros_two >> 12)
                          & ~(stream >> 14)) >> 1);

        // Before the first word only bits with a full history are judged.
        errors_next = primed ? (mismatch | long_ones | long_zeros)
                             : ((mismatch | long_ones) & 16'h8000) | (long_zeros & 16'hC000);

        // popcount
        pairs   = (errors_next & 16'h5555) + ((errors_next >> 1) & 16'h5555);
        nibbles = (pairs & 16'h3333) + ((pairs >> 2) & 16'h3333);
        bytes   = (nibbles & 16'h0F0F) + ((nibbles >> 4) & 16'h0F0F);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            primed  <= 1'b0;
            errors  <= '0;
            count   <= '0;
            dead    <= 1'b0;
        end else if (valid) begin
            history <= bits[15:1];
            primed  <= 1'b1;
            errors  <= errors_next;
            count   <= 5'(bytes[7:0] + bytes[15:8]);
            dead    <= long_ones[15] | long_zeros[15];
        end else begin
            errors  <= '0;
            count   <= '0;
        end
    end

endmodule
