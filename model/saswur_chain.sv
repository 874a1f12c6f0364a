// =============================================================================
// saswur_chain.sv  real-number model of the receiver chain
// =============================================================================

`timescale 1ns / 1ps

module saswur_chain (
    input  logic       tick,
    input  logic       enable,
    input  logic [4:0] code,
    input  real        carrier_mv,
    input  real        interferer_mv,
    output logic       wake,
    output real        output_mv
);

    import model_parameters::*;

    real time_s;
    real step_s;
    real offset_mv;
    real envelope_mv;
    real leg_mv;
    real noise_mv;
    real filtered_mv;
    real ripple_mv;

    initial begin
        step_s    = lookup("time_step_ns") * 1.0e-9;
        offset_mv = lookup("offset_mv");
        time_s    = 0.0;
    end

    // model time, one step a rising edge of tick
    always @(posedge tick)
        time_s <= time_s + step_s;

    // -------------------------------------------------------------------------
    // Chain
    // -------------------------------------------------------------------------

    interferer beat (
        .tick          (tick),
        .time_s        (time_s),
        .carrier_mv    (carrier_mv),
        .interferer_mv (interferer_mv),
        .envelope_mv   (envelope_mv)
    );

    detector legs (
        .tick        (tick),
        .enable      (enable),
        .envelope_mv (envelope_mv),
        .step_mv     (leg_mv)
    );

    noise source (
        .tick     (tick),
        .noise_mv (noise_mv)
    );

    biquad filter (
        .tick      (tick),
        .enable    (enable),
        .code      (code),
        .input_mv  (leg_mv + noise_mv),
        .output_mv (filtered_mv)
    );

    ripple supply (
        .tick      (tick),
        .time_s    (time_s),
        .ripple_mv (ripple_mv)
    );

    // offset and ripple ride on the filter output
    assign output_mv = filtered_mv + offset_mv + ripple_mv;

    comparator slicer (
        .tick      (tick),
        .enable    (enable),
        .output_mv (output_mv),
        .wake      (wake)
    );

endmodule
