// Residue quantizer of the real-number model: fifteen thresholds taken from the extracted quantizer.
`timescale 1ns / 1ps

module quantizer (
    input  real        vq,
    input  logic       smp,
    output logic [3:0] q,
    output logic       rdy
);

    import model_parameters::*;

    real lsb;
    real threshold [1:15];  // V at the quantizer input, nominally (k - 8.5) LSB_q with the latch offset
    real rdy_delay;         // ns after the end of sampling

    initial begin
        lsb = (value("vrefp") - value("vrefn")) / 128.0;
        for (int k = 1; k <= 15; k++) threshold[k] = value($sformatf("threshold%0d", k)) * lsb;
        rdy_delay = value("rdy_delay");
        q   = 4'd8;
        rdy = 1'b0;
    end

    // Q counts the thresholds below the sampled input.
    function automatic logic [3:0] code(input real sampled);
        logic [3:0] count;
        count = 4'd0;
        for (int k = 1; k <= 15; k++)
            if (sampled >= threshold[k]) count = count + 4'd1;
        return count;
    endfunction

    // The sample is taken 3 ps after SMP falls, once the pre-amplifier has stepped.
    always @(negedge smp) begin
        logic [3:0] decided;
        rdy = 1'b0;
        #0.003;
        decided = code(vq);
        #(rdy_delay - 0.003);
        q   = decided;
        rdy = 1'b1;
    end

endmodule
