// Clock generator of the real-number model: SMP, the captured event and the update strobe.
`timescale 1ns / 1ps

module clock_generator (
    input  logic clk,
    input  logic evt,
    output logic smp,
    output logic update
);

    import model_parameters::*;

    real update_delay;   // ns from the CLK edge to PHI2
    logic captured;

    initial begin
        update_delay = value("update_delay");
        captured = 1'b0;
        update = 1'b0;
    end

    assign smp = clk;

    always @(posedge clk) begin
        captured = evt;
        if (captured) begin
            #update_delay update = 1'b1;
            #1 update = 1'b0;
        end
    end

endmodule
