// Feedback DAC and floating hold node of the real-number model.
`timescale 1ns / 1ps

module feedback_dac (
    input  real        vin,
    input  logic [6:0] d,
    input  logic       update,  // PHI2 of an update
    input  logic       tick,    // time grid of the analog path
    output real        vres
);

    import model_parameters::*;

    real vcm, vrefn, lsb;
    real input_gain;       // G_S, VIN to VRES through an update
    real input_bow;        // k_S, V^-1, G_S grows by 2 k_S per volt of VIN above VCM
    real dac_gain;         // G_D, DAC level to VRES through an update
    real hold_gain;        // G_T, VIN to VRES while the hold node tracks
    real memory;           // m, share of the old residue left after an update
    real offset_down;      // o_H after a step of the code down, V at VRES
    real offset_up;        // o_H after a step up
    real leakage;          // A into the hold node
    real hold_capacitance; // F
    real hold_noise;       // V rms at VRES per update, kT/C estimate from .noise
    real weight [7];       // bit weights in LSB
    integer seed;

    real        held;      // VRES - VCM that the last update set
    real        sampled;   // VIN at the last update
    real        updated_at;
    logic       stepped_up;
    logic [6:0] code;

    function automatic real level(input logic [6:0] value);
        real sum;
        sum = 0.0;
        for (int index = 0; index < 7; index++)
            if (value[index]) sum += weight[index];
        return vrefn + lsb * sum;
    endfunction

    // VRES = VCM + o_H + G_S x + k_S x^2 - G_D (V_DAC - VCM) + m r_old + G_T (VIN - VIN_u) + drift,
    // VIN_u being VIN at the update and x = VIN_u - VCM
    function automatic real residue(input real now);
        return vcm + held + hold_gain * (vin - sampled) + leakage / hold_capacitance * (now - updated_at) * 1.0e-9;
    endfunction

    initial begin
        vcm              = value("vcm");
        vrefn            = value("vrefn");
        lsb              = (value("vrefp") - vrefn) / 128.0;
        input_gain       = value("input_gain");
        input_bow        = value("input_bow");
        dac_gain         = value("dac_gain");
        hold_gain        = value("hold_gain");
        memory           = value("memory");
        offset_down      = value("offset_down");
        offset_up        = value("offset_up");
        leakage          = value("leakage");
        hold_capacitance = value("hold_capacitance");
        hold_noise       = value("hold_noise");
        seed             = $rtoi(value("seed")) * 3 + 1;
        weight[0] = value("weight0");
        weight[1] = value("weight1");
        weight[2] = value("weight2");
        weight[3] = value("weight3");
        weight[4] = value("weight4");
        weight[5] = value("weight5");
        weight[6] = value("weight6");
        code       = 7'd64;
        stepped_up = 1'b0;
        updated_at = 0.0;
        held       = 0.0;
        sampled    = vcm;
        vres       = vcm;
    end

    // UPDATE
    // The old residue is VRES just before the step, as the memory bench defines m.
    always @(posedge update) begin
        real old_residue, sample, x;
        old_residue = vres - vcm;
        if (d != code) stepped_up = d > code;
        code       = d;
        sampled    = vin;
        updated_at = $realtime;
        x          = vin - vcm;
        held       = (stepped_up ? offset_up : offset_down) + input_gain * x + input_bow * x * x
                     - dac_gain * (level(d) - vcm) + memory * old_residue;
        if (hold_noise > 0.0) begin
            gaussian(seed, sample);
            held += hold_noise * sample;
        end
        vres = residue($realtime);
    end

    // TRACKING
    always @(posedge tick) vres = residue($realtime);

endmodule
