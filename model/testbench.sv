// Runs the model from a stimulus file and records the outputs once per clock.
`timescale 1ns / 1ps

module testbench;

    localparam real GRID = 1.0;
    localparam int  MAX_POINTS = 4096;

    real        vin;
    logic       clk, rst_n;
    logic [6:0] d_out;
    logic       cng, ud, search;
    logic [2:0] delta;

    // STIMULUS
    // Lines of the file: "first_edge T", "clocks N", "sine AMPLITUDE FREQUENCY OFFSET" or
    // "vin T V" and "reset T LEVEL" points of piecewise-linear sources, times in seconds.
    real    vin_time [MAX_POINTS], vin_value [MAX_POINTS];
    real    reset_time [MAX_POINTS], reset_level [MAX_POINTS];
    integer vin_points, reset_points, clocks;
    real    first_edge, amplitude, frequency, offset;
    logic   sine;

    task automatic read_stimulus();
        string path, key;
        integer file, count;
        real first, second, third;
        if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "the bench needs +stimulus=FILE");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        vin_points = 0;
        reset_points = 0;
        clocks = 0;
        first_edge = -1.0;
        sine = 1'b0;
        while (!$feof(file)) begin
            count = $fscanf(file, "%s", key);
            if (count != 1) $fatal(1, "%s: unreadable line", path);
            if (key == "first_edge") count = $fscanf(file, "%f\n", first_edge) + 1;
            else if (key == "clocks") count = $fscanf(file, "%d\n", clocks) + 1;
            else if (key == "sine") begin
                count = $fscanf(file, "%f %f %f\n", amplitude, frequency, offset) - 1;
                sine = 1'b1;
            end else if (key == "vin" || key == "reset") begin
                count = $fscanf(file, "%f %f\n", first, second);
                if (key == "vin" && vin_points < MAX_POINTS) begin
                    vin_time[vin_points] = first;
                    vin_value[vin_points] = second;
                    vin_points++;
                end else if (key == "reset" && reset_points < MAX_POINTS) begin
                    reset_time[reset_points] = first;
                    reset_level[reset_points] = second;
                    reset_points++;
                end else $fatal(1, "%s holds more than %0d points", path, MAX_POINTS);
            end else $fatal(1, "%s: unknown line %s", path, key);
            if (count != 2) $fatal(1, "%s: line %s is incomplete", path, key);
        end
        $fclose(file);
        if (clocks < 1 || first_edge < 0.0) $fatal(1, "%s needs first_edge and clocks", path);
        if (!sine && vin_points < 1) $fatal(1, "%s gives no input", path);
        if (reset_points < 1) $fatal(1, "%s gives no reset", path);
    endtask

    function automatic real input_at(input real now);
        if (sine) return offset + amplitude * $sin(2.0 * 3.14159265358979 * frequency * now);
        if (now <= vin_time[0]) return vin_value[0];
        for (int index = 1; index < vin_points; index++)
            if (now < vin_time[index])
                return vin_value[index - 1] + (vin_value[index] - vin_value[index - 1]) * (now - vin_time[index - 1]) / (vin_time[index] - vin_time[index - 1]);
        return vin_value[vin_points - 1];
    endfunction

    // The reset is a logic level, so its points are steps.
    function automatic logic reset_at(input real now);
        logic level;
        level = reset_level[0] > 0.5;
        for (int index = 1; index < reset_points; index++)
            if (now >= reset_time[index]) level = reset_level[index] > 0.5;
        return level;
    endfunction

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

    // SOURCES
    // The PWL tables are searched from the start, so sweeps keep them short.
    integer record, edge_count;
    string  record_path;

    initial begin
        read_stimulus();
        if (!$value$plusargs("record=%s", record_path)) $fatal(1, "the bench needs +record=FILE");
        record = $fopen(record_path, "w");
        if (record == 0) $fatal(1, "cannot write %s", record_path);
        clk = 1'b0;
        rst_n = 1'b1;
        vin = input_at(0.0);
        fork
            forever begin
                #GRID;
                vin = input_at($realtime * 1.0e-9);
                rst_n = reset_at($realtime * 1.0e-9);
            end
            begin
                #(first_edge * 1.0e9);
                for (edge_count = 1; edge_count <= clocks; edge_count++) begin
                    clk = 1'b1;
                    #15 $fwrite(record, "%0d %0d %0d %0d %0d %0d %0d\n", edge_count, d_out, cng, ud, delta, search, dut.q);
                    #10 clk = 1'b0;
                    #25;
                end
                $fclose(record);
                $finish;
            end
        join
    end

endmodule
