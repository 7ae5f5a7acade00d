// ------------------------------------------------------------------ //
// phekey_seq.sv  Enable, settle timer, row scan and serial output     //
// ------------------------------------------------------------------ //

`timescale 1ns/1ps

module phekey_seq (
    input  logic        RST_N,
    input  logic        START,
    input  logic        CLK_SETTLE,
    input  logic [11:0] SETTLE_COUNT,
    input  logic [3:0]  SETTLE_SCALE,
    output logic        READY,
    input  logic        CLK_READ,
    output logic        SDO,
    output logic        SDO_VALID,
    output logic        DONE,
    output logic        EN_ARRAY,
    output logic        EN_READ,
    output logic [15:0] ROW,
    output logic [15:0] ROWPWR,
    output logic        ROWREF,
    output logic        ROWPWRREF,
    output logic        READ,
    input  logic [15:0] Q
);

    // ---------------------------------------------------------------- //
    // START capture                                                    //
    // ---------------------------------------------------------------- //

    // START clocks these flops itself, so a pulse far shorter than a
    // CLK_SETTLE period is kept. start_request stays set until the settle
    // domain has taken it, so two STARTs between settle edges give one run.
    logic        start_request;
    logic        request_clear_n;
    logic [11:0] count_at_start;
    logic [3:0]  scale_at_start;

    always_ff @(posedge START or negedge request_clear_n) begin
        if (!request_clear_n) start_request <= 1'b0;
        else                  start_request <= 1'b1;
    end

    always_ff @(posedge START or negedge RST_N) begin
        if (!RST_N) begin
            count_at_start <= '0;
            scale_at_start <= '0;
        end else begin
            count_at_start <= SETTLE_COUNT;
            scale_at_start <= SETTLE_SCALE;
        end
    end

    // ---------------------------------------------------------------- //
    // Settle domain                                                    //
    // ---------------------------------------------------------------- //

    logic [1:0]  settle_reset_sync;
    logic        settle_reset_n;

    always_ff @(posedge CLK_SETTLE or negedge RST_N) begin
        if (!RST_N) settle_reset_sync <= 2'b00;
        else        settle_reset_sync <= {settle_reset_sync[0], 1'b1};
    end

    assign settle_reset_n = settle_reset_sync[1];

    logic [1:0]  start_sync;
    logic        start_seen;
    logic        start_event;
    logic        start_pending;
    logic        armed;
    logic        settling;
    logic [26:0] window;
    logic [26:0] window_length;

    assign start_event   = start_sync[1] & ~start_seen;
    assign window_length = {15'd0, count_at_start} << scale_at_start;

    // The request is cleared from a flop once it has crossed, and a START
    // that comes while the clear is held merges into the run just begun.
    // start_pending masks DONE from the START edge until one period after
    // READY has cleared done_flag, without a gap, because start_sync[1]
    // rises before it clears the request.
    assign request_clear_n = RST_N & ~start_sync[1];
    assign start_pending   = start_request | start_sync[1];

    // armed clears on RST_N itself, ahead of done_flag, so that
    // EN_ARRAY = armed & ~DONE cannot pulse high while reset spreads.
    // Its release needs no synchronizer because start_event stays low
    // until settle_reset_n is released.
    always_ff @(posedge CLK_SETTLE or negedge RST_N) begin
        if (!RST_N)           armed <= 1'b0;
        else if (start_event) armed <= 1'b1;
    end

    always_ff @(posedge CLK_SETTLE or negedge settle_reset_n) begin
        if (!settle_reset_n) begin
            start_sync <= 2'b00;
            start_seen <= 1'b0;
            settling   <= 1'b0;
            window     <= '0;
            READY      <= 1'b0;
        end else begin
            start_sync <= {start_sync[0], start_request};
            start_seen <= start_sync[1];

            // a START while busy restarts the window
            if (start_event) begin
                settling <= 1'b1;
                window   <= window_length;
                READY    <= 1'b0;
            end else if (settling) begin
                if (window <= 27'd1) begin
                    settling <= 1'b0;
                    READY    <= 1'b1;
                end else begin
                    window <= window - 27'd1;
                end
            end
        end
    end

    // ---------------------------------------------------------------- //
    // Read domain                                                      //
    // ---------------------------------------------------------------- //

    // The read domain is held in reset while READY is low. The reset is
    // asserted without CLK_READ, so a new START clears DONE and aborts a
    // read even with CLK_READ stopped, and each rise of READY releases
    // exactly one read.
    logic        run_reset_in_n;
    logic [1:0]  run_reset_sync;
    logic        run_reset_n;

    assign run_reset_in_n = RST_N & READY;

    always_ff @(posedge CLK_READ or negedge run_reset_in_n) begin
        if (!run_reset_in_n) run_reset_sync <= 2'b00;
        else                 run_reset_sync <= {run_reset_sync[0], 1'b1};
    end

    assign run_reset_n = run_reset_sync[1];

    logic        started;
    logic        waking;
    logic [1:0]  wake;
    logic        active;
    logic [8:0]  tick;
    logic        done_flag;
    logic [15:0] shift;
    logic        in_rows;
    logic        row_start;
    logic [3:0]  row_index;
    logic [15:0] row_select;

    assign in_rows    = active & ~tick[8];
    assign row_start  = in_rows & (tick[3:0] == 4'd0);
    assign row_index  = tick[7:4];
    assign row_select = 16'd1 << row_index;

    // EN_READ powers the read periphery from the first edge after READY.
    // Row r is selected in the middle of tick 16r, powered through tick
    // 16r+1 and loaded at the edge that ends it.
    always_ff @(posedge CLK_READ or negedge run_reset_n) begin
        if (!run_reset_n) begin
            started   <= 1'b0;
            waking    <= 1'b0;
            wake      <= '0;
            active    <= 1'b0;
            tick      <= '0;
            done_flag <= 1'b0;
            EN_READ   <= 1'b0;
            ROWPWR    <= '0;
            ROWPWRREF <= 1'b0;
            shift     <= '0;
            SDO_VALID <= 1'b0;
        end else begin
            if (!started) begin
                started <= 1'b1;
                waking  <= 1'b1;
                EN_READ <= 1'b1;
            end else if (waking) begin
                wake <= wake + 2'd1;
                if (wake == 2'd3) begin
                    waking <= 1'b0;
                    active <= 1'b1;
                    tick   <= '0;
                end
            end else if (active) begin
                tick <= tick + 9'd1;
                if (tick == 9'd257) begin
                    active    <= 1'b0;
                    done_flag <= 1'b1;
                    EN_READ   <= 1'b0;
                end
            end

            ROWPWR    <= row_start ? row_select : 16'd0;
            ROWPWRREF <= row_start;

            // column 0 leaves first
            if (in_rows && tick[3:0] == 4'd1) begin
                shift     <= Q;
                SDO_VALID <= 1'b1;
            end else begin
                shift <= {1'b0, shift[15:1]};
                if (tick == 9'd257) SDO_VALID <= 1'b0;
            end
        end
    end

    assign SDO = shift[0];

    // The enables that are ANDed with CLK_READ change on the falling edge,
    // so the word lines and the sense timing have no glitch.
    always_ff @(negedge CLK_READ or negedge run_reset_n) begin
        if (!run_reset_n) begin
            ROW    <= '0;
            ROWREF <= 1'b0;
            READ   <= 1'b0;
        end else begin
            ROW    <= row_start ? row_select : 16'd0;
            ROWREF <= row_start;
            READ   <= row_start;
        end
    end

    // ---------------------------------------------------------------- //
    // Status                                                           //
    // ---------------------------------------------------------------- //

    assign DONE     = done_flag & ~start_pending;
    assign EN_ARRAY = armed & ~DONE;

endmodule
