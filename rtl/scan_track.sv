// ---------------------------------------------------------------------------
// scan_track.sv: delay code at the centre of the widest clean run
// ---------------------------------------------------------------------------
module scan_track (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        clear,
    input  logic        update,
    input  logic        prefer_inner,
    input  logic        first_point,
    input  logic        final_point,
    input  logic [6:0]  code,
    input  logic [17:0] errors,
    output logic [6:0]  result,
    output logic        flag,
    output logic        touched,
    output logic        seen
);

    logic        run_active;
    logic        run_at_start;
    logic [6:0]  run_first;
    logic [6:0]  run_last;
    logic        inner_valid;
    logic [6:0]  inner_first;
    logic [6:0]  inner_last;
    logic        any_valid;
    logic [6:0]  any_first;
    logic [6:0]  any_last;
    logic        any_at_start;
    logic        any_at_end;
    logic        use_inner;
    logic        fewest_valid;
    logic [17:0] fewest_errors;
    logic [6:0]  fewest_code;
    logic [6:0]  first_now;

    assign first_now = run_active ? run_first : code;

    // A run is known to touch neither end only once a code with errors
    // closes it, so inner runs are judged on closing. A run still open at
    // the last point touches the end. The coarse scan prefers an inner run,
    // whose centre is the eye's; the fine scan takes the widest run, so
    // that a narrow run that noise cuts out near an eye edge can't win.
    assign use_inner = prefer_inner && inner_valid;

    always_comb begin
        if (use_inner)
            result = 7'(({1'b0, inner_first} + {1'b0, inner_last}) >> 1);
        else if (any_valid)
            result = 7'(({1'b0, any_first} + {1'b0, any_last}) >> 1);
        else
            result = fewest_code;
    end

    assign flag    = !any_valid;
    assign touched = any_valid && !use_inner && (prefer_inner || any_at_start || any_at_end);
    assign seen    = fewest_valid;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run_active    <= 1'b0;
            run_at_start  <= 1'b0;
            run_first     <= '0;
            run_last      <= '0;
            inner_valid   <= 1'b0;
            inner_first   <= '0;
            inner_last    <= '0;
            any_valid     <= 1'b0;
            any_first     <= '0;
            any_last      <= '0;
            any_at_start  <= 1'b0;
            any_at_end    <= 1'b0;
            fewest_valid  <= 1'b0;
            fewest_errors <= '0;
            fewest_code   <= '0;
        end else if (clear) begin
            run_active    <= 1'b0;
            run_at_start  <= 1'b0;
            run_first     <= '0;
            run_last      <= '0;
            inner_valid   <= 1'b0;
            inner_first   <= '0;
            inner_last    <= '0;
            any_valid     <= 1'b0;
            any_first     <= '0;
            any_last      <= '0;
            any_at_start  <= 1'b0;
            any_at_end    <= 1'b0;
            fewest_valid  <= 1'b0;
            fewest_errors <= '0;
            fewest_code   <= '0;
        end else if (update) begin
            if (errors == '0) begin
                run_active <= 1'b1;
                run_first  <= first_now;
                run_last   <= code;
                if (!run_active)
                    run_at_start <= first_point;
                if (!any_valid || (code - first_now) > (any_last - any_first)) begin
                    any_valid    <= 1'b1;
                    any_first    <= first_now;
                    any_last     <= code;
                    any_at_start <= run_active ? run_at_start : first_point;
                    any_at_end   <= final_point;
                end
            end else begin
                run_active <= 1'b0;
                if (run_active && !run_at_start &&
                    (!inner_valid || (run_last - run_first) > (inner_last - inner_first))) begin
                    inner_valid <= 1'b1;
                    inner_first <= run_first;
                    inner_last  <= run_last;
                end
            end

            if (!fewest_valid || errors < fewest_errors) begin
                fewest_valid  <= 1'b1;
                fewest_errors <= errors;
                fewest_code   <= code;
            end
        end
    end

endmodule
