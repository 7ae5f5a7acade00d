// ------------------------------------------------------------------ //
// array_model.sv  Behavioural 16 x 16 array with protocol checks      //
// ------------------------------------------------------------------ //

`timescale 1ns/1ps

module array_model (
    input  logic        CLK_READ,
    input  logic        EN_ARRAY,
    input  logic [15:0] ROW,
    input  logic [15:0] ROWPWR,
    input  logic        READ,
    input  logic        checking,
    output logic [15:0] Q
);

    localparam real SENSE_DELAY   = 1.0;
    localparam real POWER_LEAD_MIN = 15.0;

    logic        stored [0:255];
    logic [15:0] wl;
    logic        sae;
    int          errors;
    int          rows_read;
    int          wl_row;
    real         rowpwr_rise [0:15];

    assign wl  = ROW & {16{CLK_READ}};
    assign sae = READ & ~CLK_READ;

    initial begin
        Q         = '0;
        errors    = 0;
        rows_read = 0;
        wl_row    = -1;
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
        if (errors <= 20) $display("array_model: %.3f us  %s", $realtime / 1000.0, what);
    endtask

    // ---------------------------------------------------------------- //
    // Row supply                                                       //
    // ---------------------------------------------------------------- //

    always @(ROWPWR) begin
        for (int r = 0; r < 16; r++) begin
            if (ROWPWR[r] && rowpwr_rise[r] < 0.0) rowpwr_rise[r] = $realtime;
            if (!ROWPWR[r]) rowpwr_rise[r] = -1.0;
        end
        if (checking && $countones(ROWPWR) > 1) flag("more than one row powered");
    end

    // ---------------------------------------------------------------- //
    // Masking of the clocked enables                                   //
    // ---------------------------------------------------------------- //

    always @(ROW)  if (checking && CLK_READ !== 1'b0) flag("ROW changed while CLK_READ high");
    always @(READ) if (checking && CLK_READ !== 1'b1) flag("READ changed while CLK_READ low");

    // ---------------------------------------------------------------- //
    // Word line and sense                                              //
    // ---------------------------------------------------------------- //

    always @(posedge CLK_READ) begin
        #0.001;
        wl_row = -1;
        if (wl != 16'd0) begin
            if ($countones(wl) != 1) begin
                flag("more than one word line open");
            end else begin
                for (int r = 0; r < 16; r++) if (wl[r]) wl_row = r;
                if (!READ)    flag("word line open with the precharge on");
                if (!EN_ARRAY) flag("word line open with the array disabled");
                if (!ROWPWR[wl_row] || $realtime - rowpwr_rise[wl_row] < POWER_LEAD_MIN)
                    flag($sformatf("row %0d read without a cycle of row supply", wl_row));
            end
        end
    end

    always @(posedge sae) begin
        if (wl_row < 0) begin
            if (checking) flag("SAE without a word line pulse");
            Q <= #(SENSE_DELAY) 'x;
        end else begin
            if (!ROWPWR[wl_row]) flag("row supply released before SAE");
            rows_read++;
            for (int c = 0; c < 16; c++) Q[c] <= #(SENSE_DELAY) stored[wl_row * 16 + c];
        end
    end

endmodule
