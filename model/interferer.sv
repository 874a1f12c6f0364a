// =============================================================================
// interferer.sv  envelope of the carrier with a second carrier
// =============================================================================

`timescale 1ns / 1ps

module interferer (
    input  logic tick,
    input  real  time_s,
    input  real  carrier_mv,
    input  real  interferer_mv,
    output real  envelope_mv
);

    import model_parameters::*;

    real offset_hz;
    real on;

    initial begin
        offset_hz   = lookup("interferer_offset_khz") * 1.0e3;
        on          = lookup("interferer_on");
    end

    // |A + B exp(j 2 pi df t)|
    function automatic real beat(input real a, input real b, input real t);
        real square;
        square = a * a + b * b + 2.0 * a * b * $cos(6.283185307179586 * offset_hz * t);
        return square > 0.0 ? $sqrt(square) : 0.0;
    endfunction

    // not registered, so the envelope adds no step of latency
    assign envelope_mv = beat(carrier_mv, on > 0.5 ? interferer_mv : 0.0, time_s);

endmodule
