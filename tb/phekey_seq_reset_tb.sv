// ------------------------------------------------------------------ //
// phekey_seq_reset_tb.sv  Unknown outputs after reset                 //
// ------------------------------------------------------------------ //

`timescale 1ns/1ps

module phekey_seq_reset_tb;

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

    logic [40:0] outputs;
    int          unknowns;
    int          worst;

    phekey_seq dut (.*);

    assign outputs = {READY, SDO, SDO_VALID, DONE, EN_ARRAY, EN_READ, ROW, ROWPWR, ROWREF, ROWPWRREF, READ};

    // ---------------------------------------------------------------- //
    // Clocks                                                           //
    // ---------------------------------------------------------------- //

    initial begin
        CLK_SETTLE = 1'b0;
        forever #5000.0 CLK_SETTLE = ~CLK_SETTLE;
    end

    initial begin
        CLK_READ = 1'b0;
        #3.0;
        forever #10.0 CLK_READ = ~CLK_READ;
    end

    function automatic int count_unknown(input logic [40:0] value);
        int count;
        count = 0;
        for (int i = 0; i < 41; i++) if (value[i] !== 1'b0 && value[i] !== 1'b1) count++;
        return count;
    endfunction

    // ---------------------------------------------------------------- //
    // Sequence                                                         //
    // ---------------------------------------------------------------- //

    // Inputs other than RST_N and the clocks stay quiet and known, so
    // that an unknown output can only come from a flop left out of reset.
    initial begin
        START        = 1'b0;
        SETTLE_COUNT = 12'd1;
        SETTLE_SCALE = 4'd0;
        Q            = 16'h0000;
        RST_N        = 1'b1;
        worst        = 0;
        #100.0;
        RST_N = 1'b0;

        // every output known within 1 ns of RST_N, before any clock edge
        #1.0;
        unknowns = count_unknown(outputs);
        if (unknowns > worst) worst = unknowns;
        #24999.0;
        RST_N = 1'b1;

        // outputs sampled on both clocks for ten settle periods
        repeat (10) begin
            @(negedge CLK_SETTLE);
            unknowns = count_unknown(outputs);
            if (unknowns > worst) worst = unknowns;
            @(negedge CLK_READ);
            unknowns = count_unknown(outputs);
            if (unknowns > worst) worst = unknowns;
        end

        // one short run after reset, every output known on each read cycle
        START = 1'b1;
        #20.0;
        START = 1'b0;
        Q = 16'hA5C3;
        repeat (300 * 500) begin
            @(negedge CLK_READ);
            unknowns = count_unknown(outputs);
            if (unknowns > worst) worst = unknowns;
            if (DONE === 1'b1) break;
        end
        if (DONE !== 1'b1) begin
            $display("reset_unknowns = %0d", worst);
            $fatal(1, "no DONE after the run that follows reset");
        end

        $display("reset_unknowns = %0d", worst);
        $finish;
    end

endmodule
