// Reset test that counts unknown outputs of conversion_control alone from the assertion of RST_N on.
`timescale 1ns / 1ps

module reset_test;

    localparam int HALF_PERIOD = 25;
    localparam int OUTPUT_BITS = 14;
    localparam int MESSAGES = 40;
    localparam int SYNCHRONISER_STAGES = 2;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic       rdy = 1'bx;
    logic [3:0] q = 4'bx;
    logic [6:0] d;
    logic       evt, cng, ud, search;
    logic [2:0] delta;

    conversion_control dut (
        .clk    (clk),
        .rst_n  (rst_n),
        .rdy    (rdy),
        .q      (q),
        .d      (d),
        .evt    (evt),
        .cng    (cng),
        .ud     (ud),
        .delta  (delta),
        .search (search)
    );

    always #HALF_PERIOD clk = !clk;

    integer unknown_outputs = 0, checked_bits = 0, restart_errors = 0, restarts = 0, messages = 0;
    integer seed = 20260115;

    task automatic note(input string text);
        messages++;
        if (messages <= MESSAGES) $display("FAIL %0t ps: %s", $time, text);
        else if (messages == MESSAGES + 1) $display("FAIL further failures are counted but not listed");
    endtask

    function automatic string output_name(input integer index);
        if (index == 0) return "search";
        if (index <= 3) return $sformatf("delta[%0d]", index - 1);
        if (index == 4) return "ud";
        if (index == 5) return "cng";
        if (index == 6) return "evt";
        return $sformatf("d[%0d]", index - 7);
    endfunction

    // UNKNOWN OUTPUT BITS
    task automatic check_known(input string where);
        logic [OUTPUT_BITS-1:0] outputs;
        outputs = {d, evt, cng, ud, delta, search};
        for (int index = 0; index < OUTPUT_BITS; index++) begin
            checked_bits++;
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknown_outputs++;
                note($sformatf("%s: %s is %b", where, output_name(index), outputs[index]));
            end
        end
    endtask

    // Both phases of each clock: 1 ns after the rising edge and 1 ns after the falling one.
    task automatic check_clocks(input integer count, input string where);
        repeat (count) begin
            @(posedge clk);
            #1 check_known(where);
            @(negedge clk);
            #1 check_known(where);
        end
    endtask

    // Known inputs as the quantizer gives them, changed after the falling edge.
    task automatic quantizer_inputs(input integer count);
        repeat (count) begin
            @(negedge clk);
            #15;
            q = $unsigned($random(seed)) % 16;
            rdy = ($unsigned($random(seed)) % 8) != 0;
            #1 check_known("tracking");
        end
    endtask

    // SHORT RESET
    // Q is 8 for each bit of the target and 7 for the others, so every decision sits at the
    // boundary. The expected codes are a successive approximation from 64, one bit per edge.
    task automatic short_reset(input logic [6:0] target, input integer width);
        integer expected, bit_index;

        // Pulse between two edges
        @(posedge clk);
        #10 rst_n = 1'b0;
        q = 4'd8;
        rdy = 1'b1;
        #1;
        check_known("short reset");
        if (d !== 7'd64 || search !== 1'b1) begin
            restart_errors++;
            note($sformatf("a %0d ns reset left D at %0d and SEARCH at %b", width, d, search));
        end
        #(width - 1) rst_n = 1'b1;
        restarts++;

        // Synchroniser edges
        repeat (SYNCHRONISER_STAGES) begin
            @(posedge clk);
            #1 check_known("synchroniser");
            if (d !== 7'd64 || search !== 1'b1) begin
                restart_errors++;
                note($sformatf("D is %0d and SEARCH %b while the release passes the synchroniser", d, search));
            end
        end

        // One bit per edge, MSB first
        expected = 64;
        for (bit_index = 6; bit_index >= 0; bit_index--) begin
            q = target[bit_index] ? 4'd8 : 4'd7;
            if (q < 8) expected = expected & ~(1 << bit_index);
            if (bit_index > 0) expected = expected | (1 << (bit_index - 1));
            @(posedge clk);
            #1 check_known("search");
            if (d !== expected || search !== (bit_index > 0)) begin
                restart_errors++;
                note($sformatf("search to %0d after a %0d ns reset: D is %0d, expected %0d, SEARCH %b", target, width, d, expected, search));
            end
        end
        if (expected != target) begin
            restart_errors++;
            note($sformatf("the search's expected codes end at %0d, not %0d", expected, target));
        end
        q = 4'd8;
    endtask

    initial begin
        // UNKNOWN INPUTS, CLOCK RUNNING
        repeat (3) @(posedge clk);

        // RESET WITH UNKNOWN INPUTS
        #10 rst_n = 1'b0;
        #1 check_known("reset asserted");
        check_clocks(4, "reset, inputs unknown");

        // RESET WITH KNOWN INPUTS
        @(negedge clk);
        q = 4'd8;
        rdy = 1'b1;
        #1 check_known("reset, inputs known");
        check_clocks(2, "reset, inputs known");

        // RELEASE AND TRACKING
        @(posedge clk);
        #20 rst_n = 1'b1;
        #1 check_known("release");
        fork
            quantizer_inputs(60);
            check_clocks(60, "after release");
        join

        // IDLE FOR THE REFRESH
        @(negedge clk);
        q = 4'd8;
        rdy = 1'b1;
        check_clocks(40, "idle");

        // SHORT RESETS BETWEEN EDGES
        short_reset(7'd127, 5);
        check_clocks(4, "after the search");
        short_reset(7'd0, 2);
        check_clocks(4, "after the search");
        fork
            quantizer_inputs(10);
            check_clocks(10, "tracking");
        join
        short_reset(7'd37, 1);
        check_clocks(4, "after the search");
        short_reset(7'd90, 3);
        check_clocks(20, "after the search");

        // SUMMARY
        $display("checked_bits = %0d", checked_bits);
        $display("restarts = %0d", restarts);
        $display("restart_errors = %0d", restart_errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
