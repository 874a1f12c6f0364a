// =============================================================================
// logic_bench.sv  threshold_search against the chain model
// =============================================================================

`timescale 1ns / 1ps

module logic_bench;

    import model_parameters::*;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real CLOCK_NS       = 30517.578125;    // 32.768 kHz
    localparam int  SETTLE_CLOCKS  = 8;
    localparam int  SEARCH_LIMIT   = 1500;            // clocks, longest search is 1291
    localparam int  AVERAGE_CLOCKS = 32;
    localparam real CARRIER_MV     = 40.0;
    localparam real RELEASE_LOW    = 3.0;             // mV above the RF-off level
    localparam real RELEASE_HIGH   = 4.5;
    localparam int  FINAL_TO_DONE  = 6;               // clocks from the final code
    localparam int  PRESET_TO_DONE = 8;               // clocks from the last preset

    // -------------------------------------------------------------------------
    // Device and model
    // -------------------------------------------------------------------------

    logic       clk   = 1'b0;
    logic       tick  = 1'b0;
    logic       rst_n = 1'b0;
    logic       en    = 1'b0;
    logic       cal   = 1'b0;
    logic       wake;
    logic [4:0] code;
    logic       done;
    logic       fail;
    real        carrier_mv    = 0.0;
    real        interferer_mv = 0.0;
    real        output_mv;

    threshold_search dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .cal   (cal),
        .wake  (wake),
        .code  (code),
        .done  (done),
        .fail  (fail)
    );

    saswur_chain chain (
        .tick          (tick),
        .enable        (en),
        .code          (code),
        .carrier_mv    (carrier_mv),
        .interferer_mv (interferer_mv),
        .wake          (wake),
        .output_mv     (output_mv)
    );

    real step_ns;

    initial begin
        step_ns = lookup("time_step_ns");
        forever begin
            #(step_ns / 2.0) tick = 1'b1;
            #(step_ns / 2.0) tick = 1'b0;
        end
    end

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Records
    // -------------------------------------------------------------------------

    int  clocks      = 0;
    int  failures    = 0;
    int  zero_clocks = 0;
    real output_sum  = 0.0;
    int  output_count = 0;

    always @(posedge clk) begin
        clocks++;
        if (code == 5'd0) zero_clocks++;
    end

    always @(posedge tick) begin
        output_sum   += output_mv;
        output_count += 1;
    end

    // The code settles within the clock it changes in, so the monitor reads
    // it half a microsecond after the edge, before any input moves.
    int         preset_clock = 0;
    int         final_clock  = 0;
    int         done_clock   = 0;
    logic [4:0] code_before  = 5'd16;
    logic       done_before  = 1'b0;

    always @(posedge clk) begin
        #500;
        if (code == 5'd0 && code_before != 5'd0) preset_clock = clocks;
        if (code != 5'd0 && code_before == 5'd0) final_clock  = clocks;
        if (done === 1'b1 && done_before !== 1'b1) done_clock = clocks;
        code_before = code;
        done_before = done;
    end

    task automatic failure(input string text);
        failures++;
        $display("failure %s at clock %0d", text, clocks);
    endtask

    task automatic figure_int(input string name, input int value);
        $display("figure %s %0d", name, value);
    endtask

    task automatic figure_real(input string name, input real value);
        $display("figure %s %.3f", name, value);
    endtask

    // Inputs change 1 us after a rising clock edge, as from an MCU port.
    task automatic wait_clocks(input int count);
        repeat (count) @(posedge clk);
        #1000;
    endtask

    task automatic expect_outputs(input string where, input logic done_want,
                                  input logic fail_want);
        if (done !== done_want || fail !== fail_want)
            failure($sformatf("%s: done %b fail %b, expected %b %b",
                              where, done, fail, done_want, fail_want));
    endtask

    // -------------------------------------------------------------------------
    // Model levels
    // -------------------------------------------------------------------------

    // The bench runs at the parameters' own temperature, so each code's level
    // is the table entry plus the offset.
    function automatic real level_mv(input int value);
        return lookup($sformatf("dac_mv_%0d", value)) + lookup("offset_mv");
    endfunction

    function automatic int model_lowest_quiet();
        for (int c = 0; c < 32; c++)
            if (level_mv(c) < lookup("release_mv")) return c;
        return 32;
    endfunction

    // -------------------------------------------------------------------------
    // Sequences
    // -------------------------------------------------------------------------

    task automatic power_up();
        rst_n = 1'b0;
        en    = 1'b0;
        cal   = 1'b0;
        wait_clocks(2);
        expect_outputs("reset", 1'b0, 1'b0);
        if (code !== 5'd16) failure($sformatf("reset code %0d, expected 16", code));
        rst_n = 1'b1;
        wait_clocks(2);
    endtask

    // cal pulse of two clocks, start is the clock it rose in
    task automatic pulse_cal(output int start);
        start = clocks;
        cal   = 1'b1;
        wait_clocks(2);
        cal   = 1'b0;
    endtask

    task automatic enable_and_calibrate(input int delay, output int start);
        en = 1'b1;
        wait_clocks(delay);
        pulse_cal(start);
    endtask

    // clocks from the rise of cal to done
    task automatic wait_done(input int start, output int search_clocks);
        while (done !== 1'b1 && clocks - start < SEARCH_LIMIT) wait_clocks(1);
        search_clocks = clocks - start;
        if (done !== 1'b1) failure("search did not finish");
    endtask

    // done must rise a fixed count of clocks after the final code, or after
    // the preset that ends the search without one.
    task automatic check_done_clock(input string name, input logic after_final);
        int taken;
        int want;
        taken = done_clock - (after_final ? final_clock : preset_clock);
        want  = after_final ? FINAL_TO_DONE : PRESET_TO_DONE;
        figure_int({"done_clocks_", name}, taken);
        if (taken != want)
            failure($sformatf("%s: done %0d clocks after the %s, expected %0d", name, taken,
                              after_final ? "final code" : "last preset", want));
    endtask

    task automatic check_found(input string name, input int search_clocks);
        int  lowest;
        real rf_off_mv;
        real above_mv;

        lowest = model_lowest_quiet();

        output_sum   = 0.0;
        output_count = 0;
        wait_clocks(AVERAGE_CLOCKS);
        rf_off_mv = output_sum / output_count;
        above_mv  = lookup("release_mv") - rf_off_mv;

        figure_int ({"lowest_quiet_code_", name}, lowest);
        figure_int ({"found_code_",        name}, int'(code));
        figure_int ({"search_clocks_",     name}, search_clocks);
        figure_real({"release_above_mv_",  name}, above_mv);

        expect_outputs({name, " found"}, 1'b1, 1'b0);
        check_done_clock(name, 1'b1);
        if (int'(code) != lowest + 2)
            failure($sformatf("%s: code %0d, lowest quiet %0d plus two is %0d",
                              name, code, lowest, lowest + 2));
        if (above_mv < RELEASE_LOW || above_mv > RELEASE_HIGH)
            failure($sformatf("%s: release %.3f mV above the RF-off level", name, above_mv));
    endtask

    task automatic check_failed(input string name, input int search_clocks,
                                input logic after_final);
        figure_int({"lowest_quiet_code_", name}, model_lowest_quiet());
        figure_int({"found_code_",        name}, int'(code));
        figure_int({"search_clocks_",     name}, search_clocks);
        expect_outputs({name, " failed"}, 1'b1, 1'b1);
        check_done_clock(name, after_final);
        if (code !== 5'd31) failure($sformatf("%s: code %0d on fail, expected 31", name, code));
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------

    // Search at the earliest cal, after a cal one clock too early that must
    // be ignored, then done cleared by a new cal, then sleep and wake-up.
    task automatic case_typical(input string name);
        int search_clocks;
        int found;
        int zero_before;
        int start;

        power_up();
        enable_and_calibrate(SETTLE_CLOCKS - 1, start);
        zero_before = zero_clocks;
        wait_clocks(10);
        if (zero_clocks != zero_before) failure("cal before the settle count started a search");
        expect_outputs("early cal", 1'b0, 1'b0);
        en = 1'b0;
        wait_clocks(4);

        enable_and_calibrate(SETTLE_CLOCKS, start);
        wait_done(start, search_clocks);
        check_found(name, search_clocks);

        // new cal clears done
        pulse_cal(start);
        wait_clocks(1);
        expect_outputs("done after a new cal", 1'b0, 1'b0);
        wait_done(start, search_clocks);
        figure_int({"repeat_code_", name}, int'(code));
        expect_outputs("repeated search", 1'b1, 1'b0);

        // sleep keeps the code, done returns after the settle count
        found = int'(code);
        en    = 1'b0;
        wait_clocks(4);
        expect_outputs("sleep", 1'b0, 1'b0);
        if (int'(code) != found) failure($sformatf("sleep moved the code to %0d", code));
        wait_clocks(20);
        zero_before = zero_clocks;
        en = 1'b1;
        wait_clocks(SETTLE_CLOCKS + 1);
        expect_outputs("settle count after sleep", 1'b0, 1'b0);
        wait_clocks(2);
        expect_outputs("after sleep", 1'b1, 1'b0);
        if (int'(code) != found) failure($sformatf("wake-up moved the code to %0d", code));
        if (zero_clocks != zero_before) failure("wake-up started a search");
    endtask

    task automatic case_single(input string name);
        int search_clocks;
        int start;
        power_up();
        enable_and_calibrate(SETTLE_CLOCKS, start);
        wait_done(start, search_clocks);
        check_found(name, search_clocks);
    endtask

    task automatic case_fail(input string name);
        int search_clocks;
        int start;
        power_up();
        enable_and_calibrate(SETTLE_CLOCKS, start);
        wait_done(start, search_clocks);
        check_failed(name, search_clocks, 1'b0);
    endtask

    // A cal one clock after fail rises must start a second search.
    task automatic case_fail_repeat(input string name);
        int search_clocks;
        int first_clocks;
        int start;
        power_up();
        enable_and_calibrate(SETTLE_CLOCKS, start);
        while (fail !== 1'b1 && clocks - start < SEARCH_LIMIT) wait_clocks(1);
        first_clocks = clocks - start;
        expect_outputs("rise of fail", 1'b1, 1'b1);

        wait_clocks(1);
        pulse_cal(start);
        wait_clocks(1);
        expect_outputs("fail after a new cal", 1'b0, 1'b0);
        wait_done(start, search_clocks);
        check_failed(name, search_clocks, 1'b0);
        if (search_clocks != first_clocks)
            failure($sformatf("%s: %0d clocks, first search %0d", name, search_clocks, first_clocks));
    endtask

    // The model runs without noise here, so the second search retraces the
    // first and RF can be switched on exactly as the final code is applied.
    task automatic case_final_wake(input string name);
        int search_clocks;
        int first_clocks;
        int start;
        power_up();
        enable_and_calibrate(SETTLE_CLOCKS, start);
        wait_done(start, first_clocks);
        expect_outputs("first search", 1'b1, 1'b0);

        pulse_cal(start);
        wait_clocks(first_clocks - 5);
        carrier_mv = CARRIER_MV;
        wait_done(start, search_clocks);
        carrier_mv = 0.0;
        check_failed(name, search_clocks, 1'b1);
        if (search_clocks != first_clocks)
            failure($sformatf("%s: %0d clocks, first search %0d", name, search_clocks, first_clocks));
    endtask

    // -------------------------------------------------------------------------
    // Run
    // -------------------------------------------------------------------------

    initial begin
        string name;
        string kind;
        if (!$value$plusargs("case=%s", name)) $fatal(1, "bench: no +case=NAME");
        if (!$value$plusargs("kind=%s", kind)) $fatal(1, "bench: no +kind=KIND");

        #(CLOCK_NS * 0.25);
        case (kind)
            "typical":     case_typical(name);
            "single":      case_single(name);
            "fail":        case_fail(name);
            "fail_repeat": case_fail_repeat(name);
            "final_wake":  case_final_wake(name);
            default:       $fatal(1, "bench: unknown kind %s", kind);
        endcase

        $display("figure failures_%s %0d", name, failures);
        $display("end %s", name);
        $finish;
    end

endmodule
