// =============================================================================
// ripple.sv  supply ripple residue at the filter output
// =============================================================================

`timescale 1ns / 1ps

module ripple (
    input  logic tick,
    input  real  time_s,
    output real  ripple_mv
);

    import model_parameters::*;

    real frequency_hz;
    real residue;
    real shift;

    initial begin
        real on;
        on           = lookup("ripple_on");
        frequency_hz = lookup("ripple_mhz") * 1.0e6;
        residue      = on > 0.5 ? lookup("ripple_residue_mv") : 0.0;
        shift        = on > 0.5 ? lookup("ripple_shift_mv")   : 0.0;
        ripple_mv    = 0.0;
    end

    // The model step does not resolve 16 MHz, so the residue is sampled at
    // the step and aliases. Every phase still reaches the comparator.
    always @(posedge tick)
        ripple_mv <= shift + residue * $sin(6.283185307179586 * frequency_hz * time_s);

endmodule
