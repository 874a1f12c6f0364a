// =============================================================================
// detector.sv  replica-biased detector pair, leg output step
// =============================================================================

`timescale 1ns / 1ps

module detector (
    input  logic tick,
    input  logic enable,
    input  real  envelope_mv,
    output real  step_mv
);

    import model_parameters::*;

    real thermal;
    real slope;
    real feedthrough;
    real drain_ut;
    real rise_alpha;
    real fall_alpha;
    real target;

    initial begin
        real step_s;
        step_s      = lookup("time_step_ns") * 1.0e-9;
        thermal     = thermal_mv(lookup("temperature_c"));
        slope       = lookup("slope_factor");
        feedthrough = lookup("feedthrough");
        drain_ut    = lookup("vd0_ut");
        rise_alpha  = 1.0 - $exp(-step_s / (lookup("leg_rise_us") * 1.0e-6));
        fall_alpha  = 1.0 - $exp(-step_s / (lookup("leg_fall_us") * 1.0e-6));
        step_mv     = 0.0;
    end

    // modified Bessel function of order zero
    function automatic real bessel_i0(input real x);
        real term;
        real sum;
        integer k;
        term = 1.0;
        sum  = 1.0;
        for (k = 1; k < 40; k = k + 1) begin
            term = term * (x * x / 4.0) / (k * k);
            sum  = sum + term;
        end
        return sum;
    endfunction

    // The gate carrier raises the mean channel current by I0(A / n U_T). The
    // drain carries a fraction of it through C_gd, which enters the drain
    // term of the same exponential with the opposite sign.
    function automatic real transfer(input real amplitude);
        real gate_gain;
        real drain_gain;
        real held;
        real drain;
        gate_gain  = bessel_i0(amplitude / (slope * thermal));
        drain_gain = bessel_i0(amplitude * (1.0 / slope - feedthrough) / thermal);
        held       = 1.0 - $exp(-drain_ut);
        drain      = -$ln((gate_gain - held) / drain_gain);
        return slope * thermal * (drain_ut - drain);
    endfunction

    // leg pole, separate attack and recovery
    always @(posedge tick) begin
        if (!enable) begin
            step_mv <= 0.0;
        end else begin
            target = transfer(envelope_mv);
            if (target > step_mv)
                step_mv <= step_mv + (target - step_mv) * rise_alpha;
            else
                step_mv <= step_mv + (target - step_mv) * fall_alpha;
        end
    end

endmodule
