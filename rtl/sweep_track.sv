// ---------------------------------------------------------------------------
// sweep_track.sv: threshold code from ones counted per code
// ---------------------------------------------------------------------------
module sweep_track (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        update,
    input  logic        middle,
    input  logic [3:0]  target,
    input  logic [7:0]  code,
    input  logic [14:0] ones,
    input  logic [14:0] total,
    output logic [7:0]  result,
    output logic        flag,
    output logic        seen
);

    localparam logic [8:0] PLATEAU_MIN_CODES = 9'd3;

    // Ones are held against target sixteenths of the total, with one
    // sixteenth of tolerance, so |16 ones - target total| <= total.
    function automatic logic [20:0] distance_of(input logic [14:0] count, input logic [14:0] all,
                                                input logic [3:0] sixteenths);
        logic signed [21:0] offset;
        offset = $signed({3'b0, count, 4'b0}) - $signed(22'(sixteenths * all));
        return offset < 0 ? 21'(-offset) : 21'(offset);
    endfunction

    logic        run_active;
    logic [7:0]  run_first;
    logic        best_valid;
    logic [7:0]  best_first;
    logic [7:0]  best_last;
    logic        nearest_valid;
    logic [7:0]  nearest_code;
    logic [20:0] nearest_distance;
    logic        seen_above;
    logic        seen_below;
    logic [7:0]  first_now;
    logic        plateau;

    assign first_now = run_active ? run_first : code;
    assign plateau   = best_valid &&
                       ({1'b0, best_last} - {1'b0, best_first} + 9'd1) >= PLATEAU_MIN_CODES;

    // Widest run first, the lower codes on a tie. Without a plateau the
    // nearest code is taken.
    assign result = plateau ? 8'(({1'b0, best_first} + {1'b0, best_last}) >> 1) : nearest_code;
    assign flag   = middle ? !(seen_above && seen_below) : !plateau;
    assign seen   = nearest_valid;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_active       <= 1'b0;
            run_first        <= '0;
            best_valid       <= 1'b0;
            best_first       <= '0;
            best_last        <= '0;
            nearest_valid    <= 1'b0;
            nearest_code     <= '0;
            nearest_distance <= '0;
            seen_above       <= 1'b0;
            seen_below       <= 1'b0;
        end else if (clear) begin
            run_active       <= 1'b0;
            run_first        <= '0;
            best_valid       <= 1'b0;
            best_first       <= '0;
            best_last        <= '0;
            nearest_valid    <= 1'b0;
            nearest_code     <= '0;
            nearest_distance <= '0;
            seen_above       <= 1'b0;
            seen_below       <= 1'b0;
        end else if (update) begin
            if (distance_of(ones, total, target) <= 21'(total)) begin
                run_active <= 1'b1;
                run_first  <= first_now;
                if (!best_valid || (code - first_now) > (best_last - best_first)) begin
                    best_valid <= 1'b1;
                    best_first <= first_now;
                    best_last  <= code;
                end
            end else begin
                run_active <= 1'b0;
            end

            if (!nearest_valid || distance_of(ones, total, target) < nearest_distance) begin
                nearest_valid    <= 1'b1;
                nearest_code     <= code;
                nearest_distance <= distance_of(ones, total, target);
            end

            if ({ones, 1'b0} >= {1'b0, total}) seen_above <= 1'b1;
            if ({ones, 1'b0} <= {1'b0, total}) seen_below <= 1'b1;
        end
    end

endmodule
