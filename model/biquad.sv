// =============================================================================
// biquad.sv  gm-C biquad with four tanh transconductors
// =============================================================================

`timescale 1ns / 1ps

module biquad (
    input  logic       tick,
    input  logic       enable,
    input  logic [4:0] code,
    input  real        input_mv,
    output real        output_mv
);

    import model_parameters::*;

    real step_s;
    real input_rate;
    real feedback_rate;
    real damping_rate;
    real output_rate;
    real input_range;
    real feedback_range;
    real damping_range;
    real output_range;
    real level [0:31];
    real state_x;
    real state_y;
    real dac_rate;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // Subthreshold gm goes as 1 / U_T and the linear ranges as U_T, so the
    // fitted figures are moved from the fit temperature to the die's.
    initial begin
        real omega;
        real split;
        real ratio;
        real middle;
        integer c;
        step_s         = lookup("time_step_ns") * 1.0e-9;
        ratio          = (lookup("temperature_c") + 273.15) / (lookup("fit_temperature_c") + 273.15);
        omega          = 6.283185307179586 * lookup("cutoff_khz") * 1.0e3 / ratio;
        split          = lookup("output_split");
        feedback_rate  = omega / $sqrt(split);
        output_rate    = omega * $sqrt(split);
        damping_rate   = omega / lookup("quality");
        input_rate     = lookup("gain") * feedback_rate;
        input_range    = lookup("input_range_mv")    * ratio;
        feedback_range = lookup("feedback_range_mv") * ratio;
        damping_range  = lookup("damping_range_mv")  * ratio;
        output_range   = lookup("output_range_mv")   * ratio;

        // DAC step follows U_T about the balanced code
        middle = lookup("dac_mv_16");
        for (c = 0; c < 32; c = c + 1)
            level[c] = middle + (lookup($sformatf("dac_mv_%0d", c)) - middle) * ratio;

        state_x   = 0.0;
        state_y   = 0.0;
        output_mv = 0.0;
    end

    // -------------------------------------------------------------------------
    // Transconductors
    // -------------------------------------------------------------------------

    function automatic real pair(input real v, input real range_mv);
        return range_mv * $tanh(v / range_mv);
    endfunction

    function automatic real inverse(input real u, input real range_mv);
        real ratio;
        ratio = u / range_mv;
        if (ratio > 0.999999)  ratio = 0.999999;
        if (ratio < -0.999999) ratio = -0.999999;
        return range_mv * 0.5 * $ln((1.0 + ratio) / (1.0 - ratio));
    endfunction

    // The DAC is a current into the output integrator. It is sized so that
    // the settled output with no input sits at the code's measured level.
    function automatic real dac_current(input real settled);
        real x;
        x = inverse(-feedback_rate * pair(settled, feedback_range) / damping_rate, damping_range);
        return -output_rate * pair(x, output_range);
    endfunction

    // -------------------------------------------------------------------------
    // State equations
    // -------------------------------------------------------------------------

    function automatic real slope_x(input real x, input real y, input real u);
        return input_rate * pair(u, input_range) - feedback_rate * pair(y, feedback_range)
             - damping_rate * pair(x, damping_range);
    endfunction

    function automatic real slope_y(input real x, input real current);
        return output_rate * pair(x, output_range) + current;
    endfunction

    // fourth-order Runge-Kutta step, input and DAC held
    always @(posedge tick) begin
        real k1x, k1y, k2x, k2y, k3x, k3y, k4x, k4y;
        real h;
        h        = step_s;
        dac_rate = dac_current(level[code]);
        if (!enable) begin
            state_y = level[code];
            state_x = inverse(-dac_rate / output_rate, output_range);
        end else begin
            k1x = slope_x(state_x, state_y, input_mv);
            k1y = slope_y(state_x, dac_rate);
            k2x = slope_x(state_x + 0.5 * h * k1x, state_y + 0.5 * h * k1y, input_mv);
            k2y = slope_y(state_x + 0.5 * h * k1x, dac_rate);
            k3x = slope_x(state_x + 0.5 * h * k2x, state_y + 0.5 * h * k2y, input_mv);
            k3y = slope_y(state_x + 0.5 * h * k2x, dac_rate);
            k4x = slope_x(state_x + h * k3x, state_y + h * k3y, input_mv);
            k4y = slope_y(state_x + h * k3x, dac_rate);
            state_x = state_x + h / 6.0 * (k1x + 2.0 * k2x + 2.0 * k3x + k4x);
            state_y = state_y + h / 6.0 * (k1y + 2.0 * k2y + 2.0 * k3y + k4y);
        end
        output_mv <= state_y;
    end

endmodule
