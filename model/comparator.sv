// =============================================================================
// comparator.sv  hysteretic comparator with trip and release delays
// =============================================================================

`timescale 1ns / 1ps

module comparator (
    input  logic tick,
    input  logic enable,
    input  real  output_mv,
    output logic wake
);

    import model_parameters::*;

    real    trip_mv;
    real    release_mv;
    integer rise_steps;
    integer fall_steps;
    integer waited;
    logic   decided;

    // Hysteresis is a switched current of the tail, so it follows U_T
    // about the centre of the two thresholds.
    initial begin
        real step_s;
        real ratio;
        real centre;
        real half;
        step_s     = lookup("time_step_ns") * 1.0e-9;
        ratio      = (lookup("temperature_c") + 273.15) / (lookup("fit_temperature_c") + 273.15);
        centre     = 0.5 * (lookup("trip_mv") + lookup("release_mv"));
        half       = 0.5 * (lookup("trip_mv") - lookup("release_mv")) * ratio;
        trip_mv    = centre + half;
        release_mv = centre - half;
        rise_steps = $rtoi(lookup("rise_delay_us") * 1.0e-6 / step_s + 0.5);
        fall_steps = $rtoi(lookup("fall_delay_us") * 1.0e-6 / step_s + 0.5);
        waited     = 0;
        decided    = 1'b0;
        wake       = 1'b0;
    end

    // A decision reaches wake only once it has held for the delay, so a
    // crossing shorter than the delay is lost, as in the latch.
    always @(posedge tick) begin
        if (!enable) begin
            decided <= 1'b0;
            wake    <= 1'b0;
            waited  <= 0;
        end else begin
            if (!decided && output_mv > trip_mv)
                decided <= 1'b1;
            else if (decided && output_mv < release_mv)
                decided <= 1'b0;

            if (decided == wake)
                waited <= 0;
            else if (waited + 1 >= (decided ? rise_steps : fall_steps)) begin
                wake   <= decided;
                waited <= 0;
            end else
                waited <= waited + 1;
        end
    end

endmodule
