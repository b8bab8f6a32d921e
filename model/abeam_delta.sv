// Real-number model of the modulator around the unchanged conversion_control.
`timescale 1ns / 1ps

module abeam_delta #(
    parameter real GRID = 0.5   // ns between evaluations of the analog path
) (
    input  real        vin,
    input  logic       clk,
    input  logic       rst_n,
    output logic [6:0] d_out,
    output logic       cng,
    output logic       ud,
    output logic [2:0] delta,
    output logic       search
);

    real        vres, vq;
    logic       smp, update, evt, rdy, tick;
    logic [3:0] q;

    // ANALOG TIME GRID
    // The bench moves VIN on the grid, so the hold node steps 1 ps later.
    initial begin
        tick = 1'b0;
        #0.001;
        forever begin
            tick = 1'b1;
            #(GRID / 2) tick = 1'b0;
            #(GRID / 2);
        end
    end

    // BLOCKS
    feedback_dac dac (
        .vin    (vin),
        .d      (d_out),
        .update (update),
        .tick   (tick),
        .vres   (vres)
    );

    preamplifier preamp (
        .vres (vres),
        .smp  (smp),
        .tick (tick),
        .vq   (vq)
    );

    quantizer quant (
        .vq  (vq),
        .smp (smp),
        .q   (q),
        .rdy (rdy)
    );

    clock_generator clock (
        .clk    (clk),
        .evt    (evt),
        .smp    (smp),
        .update (update)
    );

    conversion_control control (
        .clk    (clk),
        .rst_n  (rst_n),
        .rdy    (rdy),
        .q      (q),
        .d      (d_out),
        .evt    (evt),
        .cng    (cng),
        .ud     (ud),
        .delta  (delta),
        .search (search)
    );

endmodule
