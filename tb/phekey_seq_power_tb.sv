// ------------------------------------------------------------------ //
// phekey_seq_power_tb.sv  One whole run for the sequencer's power     //
// ------------------------------------------------------------------ //

`timescale 1ns/1ps

module phekey_seq_power_tb;

    localparam real SETTLE_PERIOD = 10000.0;
    localparam real READ_PERIOD   = 20.0;

    // the typical 95 % settle time of 3.2 ms in settle periods
    localparam int  WINDOW        = 320;

    logic        RST_N;
    logic        START;
    logic        CLK_SETTLE;
    logic [11:0] SETTLE_COUNT;
    logic [3:0]  SETTLE_SCALE;
    logic        READY;
    logic        CLK_READ;
    logic        SDO;
    logic        SDO_VALID;
    logic        DONE;
    logic        EN_ARRAY;
    logic        EN_READ;
    logic [15:0] ROW;
    logic [15:0] ROWPWR;
    logic        ROWREF;
    logic        ROWPWRREF;
    logic        READ;
    logic [15:0] Q;

    logic        read_clock_on;
    logic        marker;
    int          read_edges;
    real         run_begin;
    real         run_end;
    string       vcd;
    string       phase;

    phekey_seq dut (.*);

    // The netlist's unit flop delays land after the model's zero-delay
    // protocol checks, so its messages are muted here.
    array_model #(.REPORT(1'b0)) array (
        .CLK_READ  (CLK_READ),
        .EN_ARRAY  (EN_ARRAY),
        .EN_READ   (EN_READ),
        .ROW       (ROW),
        .ROWPWR    (ROWPWR),
        .ROWREF    (ROWREF),
        .ROWPWRREF (ROWPWRREF),
        .READ      (READ),
        .checking  (1'b0),
        .Q         (Q)
    );

    // ---------------------------------------------------------------- //
    // Clocks                                                           //
    // ---------------------------------------------------------------- //

    initial begin
        CLK_SETTLE = 1'b0;
        forever #(SETTLE_PERIOD / 2.0) CLK_SETTLE = ~CLK_SETTLE;
    end

    // CLK_READ runs from READY to DONE, as in the whole-circuit bench
    initial begin
        CLK_READ = 1'b0;
        #3.0;
        forever begin
            #(READ_PERIOD / 2.0);
            if (read_clock_on || CLK_READ) CLK_READ = ~CLK_READ;
        end
    end

    always @(posedge CLK_READ) read_edges++;

    // ---------------------------------------------------------------- //
    // Run                                                              //
    // ---------------------------------------------------------------- //

    // The dump spans one phase of the run: START to READY (settle), READY
    // to one period after DONE (read), or both (run). The marker toggles at
    // both ends, so that the file's time span is the phase.
    task automatic dump_from_here();
        $dumpfile(vcd);
        $dumpvars(2, dut);
        $dumpvars(0, marker);
        run_begin  = $realtime;
        read_edges = 0;
        marker     = 1'b1;
    endtask

    task automatic dump_to_here();
        run_end = $realtime;
        marker  = 1'b0;
        #0.001;
        $dumpflush;
        $display("run_begin_ns = %.3f", run_begin);
        $display("run_end_ns = %.3f", run_end);
        $display("run_ns = %.3f", run_end - run_begin);
        $display("read_edges = %0d", read_edges);
    endtask

    initial begin
        if (!$value$plusargs("vcd=%s", vcd)) $fatal(1, "no +vcd=FILE");
        if (!$value$plusargs("phase=%s", phase)) $fatal(1, "no +phase=run|settle|read");
        if (phase != "run" && phase != "settle" && phase != "read") $fatal(1, "unknown phase %s", phase);
        RST_N         = 1'b0;
        START         = 1'b0;
        marker        = 1'b0;
        read_edges    = 0;
        read_clock_on = 1'b0;
        SETTLE_COUNT  = 12'(WINDOW);
        SETTLE_SCALE  = 4'd0;
        #25000.0;
        RST_N = 1'b1;
        repeat (3) @(posedge CLK_SETTLE);
        #1000.0;

        if (phase != "read") dump_from_here();
        #1.0;
        START = 1'b1;
        #20.0;
        START = 1'b0;

        wait (READY === 1'b1);
        if (phase == "settle") begin
            dump_to_here();
            $finish;
        end
        if (phase == "read") dump_from_here();
        read_clock_on = 1'b1;
        wait (DONE === 1'b1);
        @(negedge CLK_READ);
        read_clock_on = 1'b0;
        #(READ_PERIOD);
        if (array.rows_read != 16) $fatal(1, "%0d rows read, expected 16", array.rows_read);
        dump_to_here();
        $finish;
    end

    initial begin
        #5_000_000.0;
        $fatal(1, "time-out");
    end

endmodule
