// ---------------------------------------------------------------------------
// step_search.sv: code walk until the comparator output toggles
// ---------------------------------------------------------------------------
module step_search #(
    parameter int WIDTH = 8
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             restart,
    input  logic [WIDTH-1:0] start,
    input  logic             up_lowers,
    input  logic [7:0]       limit,
    input  logic             evaluate,
    input  logic [14:0]      ones,
    input  logic [14:0]      total,
    output logic [WIDTH-1:0] code,
    output logic             done,
    output logic             flag
);

    localparam logic [WIDTH-1:0] LAST = '1;

    // The comparator output is the majority of the decisions in the window.
    function automatic logic majority(input logic [14:0] count, input logic [14:0] all);
        return {count, 1'b0} > {1'b0, all};
    endfunction

    // up_lowers says that a step up in code drives an output of 1 towards 0
    // (a higher threshold). The walk goes that way from a 1 and the other
    // way from a 0, and holds the first code whose output differs.
    function automatic logic upward(input logic output_high, input logic lowers);
        return output_high ? lowers : !lowers;
    endfunction

    logic       first;
    logic       started;
    logic [7:0] moves;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code    <= '0;
            first   <= 1'b0;
            started <= 1'b0;
            moves   <= '0;
            done    <= 1'b0;
            flag    <= 1'b0;
        end else if (restart) begin
            code    <= start;
            first   <= 1'b0;
            started <= 1'b0;
            moves   <= '0;
            done    <= 1'b0;
            flag    <= 1'b0;
        end else if (evaluate && !done) begin
            started <= 1'b1;
            if (!started)
                first <= majority(ones, total);

            if (started && majority(ones, total) != first) begin
                done <= 1'b1;
            end else if (moves == limit) begin
                done <= 1'b1;
                flag <= 1'b1;
            end else if (upward(started ? first : majority(ones, total), up_lowers)) begin
                if (code == LAST) begin
                    done <= 1'b1;
                    flag <= 1'b1;
                end else begin
                    code  <= code + 1'b1;
                    moves <= moves + 8'd1;
                end
            end else begin
                if (code == '0) begin
                    done <= 1'b1;
                    flag <= 1'b1;
                end else begin
                    code  <= code - 1'b1;
                    moves <= moves + 8'd1;
                end
            end
        end
    end

endmodule
