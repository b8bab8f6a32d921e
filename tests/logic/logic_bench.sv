// Self-checking bench of conversion_control inside the real-number model.
`timescale 1ns / 1ps

module logic_bench;

    import model_parameters::*;

    localparam real GRID = 1.0;
    localparam int  PERIOD = 50;
    localparam int  CODES = 128;
    localparam int  REFRESH_CLOCKS = 16;
    localparam int  SYNCHRONISER_STAGES = 2;
    localparam int  LARGEST_STEP = 5;
    localparam int  MESSAGES = 40;

    real        vin;
    logic       clk, rst_n;
    logic [6:0] d_out;
    logic       cng, ud, search;
    logic [2:0] delta;

    // DEVICE
    abeam_delta #(.GRID(GRID)) dut (
        .vin    (vin),
        .clk    (clk),
        .rst_n  (rst_n),
        .d_out  (d_out),
        .cng    (cng),
        .ud     (ud),
        .delta  (delta),
        .search (search)
    );

    // FAILURES
    integer failures = 0;
    integer checks = 0;

    task automatic fail(input string text);
        failures++;
        if (failures <= MESSAGES) $display("FAIL %0t ps: %s", $time, text);
        else if (failures == MESSAGES + 1) $display("FAIL further failures are counted but not listed");
    endtask

    task automatic expect_value(input string name, input integer seen, input integer expected, input logic known);
        checks++;
        if (!known || seen != expected)
            fail($sformatf("%s is %0d, expected %0d", name, seen, expected));
    endtask

    // REFERENCE
    integer code, bit_index, released, idle_edges, edges_in_reset;
    logic   searching, in_reset, running, checking;
    integer expected_delta;
    logic   expected_cng, expected_ud;

    // Icarus 13 can return 1 from $isunknown of a concatenation even when every bit is known, so a
    // reduction XOR stands in.
    function automatic logic unknown(input logic [7:0] value);
        return ^value === 1'bx;
    endfunction

    function automatic integer clip(input integer value, input integer low, input integer high);
        return value < low ? low : value > high ? high : value;
    endfunction

    // COVERAGE
    integer searches = 0, refreshes = 0, saturated_low = 0, saturated_high = 0, clipped_steps = 0;
    integer mid_run_resets = 0, short_resets = 0, clocks = 0;
    integer steps_up [1:LARGEST_STEP];
    integer steps_down [1:LARGEST_STEP];

    initial begin
        for (int size = 1; size <= LARGEST_STEP; size++) begin
            steps_up[size] = 0;
            steps_down[size] = 0;
        end
        checking = 1'b0;
        running = 1'b0;
    end

    task automatic check_outputs();
        expect_value("D", d_out, code, !unknown(d_out));
        expect_value("SEARCH", search, searching, !unknown(search));
        expect_value("CNG", cng, expected_cng, !unknown(cng));
        expect_value("UD", ud, expected_ud, !unknown(ud));
        expect_value("DELTA", delta, expected_delta, !unknown(delta));

        // A wrong code is taken over, so one slip gives one failure and not a trail of them.
        if (!unknown(d_out)) code = d_out;
    endtask

    // ASYNCHRONOUS RESET
    always @(negedge rst_n) begin
        if (running) mid_run_resets++;
        in_reset = 1'b1;
        running = 1'b0;
        searching = 1'b1;
        code = 64;
        bit_index = 6;
        released = 0;
        idle_edges = 0;
        edges_in_reset = 0;
        expected_cng = 1'b0;
        expected_ud = 1'b0;
        expected_delta = 0;
        checking = 1'b1;
        #1;
        check_outputs();
        expect_value("EVT in reset", dut.evt, 1, !unknown(dut.evt));
    end

    always @(posedge rst_n) begin
        if (checking && edges_in_reset == 0) short_resets++;
        in_reset = 1'b0;
    end

    // CLOCK EDGE
    // EVT, Q and RDY are read at the edge, before the logic's registers move.
    always @(posedge clk) if (checking) begin
        logic [3:0] q;
        logic       rdy, evt, expected_evt, refresh;
        integer     step, applied;

        q = dut.q;
        rdy = dut.rdy;
        evt = dut.evt;
        clocks++;
        step = 0;
        applied = 0;
        refresh = 1'b0;

        if (!searching && unknown({q, rdy})) fail("Q or RDY is unknown in normal operation");
        else if (!searching && rdy) step = clip(int'(q) - 8, -LARGEST_STEP, LARGEST_STEP);
        if (!searching) begin
            applied = clip(code + step, 0, CODES - 1) - code;
            refresh = applied == 0 && idle_edges == REFRESH_CLOCKS - 1;
        end
        expected_evt = searching || applied != 0 || refresh;
        expect_value("EVT", evt, expected_evt, !unknown(evt));

        if (in_reset) begin
            edges_in_reset++;
        end else if (released < SYNCHRONISER_STAGES) begin
            released++;
        end else if (searching) begin
            if (unknown(q)) fail("Q is unknown during the search");
            else if (q < 8) code = code & ~(1 << bit_index);
            if (bit_index > 0) begin
                code = code | (1 << (bit_index - 1));
                bit_index--;
            end else begin
                searching = 1'b0;
                running = 1'b1;
                searches++;
            end
        end else begin
            if (code == 0 && step < 0) saturated_low++;
            if (code == CODES - 1 && step > 0) saturated_high++;
            code = code + applied;
            expected_cng = applied != 0;
            expected_ud = applied > 0;
            expected_delta = applied < 0 ? -applied : applied;
            if (applied > 0) steps_up[applied]++;
            if (applied < 0) steps_down[-applied]++;
            if (applied != 0 && applied != step) clipped_steps++;
            if (refresh) refreshes++;
        end
        idle_edges = expected_evt ? 0 : idle_edges + 1;

        #1;
        check_outputs();
    end

    // STIMULUS
    // Levels are in LSB above VREFN. Lines of the file: "dc LEVEL CLOCKS", "ramp FROM TO CLOCKS",
    // "reset LEVEL CLOCKS START LENGTH" with RST_N low from START to START + LENGTH ns after the
    // segment's first edge, and "random SEED SEGMENTS".
    real    vrefn, lsb, level;
    integer seed;
    real    reset_from, reset_until;

    task automatic run_clocks(input real from, input real to, input integer count);
        for (int clock = 0; clock < count; clock++) begin
            for (int ns = 0; ns < PERIOD; ns++) begin
                if (ns == 0) clk = 1'b1;
                if (ns == PERIOD / 2) clk = 1'b0;
                level = from + (to - from) * real'(clock * PERIOD + ns) / real'(count * PERIOD);
                vin = vrefn + lsb * level;
                rst_n = !($realtime >= reset_from && $realtime < reset_until);
                #1;
            end
        end
        level = to;
    endtask

    // RST_N may not move at a clock edge, where the order of the two is a race.
    function automatic logic near_edge(input real offset);
        integer phase;
        phase = $rtoi(offset) % PERIOD;
        return phase < 2 || phase > PERIOD - 2;
    endfunction

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    function automatic integer whole(input integer low, input integer high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // Random segments: DC levels and steps across the whole range and beyond both ends, and
    // ramps of up to 8 LSB per clock in either direction.
    task automatic run_random(input integer count);
        real    target, slope;
        integer length;
        for (int segment = 0; segment < count; segment++) begin
            length = whole(2, 36);
            if (whole(0, 2) == 0) begin
                target = uniform(-12.0, 140.0);
                run_clocks(target, target, length);
            end else begin
                slope = uniform(-8.0, 8.0);
                target = level + slope * length;
                if (target > 140.0 || target < -12.0) target = level - slope * length;
                target = target > 140.0 ? 140.0 : target < -12.0 ? -12.0 : target;
                run_clocks(level, target, length);
            end
        end
    endtask

    initial begin
        string  path, line, key;
        integer file, count, clocks_asked, segments;
        real    first, second, start, length;

        vrefn = value("vrefn");
        lsb = (value("vrefp") - vrefn) / CODES;
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "the bench needs +stimulus=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);

        // Power-on reset from 1 ns, released by the file's first reset line.
        clk = 1'b0;
        rst_n = 1'b1;
        level = 64.0;
        vin = vrefn + lsb * level;
        reset_from = 1.0;
        reset_until = 1.0e30;
        #1 rst_n = 1'b0;
        #9;

        while ($fgets(line, file)) begin
            key = "";
            count = $sscanf(line, "%s", key);
            if (count < 1 || key.len() == 0 || key[0] == "#") continue;
            if (key == "dc") begin
                if ($sscanf(line, "%s %f %d", key, first, clocks_asked) != 3) $fatal(1, "%s: incomplete line %s", path, line);
                run_clocks(first, first, clocks_asked);
            end else if (key == "ramp") begin
                if ($sscanf(line, "%s %f %f %d", key, first, second, clocks_asked) != 4) $fatal(1, "%s: incomplete line %s", path, line);
                run_clocks(first, second, clocks_asked);
            end else if (key == "reset") begin
                if ($sscanf(line, "%s %f %d %f %f", key, first, clocks_asked, start, length) != 5) $fatal(1, "%s: incomplete line %s", path, line);
                if (near_edge(start + length) || rst_n && near_edge(start)) $fatal(1, "%s: RST_N moves within 2 ns of a clock edge in %s", path, line);
                if (rst_n) reset_from = $realtime + start;
                reset_until = $realtime + start + length;
                run_clocks(first, first, clocks_asked);
            end else if (key == "random") begin
                if ($sscanf(line, "%s %d %d", key, seed, segments) != 3) $fatal(1, "%s: incomplete line %s", path, line);
                run_random(segments);
            end else $fatal(1, "%s: unknown line %s", path, line);
        end
        $fclose(file);
        if (reset_until > 1.0e29) $fatal(1, "%s never releases the reset", path);

        // COVERAGE
        // An item that the stimulus never reached is a check that did not run, so it fails.
        if (searches == 0) fail("no search was completed");
        for (int size = 1; size <= LARGEST_STEP; size++) begin
            if (steps_up[size] == 0) fail($sformatf("no step of +%0d was applied", size));
            if (steps_down[size] == 0) fail($sformatf("no step of -%0d was applied", size));
        end
        if (saturated_low == 0) fail("the code never rested at 0 with the input below");
        if (saturated_high == 0) fail("the code never rested at 127 with the input above");
        if (clipped_steps == 0) fail("no step was shortened at an end of the code range");
        if (refreshes == 0) fail("no refresh was forced");
        if (mid_run_resets == 0) fail("no reset was asserted in normal operation");
        if (short_resets == 0) fail("no reset pulse fell between two clock edges");

        // SUMMARY
        $display("clocks = %0d", clocks);
        $display("checks = %0d", checks);
        $display("searches = %0d", searches);
        for (int size = 1; size <= LARGEST_STEP; size++) $display("steps_up_%0d = %0d", size, steps_up[size]);
        for (int size = 1; size <= LARGEST_STEP; size++) $display("steps_down_%0d = %0d", size, steps_down[size]);
        $display("saturated_low = %0d", saturated_low);
        $display("saturated_high = %0d", saturated_high);
        $display("clipped_steps = %0d", clipped_steps);
        $display("refreshes = %0d", refreshes);
        $display("mid_run_resets = %0d", mid_run_resets);
        $display("short_resets = %0d", short_resets);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
