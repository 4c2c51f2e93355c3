// ---------------------------------------------------------------------------
// delay_slew.sv: delay code moving one step a cycle
// ---------------------------------------------------------------------------
module delay_slew (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] target,
    output logic [6:0] delay
);

    // The delay line clocks this logic, and a jump of many codes would
    // shorten one period of that clock by as much.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)               delay <= '0;
        else if (delay < target)  delay <= delay + 7'd1;
        else if (delay > target)  delay <= delay - 7'd1;
    end

endmodule
