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
    localparam logic [4:0] MARGIN     = 5'd2;

    // modes
    localparam logic [1:0] IDLE       = 2'b00;
    localparam logic [1:0] START      = 2'b01;
    localparam logic [1:0] FINAL      = 2'b10;
    localparam logic [1:0] SEARCH     = 2'b11;

    // phases of one repeat of 8 clocks, listening while phase[2] is high
    localparam logic [2:0] PRESET     = 3'd0;     // and 1
    localparam logic [2:0] VERDICT    = 3'd1;
    localparam logic [2:0] APPROACH   = 3'd2;
    localparam logic [2:0] BLANK      = 3'd3;
    localparam logic [2:0] LAST       = 3'd7;

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    logic       en_meta, en_sync;
    logic       cal_meta, cal_sync, cal_last;
    logic       activity_meta, activity_sync;
    logic       rose, fell;

    // count holds the repeat in its upper five bits and the phase below them.
    // While idle it is the settle count, which stops at 8.
    logic [1:0] mode,       mode_next;
    logic [7:0] count,      count_next;
    logic [4:0] trial_code, trial_code_next;
    logic       done_held,  done_next;
    logic       fail_held,  fail_next;

    wire [2:0] phase      = count[2:0];
    wire [4:0] repetition = count[7:3];
    wire       idle       = (mode == IDLE);
    wire       settled    = count[3] || !idle;

    // -------------------------------------------------------------------------
    // Clock gate
    // -------------------------------------------------------------------------

    // Every flip-flop runs from the gated clock, so the clock stops while the
    // block waits with a result or sleeps. It runs while an input differs
    // from its synchronised copy, during the settle count and its clear, and
    // through a search. It also runs through reset, so that a reset held
    // from power-up, which shows simulators no falling edge, still clears
    // every flip-flop.
    wire en_moved  = (en  | en_meta  | en_sync)
                   & !(en  & en_meta  & en_sync);
    wire cal_moved = (cal | cal_meta | cal_sync | cal_last)
                   & !(cal & cal_meta & cal_sync & cal_last);
    wire settling  = (en_sync != count[3]) || (!en_sync && count[2:0] != 3'd0);
    wire running   = !idle || settling || en_moved || cal_moved || !rst_n;

    // The latch opens while clk is low, so the gated clock cannot glitch on
    // the asynchronous terms of running. An en or cal edge within a few ps of
    // a rising clk edge can leave the latch unresolved as it closes. It
    // settles within about a ns of the 15 us high phase, so that clock edge is
    // late or missed. A missed edge repeats one clock later, because the
    // input still differs from its copy, and the late one finds every data
    // input long settled. The input itself is caught by its synchroniser.
    logic sequence_clk;

`ifdef SYNTHESIS
    // The flow maps this to the library's latch clock gate, which keeps the
    // placer from cloning an inverter for every flip-flop.
    OPENROAD_CLKGATE clock_gate (
        .CK  (clk),
        .E   (running),
        .GCK (sequence_clk)
    );
`else
    logic gate_open;

    always_latch
        if (!clk) gate_open = running;

    assign sequence_clk = clk & gate_open;
`endif

    // -------------------------------------------------------------------------
    // Edge capture and synchronisers
    // -------------------------------------------------------------------------

    // The capture flip-flops are held clear outside the listening phases, so
    // a pulse of wake shorter than a clock still marks the window. The clear
    // comes straight from a flip-flop, because a glitch there would clear a
    // captured edge.
    wire listening = count[2];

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

    always_ff @(posedge sequence_clk or negedge rst_n)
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
    // Successive approximation
    // -------------------------------------------------------------------------

    // The lowest set bit of the trial code is the bit under trial, since the
    // bits below it are clear. A quiet trial clears it, and either way the
    // next bit down is set.
    logic [4:0] lowest;
    logic [4:0] judged;
    logic [4:0] final_code;
    logic       last_trial;
    logic       out_of_range;

    always_comb begin
        lowest = trial_code & ~{trial_code[3:0] | {trial_code[2:0], 1'b0}
                                                | {trial_code[1:0], 2'b0}
                                                | {trial_code[0],   3'b0}, 1'b0};

        judged       = trial_code ^ (lowest >> 1) ^ (activity_sync ? 5'd0 : lowest);
        last_trial   = trial_code[0];

        // After the last trial judged is the largest code that is not quiet,
        // and the carry marks a final code above 31. A lowest quiet code of
        // 30 or 31 fails, because its final code would lack the margin.
        {out_of_range, final_code} = {1'b0, trial_code[4:1], activity_sync}
                                   + {1'b0, MARGIN} + 6'd1;
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    // activity_sync lags wake by two clocks, so each check reads the end of an
    // earlier phase: at VERDICT the last window, at BLANK the preset and, in
    // FINAL, at LAST the fourth clock of the final code.
    wire accept = settled && en_sync && cal_sync && !cal_last;

    always_comb begin
        mode_next       = mode;
        count_next      = count + {7'd0, !(idle && count[3])};
        trial_code_next = trial_code;
        done_next       = done_held;
        fail_next       = fail_held;

        if (!en_sync) begin
            // sleep or abort
            mode_next  = IDLE;
            count_next = 8'd0;
            if (fail_held) done_next = 1'b0;
            if (!idle)     trial_code_next = CODE_RESET;

        end else if (accept) begin
            // start
            mode_next       = START;
            count_next      = 8'd0;
            trial_code_next = CODE_RESET;
            done_next       = 1'b0;
            fail_next       = 1'b0;

        end else if (idle) begin
            // settle count, held at 8 by its step

        end else if (phase == VERDICT && mode == START) begin
            mode_next = SEARCH;

        end else if (phase == VERDICT && mode == SEARCH) begin
            // Stop at the first loud repeat, or once the repeat count has
            // wrapped to 0 after the 32nd window of the trial.
            if (activity_sync || repetition == 5'd0) begin
                count_next[7:3] = 5'd0;
                if (!last_trial) begin
                    trial_code_next = judged;
                end else if (out_of_range) begin
                    mode_next = IDLE;
                    done_next = 1'b1;
                    fail_next = 1'b1;
                end else begin
                    mode_next       = FINAL;
                    trial_code_next = final_code;
                end
            end

        end else if (phase == BLANK && mode == SEARCH && !activity_sync) begin
            // code 0 must raise wake
            count_next[7:3] = 5'd0;
            mode_next       = IDLE;
            done_next       = 1'b1;
            fail_next       = 1'b1;

        end else if (phase == LAST && mode == FINAL) begin
            // wake must be low under the final code
            mode_next       = IDLE;
            done_next       = 1'b1;
            fail_next       = activity_sync;
        end
    end

    always_ff @(posedge sequence_clk or negedge rst_n)
        if (!rst_n) begin
            mode       <= IDLE;
            count      <= 8'd0;
            trial_code <= CODE_RESET;
            done_held  <= 1'b0;
            fail_held  <= 1'b0;
        end else begin
            mode       <= mode_next;
            count      <= count_next;
            trial_code <= trial_code_next;
            done_held  <= done_next;
            fail_held  <= fail_next;
        end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    // The approach code three below the trial keeps the step from code 0
    // from overshooting the trial level.
    wire       presetting = mode[0] && (phase == PRESET || phase == VERDICT);
    wire       approach   = (mode == SEARCH) && (phase == APPROACH);
    wire [4:0] approach_code = (trial_code < 5'd3) ? 5'd0 : trial_code - 5'd3;

    always_comb
        if (presetting)    code = 5'd0;
        else if (approach) code = approach_code;
        else               code = trial_code | {5{fail_held}};

    assign done = done_held && count[3];
    assign fail = fail_held && count[3];

endmodule
