// Step decision, code register, power-on search and refresh of the delta modulator.
module conversion_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rdy,
    input  logic [3:0] q,
    output logic [6:0] d,
    output logic       evt,
    output logic       cng,
    output logic       ud,
    output logic [2:0] delta,
    output logic       search
);

    // RESET RELEASE SYNCHRONISER
    logic release_meta, release_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            release_meta <= 1'b0;
            release_n    <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            release_n    <= release_meta;
        end
    end

    // STEP AND APPLIED STEP
    logic signed [4:0] step;
    logic signed [8:0] sum;
    logic signed [8:0] target;
    logic signed [8:0] applied;
    logic signed [8:0] magnitude;

    assign step = !rdy       ? 5'sd0
                : q >= 4'd13 ? 5'sd5
                : q <= 4'd3  ? -5'sd5
                : $signed({1'b0, q}) - 5'sd8;

    assign sum       = $signed({2'b00, d}) + step;
    assign target    = sum < 9'sd0 ? 9'sd0 : sum > 9'sd127 ? 9'sd127 : sum;
    assign applied   = target - $signed({2'b00, d});
    assign magnitude = applied < 9'sd0 ? -applied : applied;

    // REFRESH TIMER
    // An update is forced REFRESH_CLOCKS clocks after the last one, so hold-node leakage moves
    // the residue by at most 0.1 LSB. Keep it a power of two, because the compare is an AND.
    localparam int REFRESH_CLOCKS = 16;
    localparam int IDLE_BITS = $clog2(REFRESH_CLOCKS);

    logic [IDLE_BITS-1:0] idle;
    logic                 refresh;
    logic                 change;

    assign refresh = &idle;
    assign change  = applied != 9'sd0;
    assign evt     = search | change | refresh;

    // SEARCH AND TRACKING
    logic [6:0] trial;

    always_ff @(posedge clk or negedge release_n) begin
        if (!release_n) begin
            d      <= 7'd64;
            trial  <= 7'd64;
            search <= 1'b1;
            idle   <= '0;
            cng    <= 1'b0;
            ud     <= 1'b0;
            delta  <= 3'd0;
        end else if (search) begin
            d      <= (q[3] ? d : d & ~trial) | (trial >> 1);
            trial  <= trial >> 1;
            search <= !trial[0];
        end else begin
            d      <= target[6:0];
            idle   <= evt ? '0 : idle + 1'b1;
            cng    <= change;
            ud     <= applied > 9'sd0;
            delta  <= magnitude[2:0];
        end
    end

endmodule
