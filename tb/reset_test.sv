// =============================================================================
// reset_test.sv  unknown outputs of threshold_search after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_test;

    // -------------------------------------------------------------------------
    // Settings
    // -------------------------------------------------------------------------

    localparam real CLOCK_NS      = 30517.578;    // 32.768 kHz
    localparam int  HELD_CLOCKS   = 40;
    localparam int  SEARCH_CLOCKS = 400;
    localparam int  TOGGLE_CLOCKS = 1500;
    localparam int  LOWEST_QUIET  = 11;

    // -------------------------------------------------------------------------
    // Device
    // -------------------------------------------------------------------------

    logic       clk   = 1'b0;
    logic       rst_n;
    logic       en    = 1'b0;
    logic       cal   = 1'b0;
    logic       wake  = 1'b0;
    logic [4:0] code;
    logic       done;
    logic       fail;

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

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int unknown_outputs = 0;
    int checks          = 0;
    int reset_errors    = 0;
    int searches_done   = 0;

    task automatic check_known(input string where);
        checks++;
        if ((^{code, done, fail}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 10)
                $display("unknown output %s at %0t ns: code %b done %b fail %b",
                         where, $time, code, done, fail);
        end
    endtask

    task automatic check_reset_values;
        if (code !== 5'd16 || done !== 1'b0 || fail !== 1'b0) begin
            reset_errors++;
            $display("reset value wrong at %0t ns: code %b done %b fail %b",
                     $time, code, done, fail);
        end
    endtask

    // every clock, half a period after the rising edge
    always @(negedge clk) check_known("in clock");

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // Own generator, so the sequence does not depend on the simulator.
    logic [31:0] state = 32'h1234_5678;

    function automatic logic [31:0] next_random(input logic [31:0] value);
        logic [31:0] x;
        x = value;
        x = x ^ (x << 13);
        x = x ^ (x >> 17);
        x = x ^ (x << 5);
        return x;
    endfunction

    task automatic wait_clocks(input int count);
        repeat (count) @(posedge clk);
        #1000;
    endtask

    task automatic apply_reset;
        #(CLOCK_NS * 0.3);
        rst_n = 1'b0;
        #10;
        check_known("in reset");
        check_reset_values;
        wait_clocks(2);
        check_known("in reset");
        check_reset_values;
        rst_n = 1'b1;
        #10;
        check_known("after reset");
        check_reset_values;
    endtask

    initial begin

        // inputs held low
        apply_reset;
        wait_clocks(HELD_CLOCKS);

        // inputs held high
        en   = 1'b1;
        cal  = 1'b1;
        wake = 1'b1;
        wait_clocks(HELD_CLOCKS);

        // reset while enabled
        apply_reset;
        wait_clocks(HELD_CLOCKS);

        // one search against a fixed threshold
        cal = 1'b0;
        wait_clocks(2);
        cal = 1'b1;
        wait_clocks(3);
        cal = 1'b0;
        fork
            begin : comparator
                forever begin
                    #1000;
                    wake = (code < LOWEST_QUIET);
                end
            end
            begin
                for (int i = 0; i < SEARCH_CLOCKS && !done; i++) wait_clocks(1);
                disable comparator;
            end
        join
        if (done === 1'b1) searches_done++;
        $display("found_code = %0d", code);

        // reset in the middle of a search
        cal = 1'b1;
        wait_clocks(3);
        cal = 1'b0;
        wait_clocks(30);
        apply_reset;

        // every input toggled, wake between clock edges too
        for (int i = 0; i < TOGGLE_CLOCKS; i++) begin
            state = next_random(state);
            en    = (state[7:0]  != 8'd0);
            cal   = (state[15:10] == 6'd0) ? ~cal : cal;
            wake  = state[16];
            #(CLOCK_NS * 0.37);
            if (state[20:19] == 2'd0) begin
                wake = ~wake;
                #(100 + state[28:24] * 10);
                wake = ~wake;
            end
            if (state[30:23] == 8'd0) begin
                rst_n = 1'b0;
                #100;
                check_known("in reset");
                rst_n = 1'b1;
            end
            @(posedge clk);
            #1000;
        end

        $display("reset_errors = %0d", reset_errors);
        $display("searches_done = %0d", searches_done);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
