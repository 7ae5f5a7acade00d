// ------------------------------------------------------------------ //
// array_model.sv  Behavioural 16 x 16 array with protocol checks      //
// ------------------------------------------------------------------ //

`timescale 1ns/1ps

module array_model #(
    parameter bit REPORT = 1'b1
) (
    input  logic        CLK_READ,
    input  logic        EN_ARRAY,
    input  logic        EN_READ,
    input  logic [15:0] ROW,
    input  logic [15:0] ROWPWR,
    input  logic        ROWREF,
    input  logic        ROWPWRREF,
    input  logic        READ,
    input  logic        checking,
    output logic [15:0] Q
);

    // SAE fires about 4 ns after the rising edge of the read cycle
    localparam real SENSE_DELAY = 4.0;
    localparam real PERIOD      = 20.0;
    localparam real WAKE_MIN    = 4.0 * PERIOD;

    logic        stored [0:255];
    int          errors;
    int          rows_read;
    real         rowpwr_rise [0:15];
    real         enable_rise;

    initial begin
        Q           = '0;
        errors      = 0;
        rows_read   = 0;
        enable_rise = -1.0;
        for (int r = 0; r < 16; r++) rowpwr_rise[r] = -1.0;
        load_pattern(32'd1);
    end

    // ---------------------------------------------------------------- //
    // Stored word                                                      //
    // ---------------------------------------------------------------- //

    // xorshift32, so that every simulator builds the same word
    task automatic load_pattern(input logic [31:0] seed);
        logic [31:0] state;
        state = (seed == 0) ? 32'h1 : seed;
        for (int i = 0; i < 256; i++) begin
            state = state ^ (state << 13);
            state = state ^ (state >> 17);
            state = state ^ (state << 5);
            stored[i] = state[31];
        end
    endtask

    function automatic logic expected_bit(input int index);
        return stored[index];
    endfunction

    function automatic int ones();
        int count;
        count = 0;
        for (int i = 0; i < 256; i++) count += stored[i];
        return count;
    endfunction

    task automatic flag(input string what);
        errors++;
        if (REPORT && errors <= 20) $display("array_model: %.3f us  %s", $realtime / 1000.0, what);
    endtask

    // ---------------------------------------------------------------- //
    // Read power                                                       //
    // ---------------------------------------------------------------- //

    always @(EN_READ) begin
        enable_rise = (EN_READ === 1'b1) ? $realtime : -1.0;
        if (checking && CLK_READ !== 1'b1) flag("EN_READ changed while CLK_READ low");
    end

    // ---------------------------------------------------------------- //
    // Row supply                                                       //
    // ---------------------------------------------------------------- //

    always @(ROWPWR) begin
        if (checking && CLK_READ !== 1'b1) flag("ROWPWR changed while CLK_READ low");
        for (int r = 0; r < 16; r++) begin
            if (ROWPWR[r] && rowpwr_rise[r] < 0.0) rowpwr_rise[r] = $realtime;
            if (!ROWPWR[r] && rowpwr_rise[r] >= 0.0) begin
                if (checking && $realtime - rowpwr_rise[r] > PERIOD + 0.5)
                    flag($sformatf("row %0d powered for more than one cycle", r));
                rowpwr_rise[r] = -1.0;
            end
        end
        if (checking && $countones(ROWPWR) > 1) flag("more than one row powered");
        if (checking && ROWPWR != 16'd0 && EN_READ !== 1'b1) flag("row powered with EN_READ low");
    end

    // reference enables follow the row enables, registered with them
    always @(ROW or ROWREF or ROWPWR or ROWPWRREF) begin
        #0.001;
        if (checking && ROWREF !== (ROW != 16'd0)) flag("ROWREF differs from the OR of ROW");
        if (checking && ROWPWRREF !== (ROWPWR != 16'd0)) flag("ROWPWRREF differs from the OR of ROWPWR");
    end

    // ---------------------------------------------------------------- //
    // Masking of the clocked enables                                   //
    // ---------------------------------------------------------------- //

    always @(ROW)  if (checking && CLK_READ !== 1'b0) flag("ROW changed while CLK_READ high");
    always @(READ) if (checking && CLK_READ !== 1'b0) flag("READ changed while CLK_READ high");

    // ---------------------------------------------------------------- //
    // Word line and sense                                              //
    // ---------------------------------------------------------------- //

    // G = READ and CLK_READ opens the selected word line just after the
    // rising edge, and SAE fires at the end of the pulse.
    always @(posedge CLK_READ) begin
        int row;
        #0.001;
        row = -1;
        if (READ === 1'b1) begin
            if ($countones(ROW) != 1) begin
                flag("READ without exactly one row selected");
            end else begin
                for (int r = 0; r < 16; r++) if (ROW[r]) row = r;
                if (!EN_ARRAY) flag("word line open with the array disabled");
                if (EN_READ !== 1'b1 || enable_rise < 0.0 || $realtime - enable_rise < WAKE_MIN)
                    flag($sformatf("row %0d read before the wake-up wait", row));
                if (ROWPWR !== (16'd1 << row) || rowpwr_rise[row] < $realtime - 0.5)
                    flag($sformatf("row %0d supply did not rise at the read edge", row));
                if (ROWREF !== 1'b1 || ROWPWRREF !== 1'b1) flag("reference row not selected and powered");
            end
        end else if (checking && ROW != 16'd0) begin
            flag("row selected without READ");
        end
        if (row >= 0) begin
            #(SENSE_DELAY);
            if (ROWPWR[row] !== 1'b1 || ROWPWRREF !== 1'b1) flag("row supply released before SAE");
            if (READ !== 1'b1) flag("READ fell before SAE");
            rows_read++;
            for (int c = 0; c < 16; c++) Q[c] = stored[row * 16 + c];
        end
    end

    // Q must hold until the shift register loads it at the next rising edge
    always @(Q) if (checking && CLK_READ === 1'b1 && READ !== 1'b1) flag("Q changed outside a read");

endmodule
