// ------------------------------------------------------------------ //
// phekey_seq_tb.sv  Self-checking bench of the read sequencer         //
// ------------------------------------------------------------------ //

`timescale 1ns/1ps

module phekey_seq_tb;

    localparam real SETTLE_PERIOD = 10000.0;
    localparam real READ_PERIOD   = 20.0;
    localparam int  READ_TIMEOUT  = 300;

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

    logic        checking;
    logic        read_clock_on;
    int          failures;
    int          bit_count;
    logic        word [0:255];
    int          activity;
    real         start_time;
    real         ready_time;
    real         enable_time;

    phekey_seq dut (.*);

    array_model array (
        .CLK_READ  (CLK_READ),
        .EN_ARRAY  (EN_ARRAY),
        .EN_READ   (EN_READ),
        .ROW       (ROW),
        .ROWPWR    (ROWPWR),
        .ROWREF    (ROWREF),
        .ROWPWRREF (ROWPWRREF),
        .READ      (READ),
        .checking  (checking),
        .Q         (Q)
    );

    // ---------------------------------------------------------------- //
    // Clocks                                                           //
    // ---------------------------------------------------------------- //

    initial begin
        CLK_SETTLE = 1'b0;
        forever #(SETTLE_PERIOD / 2.0) CLK_SETTLE = ~CLK_SETTLE;
    end

    // CLK_READ stops only after a full high phase, as a clock gate would
    initial begin
        CLK_READ = 1'b0;
        #3.0;
        forever begin
            #(READ_PERIOD / 2.0);
            if (read_clock_on || CLK_READ) CLK_READ = ~CLK_READ;
        end
    end

    // ---------------------------------------------------------------- //
    // Serial capture                                                   //
    // ---------------------------------------------------------------- //

    always @(negedge CLK_READ) begin
        if (SDO_VALID === 1'b1) begin
            if (bit_count < 256) word[bit_count] = SDO;
            bit_count++;
        end
    end

    always @(ROWPWR or READ or SDO_VALID or EN_READ) begin
        if (READY !== 1'b1 && (ROWPWR !== 16'd0 || READ !== 1'b0 || SDO_VALID !== 1'b0 || EN_READ !== 1'b0))
            activity++;
    end

    always @(posedge EN_ARRAY) enable_time = $realtime;

    // ---------------------------------------------------------------- //
    // Readout monitor                                                  //
    // ---------------------------------------------------------------- //

    // Each rise of READY starts exactly one readout, and DONE rises at the
    // 265th CLK_READ edge after it, 264 cycles after the first.
    localparam int READOUT_CYCLES = 264;

    int          read_edges;
    int          enable_rises;
    int          valid_bits;

    initial begin
        read_edges   = 0;
        enable_rises = 0;
        valid_bits   = 0;
    end

    always @(posedge READY) begin
        read_edges   = 0;
        enable_rises = 0;
        valid_bits   = 0;
    end

    always @(posedge CLK_READ) if (READY === 1'b1) read_edges++;

    always @(posedge EN_READ) begin
        enable_rises++;
        if (enable_rises > 1) fail("EN_READ rose twice for one rise of READY");
    end

    always @(negedge CLK_READ) begin
        if (SDO_VALID === 1'b1) begin
            valid_bits++;
            if (valid_bits == 257) fail("more than 256 bits for one rise of READY");
        end
    end

    always @(posedge DONE) begin
        if (read_edges - 1 != READOUT_CYCLES)
            fail($sformatf("DONE %0d cycles after the first CLK_READ edge, expected %0d",
                           read_edges - 1, READOUT_CYCLES));
        if (enable_rises != 1 || valid_bits != 256)
            fail($sformatf("DONE after %0d readouts and %0d bits", enable_rises, valid_bits));
    end

    // ---------------------------------------------------------------- //
    // Tasks                                                            //
    // ---------------------------------------------------------------- //

    task automatic fail(input string what);
        failures++;
        $display("FAIL %.3f us  %s", $realtime / 1000.0, what);
    endtask

    task automatic pulse_start(input real width);
        START = 1'b1;
        start_time = $realtime;
        #(width);
        START = 1'b0;
    endtask

    task automatic wait_settle_edges(input int count);
        repeat (count) @(posedge CLK_SETTLE);
    endtask

    // READY must rise between window + 2 and window + 3 periods after START
    task automatic expect_ready(input int periods, input string label);
        real lower;
        real upper;
        lower = (periods + 2) * SETTLE_PERIOD;
        upper = (periods + 3) * SETTLE_PERIOD + 1.0;
        if (READY === 1'b1) begin
            fork
                wait (READY === 1'b0);
                #(3 * SETTLE_PERIOD + 1.0);
            join_any
            disable fork;
            if (READY !== 1'b0) fail($sformatf("%s: READY still high 3 periods after START", label));
        end
        fork
            begin
                wait (READY === 1'b1);
            end
            begin
                #(upper + SETTLE_PERIOD);
            end
        join_any
        disable fork;
        ready_time = $realtime;
        if (READY !== 1'b1)
            fail($sformatf("%s: READY never rose", label));
        else if (ready_time - start_time < lower || ready_time - start_time > upper)
            fail($sformatf("%s: READY after %.1f us, expected %.1f to %.1f us", label,
                           (ready_time - start_time) / 1000.0, lower / 1000.0, upper / 1000.0));
    endtask

    task automatic expect_word(input string label);
        int errors;
        errors = 0;
        if (bit_count != 256)
            fail($sformatf("%s: %0d bits left, expected 256", label, bit_count));
        for (int i = 0; i < 256 && i < bit_count; i++)
            if (word[i] !== array.expected_bit(i)) errors++;
        if (errors != 0)
            fail($sformatf("%s: %0d of 256 bits differ from the stored word", label, errors));
    endtask

    // read one word: CLK_READ on at READY, off after DONE
    task automatic read_word(input string label);
        bit_count = 0;
        finish_word(label);
    endtask

    // the rest of a word, where CLK_READ may already have shifted some bits
    task automatic finish_word(input string label);
        int cycles;
        read_clock_on = 1'b1;
        cycles = 0;
        while (DONE !== 1'b1 && cycles < READ_TIMEOUT) begin
            @(posedge CLK_READ);
            cycles++;
        end
        if (DONE !== 1'b1)
            fail($sformatf("%s: DONE not high %0d cycles after CLK_READ started", label, cycles));
        else if (cycles > 268)
            fail($sformatf("%s: readout took %0d cycles", label, cycles));
        @(posedge CLK_READ);
        @(negedge CLK_READ);
        read_clock_on = 1'b0;
        #(2 * READ_PERIOD);
        expect_word(label);
        if (SDO_VALID !== 1'b0) fail($sformatf("%s: SDO_VALID high after DONE", label));
        if (EN_ARRAY !== 1'b0)  fail($sformatf("%s: EN_ARRAY high after DONE", label));
        if (ROWPWR !== 16'd0 || ROW !== 16'd0 || READ !== 1'b0 || ROWREF !== 1'b0 || ROWPWRREF !== 1'b0)
            fail($sformatf("%s: row controls active after DONE", label));
        if (EN_READ !== 1'b0) fail($sformatf("%s: EN_READ high after DONE", label));
        $display("%-28s cycles = %0d  ones = %0d", label, cycles, array.ones());
    endtask

    task automatic expect_idle(input string label);
        if (EN_ARRAY !== 1'b0 || SDO_VALID !== 1'b0 || SDO !== 1'b0 || READY !== 1'b0 ||
            DONE !== 1'b0 || ROW !== 16'd0 || ROWPWR !== 16'd0 || READ !== 1'b0 ||
            EN_READ !== 1'b0 || ROWREF !== 1'b0 || ROWPWRREF !== 1'b0)
            fail($sformatf("%s: outputs not idle (EN %b EN_READ %b VALID %b SDO %b READY %b DONE %b ROW %h ROWPWR %h READ %b)",
                           label, EN_ARRAY, EN_READ, SDO_VALID, SDO, READY, DONE, ROW, ROWPWR, READ));
    endtask

    // ---------------------------------------------------------------- //
    // Sequence                                                         //
    // ---------------------------------------------------------------- //

    initial begin
        failures      = 0;
        bit_count     = 0;
        activity      = 0;
        checking      = 1'b0;
        read_clock_on = 1'b0;
        START         = 1'b0;
        SETTLE_COUNT  = 12'd3;
        SETTLE_SCALE  = 4'd1;
        RST_N         = 1'b1;
        #100.0;
        RST_N = 1'b0;
        #1.0;
        expect_idle("reset asserted");
        wait_settle_edges(2);
        #1234.0;
        RST_N = 1'b1;
        wait_settle_edges(3);
        checking = 1'b1;

        // normal run, CLK_READ running before READY
        #2000.0;
        read_clock_on = 1'b1;
        pulse_start(20.0);
        SETTLE_COUNT = 12'd4095;
        expect_ready(6, "normal run");
        if (enable_time - start_time <= 2 * SETTLE_PERIOD || enable_time - start_time > 3 * SETTLE_PERIOD + 1.0)
            fail($sformatf("EN_ARRAY rose %.1f us after START", (enable_time - start_time) / 1000.0));
        if (activity != 0) fail($sformatf("%0d row or output events before READY", activity));
        read_word("normal run");

        // second START with CLK_READ stopped, new stored word
        array.load_pattern(32'd2);
        wait_settle_edges(1);
        #1.0;
        SETTLE_COUNT = 12'd2;
        SETTLE_SCALE = 4'd0;
        pulse_start(20.0);
        #5.0;
        if (DONE !== 1'b0) fail("DONE still high 25 ns after START with CLK_READ stopped");
        wait_settle_edges(3);
        #1.0;
        if (READY !== 1'b0)  fail("READY still high 3 periods after START");
        if (EN_ARRAY !== 1'b1) fail("EN_ARRAY low 3 periods after the second START");
        expect_ready(2, "second START");
        read_word("second START");

        // zero window, START just before a CLK_SETTLE edge
        array.load_pattern(32'd3);
        SETTLE_COUNT = 12'd0;
        SETTLE_SCALE = 4'd7;
        @(posedge CLK_SETTLE);
        #(SETTLE_PERIOD - 25.0);
        pulse_start(20.0);
        expect_ready(1, "zero window");
        read_word("zero window");

        // window with a scale
        array.load_pattern(32'd4);
        SETTLE_COUNT = 12'd5;
        SETTLE_SCALE = 4'd3;
        #3333.0;
        pulse_start(20.0);
        expect_ready(40, "scaled window");
        read_word("scaled window");

        // START during the window restarts it
        array.load_pattern(32'd5);
        SETTLE_COUNT = 12'd10;
        SETTLE_SCALE = 4'd0;
        #777.0;
        pulse_start(20.0);
        wait_settle_edges(7);
        #500.0;
        pulse_start(20.0);
        expect_ready(10, "restart in window");
        read_word("restart in window");

        // START during a readout paused with CLK_READ stopped aborts it
        array.load_pattern(32'd6);
        SETTLE_COUNT = 12'd1;
        pulse_start(20.0);
        expect_ready(1, "restart in readout");
        bit_count = 0;
        read_clock_on = 1'b1;
        wait (bit_count == 100);
        read_clock_on = 1'b0;
        checking = 1'b0;
        #(2 * READ_PERIOD);
        array.load_pattern(32'd7);
        pulse_start(20.0);
        #1.0;
        if (DONE !== 1'b0) fail("DONE high during an aborted readout");
        wait_settle_edges(3);
        #1.0;
        if (SDO_VALID !== 1'b0 || ROWPWR !== 16'd0 || ROW !== 16'd0 || READ !== 1'b0 || READY !== 1'b0 ||
            EN_READ !== 1'b0)
            fail("readout not aborted 3 periods after START");
        if (EN_ARRAY !== 1'b1) fail("EN_ARRAY low after a restart");
        checking = 1'b1;
        expect_ready(1, "restart in readout");
        read_word("restart in readout");

        // START during a running readout: DONE stays low, a new word follows
        array.load_pattern(32'd10);
        pulse_start(20.0);
        expect_ready(1, "START in running readout");
        bit_count = 0;
        read_clock_on = 1'b1;
        wait (bit_count == 200);
        pulse_start(20.0);
        while (READY === 1'b1) begin
            @(posedge CLK_READ);
            if (DONE !== 1'b0) begin
                fail("DONE rose for a readout overtaken by START");
                wait (READY === 1'b0);
            end
            if (EN_ARRAY !== 1'b1) begin
                fail("EN_ARRAY fell for a readout overtaken by START");
                wait (READY === 1'b0);
            end
        end
        @(negedge CLK_READ);
        read_clock_on = 1'b0;
        array.load_pattern(32'd11);
        expect_ready(1, "START in running readout");
        read_word("START in running readout");

        // RST_N during the readout
        array.load_pattern(32'd8);
        pulse_start(20.0);
        expect_ready(1, "reset in readout");
        bit_count = 0;
        read_clock_on = 1'b1;
        wait (bit_count == 37);
        #3.0;
        checking = 1'b0;
        RST_N = 1'b0;
        #1.0;
        expect_idle("reset in readout");
        #1000.0;
        RST_N = 1'b1;
        @(negedge CLK_READ);
        read_clock_on = 1'b0;
        wait_settle_edges(3);
        checking = 1'b1;
        expect_idle("after reset in readout");

        // two runs never read, then one read with the clock started late
        pulse_start(20.0);
        expect_ready(1, "unread run 1");
        if (DONE !== 1'b0) fail("DONE high after an unread run");
        wait_settle_edges(2);
        pulse_start(20.0);
        expect_ready(1, "unread run 2");
        wait_settle_edges(2);
        array.load_pattern(32'd9);
        pulse_start(20.0);
        expect_ready(1, "read after unread runs");
        wait_settle_edges(5);
        read_word("read after unread runs");

        // window of one
        array.load_pattern(32'd12);
        SETTLE_COUNT = 12'd1;
        SETTLE_SCALE = 4'd0;
        pulse_start(20.0);
        expect_ready(1, "window of one");
        read_word("window of one");

        // CLK_READ stopped in the middle of a readout and started again
        array.load_pattern(32'd13);
        SETTLE_COUNT = 12'd2;
        pulse_start(20.0);
        expect_ready(2, "paused readout");
        bit_count = 0;
        read_clock_on = 1'b1;
        wait (bit_count == 130);
        read_clock_on = 1'b0;
        wait_settle_edges(3);
        if (DONE !== 1'b0 || READY !== 1'b1 || EN_ARRAY !== 1'b1)
            fail("paused readout: DONE, READY or EN_ARRAY changed while CLK_READ stopped");
        finish_word("paused readout");

        // two STARTs between two settle edges still give a run
        array.load_pattern(32'd14);
        SETTLE_COUNT = 12'd3;
        @(posedge CLK_SETTLE);
        #1000.0;
        pulse_start(20.0);
        #2000.0;
        pulse_start(20.0);
        #5.0;
        if (DONE !== 1'b0) fail("DONE still high after two STARTs");
        expect_ready(3, "two STARTs in one period");
        read_word("two STARTs in one period");

        // RST_N during the settle window
        SETTLE_COUNT = 12'd10;
        pulse_start(20.0);
        wait_settle_edges(6);
        #2500.0;
        checking = 1'b0;
        RST_N = 1'b0;
        #1.0;
        expect_idle("reset in window");
        #3000.0;
        RST_N = 1'b1;
        wait_settle_edges(13);
        checking = 1'b1;
        expect_idle("after reset in window");

        // a new run after reset
        array.load_pattern(32'd15);
        SETTLE_COUNT = 12'd2;
        pulse_start(20.0);
        expect_ready(2, "run after reset");
        read_word("run after reset");

        if (array.errors != 0) fail($sformatf("array model flagged %0d protocol errors", array.errors));
        if (activity != 0) fail($sformatf("%0d row or output events while READY was low", activity));
        $display("failures = %0d", failures);
        $finish;
    end

    // watchdog: a hang is a crash, not a pass
    initial begin
        #20_000_000.0;
        $display("phekey_seq_tb: time-out");
        $fatal(1, "time-out");
    end

endmodule
