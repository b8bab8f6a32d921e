// Pre-amplifier of the real-number model: gain, two real poles, offset and sampled noise.
`timescale 1ns / 1ps

module preamplifier (
    input  real  vres,
    input  logic smp,
    input  logic tick,
    output real  vq      // VQP - VQN
);

    import model_parameters::*;

    real vcm;
    real gain;           // G_A at the chosen trim code
    real first_pole;     // time constants, s
    real second_pole;
    real offset;         // at the output, V
    real noise;          // V rms at the output, integrated from .noise
    integer seed;

    real first, second, previous_input, previous_first, noise_sample, last;

    // One pole driven by an input that moves linearly across the step, solved exactly.
    function automatic real pole(input real state, input real start, input real finish, input real step, input real constant);
        real slope, decay;
        slope = (finish - start) / step;
        decay = $exp(-step / constant);
        return finish - slope * constant + (state - start + slope * constant) * decay;
    endfunction

    initial begin
        vcm         = value("vcm");
        gain        = value("preamp_gain");
        first_pole  = value("first_pole");
        second_pole = value("second_pole");
        offset      = value("preamp_offset");
        noise       = value("preamp_noise");
        seed        = $rtoi(value("seed")) * 3 + 2;
        first = 0.0;
        second = 0.0;
        previous_input = 0.0;
        previous_first = 0.0;
        noise_sample = 0.0;
        last = 0.0;
        vq = offset;
    end

    // A new noise sample each clock, because the output's bandwidth is several clock rates.
    always @(posedge smp) begin
        real sample;
        if (noise > 0.0) begin
            gaussian(seed, sample);
            noise_sample = noise * sample;
        end
    end

    // The hold node moves first at a grid point, so the poles step 1 ps after it.
    always @(posedge tick) begin
        real input_now, step;
        #0.001;
        input_now = gain * (vres - vcm);
        step = ($realtime - last) * 1.0e-9;
        if (step > 0.0) begin
            previous_first = first;
            first  = pole(first, previous_input, input_now, step, first_pole);
            second = pole(second, previous_first, first, step, second_pole);
        end
        previous_input = input_now;
        last = $realtime;
        vq = second + offset + noise_sample;
    end

endmodule
