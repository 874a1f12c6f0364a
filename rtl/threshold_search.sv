// =============================================================================
// threshold_search.sv  threshold search of the wake comparator
// =============================================================================

module threshold_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cal,
    input  logic       wake,
    output logic [4:0] code,
    output logic       done,
    output logic       fail
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam logic [4:0] CODE_RESET = 5'd16;
    localparam logic [4:0] CODE_FAIL  = 5'd31;
    localparam logic [5:0] MARGIN     = 6'd2;

    // trial holds the bit under trial (4 to 0) or one of these steps
    localparam logic [2:0] START      = 3'd5;
    localparam logic [2:0] IDLE       = 3'd6;
    localparam logic [2:0] FINAL      = 3'd7;

    // phases of one repeat, listening while phase[2] is high
    localparam logic [2:0] PRESET     = 3'd1;
    localparam logic [2:0] APPROACH   = 3'd2;
    localparam logic [2:0] BLANK      = 3'd3;
    localparam logic [2:0] LISTEN     = 3'd4;
    localparam logic [2:0] LAST       = 3'd7;

    localparam logic [2:0] REPEATS    = 3'd7;    // eight repeats, counted 0 to 7

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    logic       en_meta, en_sync;
    logic       cal_meta, cal_sync, cal_last;
    logic       activity_meta, activity_sync;
    logic       rose, fell;

    logic [2:0] phase,      phase_next;
    logic [2:0] repetition, repetition_next;
    logic [2:0] trial,      trial_next;
    logic [4:0] trial_code, trial_code_next;
    logic       settled,    settled_next;
    logic       done_held,  done_next;
    logic       fail_held,  fail_next;

    // -------------------------------------------------------------------------
    // Edge capture and synchronisers
    // -------------------------------------------------------------------------

    // The capture flip-flops are held clear outside the listening phases, so
    // a pulse of wake shorter than a clock still marks the window.
    wire listening = phase[2];

    always_ff @(posedge wake or negedge listening)
        if (!listening) rose <= 1'b0;
        else            rose <= 1'b1;

    always_ff @(negedge wake or negedge listening)
        if (!listening) fell <= 1'b0;
        else            fell <= 1'b1;

    // wake and both flags share one synchroniser. Outside the window the
    // flags are clear and it carries wake alone. At the end of the window it
    // reads high if wake is high or moved at any time while listening, which
    // also covers a wake that had not fallen by the end of blanking.
    wire activity = wake | rose | fell;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            en_meta       <= 1'b0;
            en_sync       <= 1'b0;
            cal_meta      <= 1'b0;
            cal_sync      <= 1'b0;
            cal_last      <= 1'b0;
            activity_meta <= 1'b0;
            activity_sync <= 1'b0;
        end else begin
            en_meta       <= en;
            en_sync       <= en_meta;
            cal_meta      <= cal;
            cal_sync      <= cal_meta;
            cal_last      <= cal_sync;
            activity_meta <= activity;
            activity_sync <= activity_meta;
        end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // activity_sync lags wake by two clocks, so each check reads the end of an
    // earlier phase: at APPROACH the last window, at BLANK the preset and, in
    // FINAL, at LISTEN the first clock of the final code.
    wire accept = settled && en_sync && cal_sync && !cal_last;

    logic [4:0] largest_loud;
    logic [5:0] lowest_quiet;

    always_comb begin
        phase_next      = phase;
        repetition_next = repetition;
        trial_next      = trial;
        trial_code_next = trial_code;
        settled_next    = settled;
        done_next       = done_held;
        fail_next       = fail_held;

        largest_loud    = activity_sync ? trial_code
                                        : trial_code & ~(5'd1 << trial);
        lowest_quiet    = {1'b0, largest_loud} + 6'd1;

        if (!en_sync) begin
            // sleep or abort
            settled_next = 1'b0;
            phase_next   = 3'd0;
            if (fail_held) done_next = 1'b0;
            if (trial != IDLE) begin
                trial_next      = IDLE;
                repetition_next = 3'd0;
                trial_code_next = CODE_RESET;
            end

        end else if (accept) begin
            // start
            done_next       = 1'b0;
            fail_next       = 1'b0;
            trial_next      = START;
            phase_next      = PRESET;
            repetition_next = 3'd0;
            trial_code_next = 5'd0;

        end else if (trial == IDLE) begin
            // settle count
            if (!settled) begin
                phase_next = phase + 3'd1;
                if (phase == 3'd7) begin
                    settled_next = 1'b1;
                    phase_next   = 3'd0;
                end
            end

        end else begin
            phase_next = (phase == LAST) ? PRESET : phase + 3'd1;

            case (phase)
                APPROACH:
                    if (trial == START) begin
                        trial_next      = 3'd4;
                        trial_code_next = 5'b10000;
                    end else if (trial <= 3'd4) begin
                        // last repeat judged, stop at the first loud one
                        if (activity_sync || repetition == REPEATS) begin
                            repetition_next = 3'd0;
                            if (trial != 3'd0) begin
                                trial_next      = trial - 3'd1;
                                trial_code_next = largest_loud | (5'd1 << (trial - 3'd1));
                            end else if (lowest_quiet > 6'd31 - MARGIN) begin
                                trial_next      = IDLE;
                                phase_next      = 3'd0;
                                trial_code_next = CODE_FAIL;
                                done_next       = 1'b1;
                                fail_next       = 1'b1;
                            end else begin
                                trial_next      = FINAL;
                                trial_code_next = 5'(lowest_quiet + MARGIN);
                            end
                        end else begin
                            repetition_next = repetition + 3'd1;
                        end
                    end

                BLANK:
                    // code 0 must raise wake
                    if (trial <= 3'd4 && !activity_sync) begin
                        trial_next      = IDLE;
                        phase_next      = 3'd0;
                        repetition_next = 3'd0;
                        trial_code_next = CODE_FAIL;
                        done_next       = 1'b1;
                        fail_next       = 1'b1;
                    end

                LISTEN:
                    // wake must be low under the final code
                    if (trial == FINAL) begin
                        trial_next = IDLE;
                        phase_next = 3'd0;
                        done_next  = 1'b1;
                        if (activity_sync) begin
                            trial_code_next = CODE_FAIL;
                            fail_next       = 1'b1;
                        end
                    end

                default: ;
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase      <= 3'd0;
            repetition <= 3'd0;
            trial      <= IDLE;
            trial_code <= CODE_RESET;
            settled    <= 1'b0;
            done_held  <= 1'b0;
            fail_held  <= 1'b0;
        end else begin
            phase      <= phase_next;
            repetition <= repetition_next;
            trial      <= trial_next;
            trial_code <= trial_code_next;
            settled    <= settled_next;
            done_held  <= done_next;
            fail_held  <= fail_next;
        end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    // The approach code three below the trial is taken from the next state,
    // because the verdict on the last window arrives in the same clock.
    function automatic logic [4:0] approach(input logic [4:0] target);
        return (target < 5'd3) ? 5'd0 : target - 5'd3;
    endfunction

    always_comb
        if (trial == IDLE)
            code = trial_code;
        else if (phase == PRESET)
            code = 5'd0;
        else if (phase == APPROACH && trial_next <= 3'd4)
            code = approach(trial_code_next);
        else if (phase == APPROACH)
            code = trial_code_next;
        else
            code = trial_code;

    assign done = done_held && settled;
    assign fail = fail_held;

endmodule
