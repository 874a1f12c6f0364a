// =============================================================================
// chain_bench.sv  stimulus player and recorder around the chain model
// =============================================================================

`timescale 1ns / 1ps

module chain_bench;

    import model_parameters::*;

    localparam integer ROWS = 65536;

    logic       tick;
    logic       enable;
    logic [4:0] code;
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

    saswur_chain chain (
        .tick          (tick),
        .enable        (enable),
        .code          (code),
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
