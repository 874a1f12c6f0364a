// =============================================================================
// noise.sv  seeded white noise at the filter input
// =============================================================================

`timescale 1ns / 1ps

module noise (
    input  logic tick,
    output real  noise_mv
);

    import model_parameters::*;

    logic [31:0] state;
    real         sigma;

    // -------------------------------------------------------------------------
    // Level
    // -------------------------------------------------------------------------

    // White noise of one-sided density S at the filter input gives an output
    // variance of S K^2 pi Q f0 / 2. The density is set so that the model's
    // output matches the rms of the .noise run, and one sample a step of
    // variance S / (2 dt) carries that density.
    initial begin
        real step_s;
        real rms;
        real bandwidth;
        real density;
        integer seed;
        step_s    = lookup("time_step_ns") * 1.0e-9;
        rms       = lookup("noise_output_mv");
        bandwidth = 3.141592653589793 / 2.0 * lookup("quality") * lookup("cutoff_khz") * 1.0e3;
        density   = rms * rms / (lookup("gain") * lookup("gain") * bandwidth);
        sigma     = lookup("noise_on") > 0.5 ? $sqrt(density / (2.0 * step_s)) : 0.0;
        if (!$value$plusargs("model_seed=%d", seed))
            seed = 1;
        state    = 32'h9e3779b9 ^ seed;
        if (state == 0)
            state = 32'h2545f491;
        noise_mv = 0.0;
    end

    // -------------------------------------------------------------------------
    // Generator
    // -------------------------------------------------------------------------

    // xorshift32, the same integer sequence in every simulator
    function automatic logic [31:0] advance(input logic [31:0] x);
        x = x ^ (x << 13);
        x = x ^ (x >> 17);
        x = x ^ (x << 5);
        return x;
    endfunction

    // twelve uniforms less six, unit variance
    always @(posedge tick) begin
        logic [31:0] x;
        real         sum;
        integer      i;
        x   = state;
        sum = 0.0;
        for (i = 0; i < 12; i = i + 1) begin
            x   = advance(x);
            sum = sum + x / 4294967296.0;
        end
        state    <= x;
        noise_mv <= sigma * (sum - 6.0);
    end

endmodule
