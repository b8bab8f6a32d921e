// Self-checking bench for conversion_control at 20 MHz.
`timescale 1ns / 1ps

module conversion_control_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       rdy = 1'b1;
    logic [3:0] q = 4'd8;
    logic [6:0] d;
    logic       evt, cng, ud, search;
    logic [2:0] delta;

    conversion_control dut (.*);

    always #25 clk = !clk;

    localparam int REFRESH_CLOCKS = 16;

    int passed = 0;
    int failed = 0;

    task automatic check(input logic condition, input string name);
        if (condition === 1'b1) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s at %0t: d=%0d evt=%b cng=%b ud=%b delta=%0d search=%b",
                     name, $time, d, evt, cng, ud, delta, search);
        end
    endtask

    // QUANTIZER OF AN INTEGER INPUT LEVEL
    int  level = 0;
    bit  follow = 1'b0;

    function automatic logic [3:0] quantize(input int input_level, input int code);
        int residue = 8 + input_level - code;
        return residue < 0 ? 4'd0 : residue > 15 ? 4'd15 : 4'(residue);
    endfunction

    always @(negedge clk)
        if (follow)
            q <= quantize(level, d);

    task automatic edge_after(input int count);
        repeat (count) @(posedge clk);
        #1;
    endtask

    task automatic apply_at_fall(input logic [3:0] code, input logic ready);
        @(negedge clk);
        follow = 1'b0;
        q = code;
        rdy = ready;
        #1;
    endtask

    int clocks;

    // EDGES UNTIL EVT RISES
    task automatic edges_to_event(output int count);
        count = 0;
        while (!evt && count <= REFRESH_CLOCKS) begin
            @(posedge clk);
            #1;
            count++;
        end
    endtask

    // REFRESH AT A HELD CODE
    // The refresh edge must keep the code and raise no change flag, and the next refresh must
    // come exactly REFRESH_CLOCKS edges after it with EVT low on every edge between.
    task automatic check_refresh(input logic [6:0] code, input string where);
        int count;
        edges_to_event(count);
        check(count < REFRESH_CLOCKS, {"refresh due ", where});
        edge_after(1);
        check(d == code && !cng && !ud && delta == 3'd0 && !evt, {"refresh keeps the code ", where});
        edges_to_event(count);
        check(count == REFRESH_CLOCKS - 1, $sformatf("next refresh %0d edges after the last %s", count + 1, where));
        edge_after(1);
        check(d == code && !cng && !evt, {"second refresh keeps the code ", where});
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 10);

        // RESET
        edge_after(1);
        check(d == 7'd64 && search && evt && !cng && !ud && delta == 3'd0, "reset held from start");
        edge_after(2);
        check(d == 7'd64 && search, "held in reset");

        // SEARCH ONTO A KNOWN CODE
        level = 93;
        follow = 1'b1;
        @(negedge clk);
        rst_n = 1'b1;
        clocks = 0;
        while (search && clocks < 20) begin
            @(posedge clk);
            #1;
            clocks++;
            if (search)
                check(evt && !cng && !ud && delta == 3'd0, "event high, flags low in search");
        end
        check(clocks == 9, "search ends nine edges after release");
        check(d == 7'd93, "search result");
        check(!evt, "no event on a settled code");
        check_refresh(7'd93, "at code 93");

        // STEPS UP AND DOWN
        for (int size = 1; size <= 5; size++) begin
            level = d + size;
            @(negedge clk);
            #1;
            check(evt, "event before step up");
            edge_after(1);
            check(d == level && cng && ud && delta == size, $sformatf("step up %0d", size));
            level = d - size;
            @(negedge clk);
            #1;
            edge_after(1);
            check(d == level && cng && !ud && delta == size, $sformatf("step down %0d", size));
        end
        level = d + 12;
        edge_after(3);
        check(d == level, "large step taken in three clocks");

        // SATURATION AT 0 AND 127
        level = 2;
        edge_after(25);
        check(d == 7'd2, "down to code 2");
        apply_at_fall(4'd3, 1'b1);
        check(evt, "event at code 2 pushed down");
        edge_after(1);
        check(d == 7'd0 && cng && !ud && delta == 3'd2, "clipped step to 0");
        #1;
        check(!evt, "no event at 0 pushed down");
        edge_after(1);
        check(d == 7'd0 && !cng && delta == 3'd0, "held at 0");
        check_refresh(7'd0, "at 0 pushed down");

        level = 127;
        follow = 1'b1;
        edge_after(27);
        check(d == 7'd127, "up to code 127");
        apply_at_fall(4'd15, 1'b1);
        check(!evt, "no event at 127 pushed up");
        edge_after(1);
        check(d == 7'd127 && !cng, "held at 127");

        // CONVERSION NOT READY
        apply_at_fall(4'd3, 1'b0);
        check(!evt, "no event without ready");
        edge_after(1);
        check(d == 7'd127 && !cng, "no step without ready");

        // REFRESH AT 127 PUSHED UP
        apply_at_fall(4'd15, 1'b1);
        check_refresh(7'd127, "at 127 pushed up");

        // SHORT RESET PULSE
        level = 20;
        follow = 1'b1;
        edge_after(30);
        check(d == 7'd20 && !search, "tracked to code 20");
        #10;
        rst_n = 1'b0;
        #3;
        check(d == 7'd64 && search && !cng && evt, "short pulse resets at once");
        rst_n = 1'b1;
        edge_after(1);
        check(d == 7'd64 && search, "search restarts from 64");
        clocks = 1;
        while (search && clocks < 20) begin
            @(posedge clk);
            #1;
            clocks++;
        end
        check(clocks == 9 && d == 7'd20, "search after short pulse");

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "conversion_control_tb failed");
        $finish;
    end

endmodule
