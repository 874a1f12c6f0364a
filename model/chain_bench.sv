// =============================================================================
// chain_bench.sv  stimulus player and recorder around the chain model
// =============================================================================

`timescale 1ns / 1ps

module chain_bench;

    import model_parameters::*;

    localparam integer ROWS     = 65536;
    localparam real    CLOCK_NS = 30517.578125;    // 32.768 kHz

    logic       tick;
    logic       enable;
    logic [4:0] code;
    logic [4:0] applied;
    logic       clk;
    logic       rst_n;
    logic       cal;
    logic [4:0] search_code;
    logic       done;
    logic       fail;
    logic       searching;
    logic       last_done;
    real        search_us;
    real        carrier_mv;
    real        interferer_mv;
    logic       wake;
    real        output_mv;

    real    row_time   [0:ROWS-1];
    real    row_carrier[0:ROWS-1];
    real    row_other  [0:ROWS-1];
    integer row_code   [0:ROWS-1];
    integer row_enable [0:ROWS-1];
    integer rows;
    integer row;

    real    step_ns;
    real    stop_us;
    real    now_us;
    integer trace_every;
    integer trace_file;
    integer edge_file;
    integer steps;
    logic   last_wake;

    // -------------------------------------------------------------------------
    // Chip: threshold search beside the chain
    // -------------------------------------------------------------------------

    // Once cal has been raised the search owns the code, and the stimulus
    // rows keep only the RF and the enable.
    assign applied = searching ? search_code : code;

    threshold_search search (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (enable),
        .cal   (cal),
        .wake  (wake),
        .code  (search_code),
        .done  (done),
        .fail  (fail)
    );

    saswur_chain chain (
        .tick          (tick),
        .enable        (enable),
        .code          (applied),
        .carrier_mv    (carrier_mv),
        .interferer_mv (interferer_mv),
        .wake          (wake),
        .output_mv     (output_mv)
    );

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // Each row holds from its time until the next: time_us carrier_mv
    // interferer_mv code enable.
    task automatic read_stimulus;
        string  path;
        string  line;
        integer file;
        integer count;
        real    t, a, b;
        integer c, e;
        if (!$value$plusargs("stimulus=%s", path))
            $fatal(1, "bench: no +stimulus=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "bench: cannot open %s", path);
        rows = 0;
        while (!$feof(file)) begin
            line  = "";
            count = $fgets(line, file);
            if (count > 0 && line.substr(0, 0) != "#") begin
                if ($sscanf(line, "%f %f %f %d %d", t, a, b, c, e) == 5) begin
                    if (rows >= ROWS)
                        $fatal(1, "bench: %s holds more than %0d rows", path, ROWS);
                    row_time[rows]    = t;
                    row_carrier[rows] = a;
                    row_other[rows]   = b;
                    row_code[rows]    = c;
                    row_enable[rows]  = e;
                    rows = rows + 1;
                end else if (line.len() > 1)
                    $fatal(1, "bench: unread stimulus line %s", line);
            end
        end
        $fclose(file);
        if (rows == 0)
            $fatal(1, "bench: %s holds no rows", path);
    endtask

    initial begin
        string path;
        read_stimulus();
        step_ns = lookup("time_step_ns");
        if (!$value$plusargs("stop_us=%f", stop_us))
            $fatal(1, "bench: no +stop_us=TIME");
        if (!$value$plusargs("trace_every=%d", trace_every))
            trace_every = 0;
        trace_file = 0;
        if (trace_every > 0) begin
            if (!$value$plusargs("trace=%s", path))
                $fatal(1, "bench: no +trace=PATH");
            trace_file = $fopen(path, "w");
        end
        if (!$value$plusargs("edges=%s", path))
            $fatal(1, "bench: no +edges=PATH");
        edge_file = $fopen(path, "w");

        row           = 0;
        steps         = 0;
        tick          = 1'b0;
        enable        = 1'b0;
        code          = 5'd16;
        carrier_mv    = 0.0;
        interferer_mv = 0.0;
        last_wake     = 1'b0;
        clk           = 1'b0;
        rst_n         = 1'b0;
        cal           = 1'b0;
        searching     = 1'b0;
        last_done     = 1'b0;
    end

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // reset, then a cal pulse of two clocks at +search_us=TIME
    initial begin
        #1000 rst_n = 1'b1;
        if ($value$plusargs("search_us=%f", search_us)) begin
            #(search_us * 1.0e3 - 1000.0);
            @(negedge clk);
            searching = 1'b1;
            cal       = 1'b1;
            repeat (2) @(negedge clk);
            cal       = 1'b0;
        end
    end

    always @(posedge clk) begin
        if (searching && done && !last_done)
            $display("bench: search done code %0d fail %0d at %.3f us", search_code, fail, $realtime * 1.0e-3);
        last_done <= done;
    end

    // -------------------------------------------------------------------------
    // Model time
    // -------------------------------------------------------------------------

    // Inputs change half a step before the rising edge of tick.
    initial begin
        #1;
        forever begin
            now_us = steps * step_ns * 1.0e-3;
            while (row < rows && row_time[row] <= now_us + 1.0e-9) begin
                carrier_mv    = row_carrier[row];
                interferer_mv = row_other[row];
                code          = row_code[row][4:0];
                enable        = row_enable[row] != 0;
                row           = row + 1;
            end
            #(step_ns / 2.0) tick = 1'b1;
            #(step_ns / 2.0) tick = 1'b0;
            steps = steps + 1;

            if (wake !== last_wake) begin
                $fdisplay(edge_file, "%.4f %0d", now_us, wake);
                last_wake = wake;
            end
            if (trace_every > 0 && steps % trace_every == 0)
                $fdisplay(trace_file, "%.4f %.6f %0d", now_us, output_mv, wake);
            if (now_us >= stop_us) begin
                $fclose(edge_file);
                if (trace_file != 0)
                    $fclose(trace_file);
                $display("bench: %0d steps to %.3f us", steps, now_us);
                $finish;
            end
        end
    end

endmodule
