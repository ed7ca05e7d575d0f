// ============================================================================
// tcam_cal_tb.sv   self-checking testbench for tcam_cal
// ============================================================================

`timescale 1ns / 1ps

module tcam_cal_tb;

    localparam int  WORDS       = 16;
    localparam int  BITS        = 5;
    localparam int  TOP_CODE    = (1 << BITS) - 1;
    localparam int  MID_CODE    = 1 << (BITS - 1);
    localparam real PERIOD      = 5.0;      // ns, 200 MHz
    localparam int  DONE_EDGE   = 8;        // rising edges from release to cal_done
    localparam int  FIRST_EDGE  = 3;        // edge that launches the first counted decision
    localparam int  RANDOM_RUNS = 24;

    // ------------------------------------------------------------------------
    // device under test
    // ------------------------------------------------------------------------

    logic                   clk   = 1'b0;
    logic                   rst_n = 1'b1;
    logic [WORDS-1:0]       cmp_n = 'x;
    logic [WORDS*BITS-1:0]  trim;
    logic                   cal;
    logic                   cal_done;

    tcam_cal dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .cmp_n    (cmp_n),
        .trim     (trim),
        .cal      (cal),
        .cal_done (cal_done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // scoreboard
    // ------------------------------------------------------------------------

    int failures        = 0;
    int unknown_outputs = 0;
    int checks          = 0;
    int runs_done       = 0;
    bit monitor_on      = 1'b0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 25)
            $display("FAIL at %0.2f ns: %s", $realtime, what);
    endtask

    function automatic logic [BITS-1:0] word_code(input int word);
        return trim[BITS*word +: BITS];
    endfunction

    // ------------------------------------------------------------------------
    // latch model
    // ------------------------------------------------------------------------
    // Word i balances at code level[i]/2. Above it the ml side wins (cmp = 1),
    // below it the reference side wins, and exactly on it the latch settles
    // to tie[i]. While the model is not armed its hold stage is unknown.

    int level [WORDS];
    bit tie   [WORDS];
    bit armed = 1'b0;
    int seed  = 20240611;

    function automatic logic decide(input int word, input logic [BITS-1:0] code);
        int balance;
        if ($isunknown(code))
            return 1'bx;
        balance = 2 * int'(code) - level[word];
        if (balance > 0) return 1'b1;
        if (balance < 0) return 1'b0;
        return tie[word];
    endfunction

    // The answer is the largest code the latch does not call too high, or
    // zero where it calls every code too high. It is found by a plain scan,
    // independent of the search order.
    function automatic int expected_code(input int word);
        for (int code = TOP_CODE; code >= 0; code--)
            if (decide(word, code[BITS-1:0]) == 1'b0)
                return code;
        return 0;
    endfunction

    // Decisions land in the high phase. After calibration the hold stage
    // shows search results, modelled as random bits the logic must ignore.
    always @(posedge clk) begin
        #(PERIOD / 4);
        if (!armed)
            cmp_n = 'x;
        else if (cal === 1'b1)
            for (int word = 0; word < WORDS; word++)
                cmp_n[word] = ~decide(word, word_code(word));
        else
            cmp_n = WORDS'($random(seed));
    end

    // ------------------------------------------------------------------------
    // continuous checks
    // ------------------------------------------------------------------------
    // The sampling grid is offset from every stimulus time by at least 0.1 ns.
    // Each output is reduced on its own, because $isunknown of a joined
    // vector gave false X reports on clean outputs here in Icarus 13.

    initial begin
        #0.1;
        forever begin
            if (monitor_on) begin
                if (^trim === 1'bx || ^cal === 1'bx || ^cal_done === 1'bx)
                    unknown_outputs++;
                if (!rst_n) begin
                    for (int word = 0; word < WORDS; word++)
                        if (word_code(word) !== MID_CODE[BITS-1:0])
                            fail($sformatf("word %0d is %b in reset", word, word_code(word)));
                    if (cal !== 1'b1 || cal_done !== 1'b0)
                        fail($sformatf("cal %b cal_done %b in reset", cal, cal_done));
                end
            end
            #0.25;
        end
    end

    always @(cal, cal_done) begin
        #0.001;
        if (monitor_on && cal === 1'b1 && cal_done === 1'b1)
            fail("cal and cal_done both high");
    end

    // ------------------------------------------------------------------------
    // stimulus and edge checks
    // ------------------------------------------------------------------------

    task automatic assert_reset();
        rst_n = 1'b0;
        armed = 1'b0;
        cmp_n = 'x;
        monitor_on = 1'b1;
        #0.1;
        checks++;
        if (trim !== {WORDS{MID_CODE[BITS-1:0]}} || cal !== 1'b1 || cal_done !== 1'b0)
            fail($sformatf("reset not immediate: trim %h cal %b cal_done %b", trim, cal, cal_done));
    endtask

    // Expected word code just after a given rising edge of a run
    function automatic logic [BITS-1:0] trial_code(input int edge_count, input int final_code);
        int decided;
        int kept;
        decided = edge_count - FIRST_EDGE;
        if (decided <= 0)    return MID_CODE[BITS-1:0];
        if (decided >= BITS) return final_code[BITS-1:0];
        kept = final_code & (TOP_CODE << (BITS - decided)) & TOP_CODE;
        return (kept | (MID_CODE >> decided)) & TOP_CODE;
    endfunction

    // One run: release rst_n a given time after a rising edge, then check
    // every edge up to hold_edges past cal_done. A nonzero abort_edge
    // asserts rst_n again in the middle of the run.
    task automatic calibrate(input real release_delay, input int abort_edge, input int hold_edges);
        int    final_code [WORDS];
        int    done_seen;
        string codes;

        for (int word = 0; word < WORDS; word++)
            final_code[word] = expected_code(word);

        @(posedge clk);
        #(release_delay);
        rst_n = 1'b1;
        done_seen = 0;

        for (int edge_count = 1; edge_count <= DONE_EDGE + hold_edges; edge_count++) begin
            @(posedge clk);
            if (edge_count == FIRST_EDGE)
                armed = 1'b1;
            #(PERIOD / 10);
            checks++;

            if (cal_done === 1'b1 && done_seen == 0)
                done_seen = edge_count;
            if (cal_done !== (edge_count >= DONE_EDGE))
                fail($sformatf("edge %0d: cal_done %b", edge_count, cal_done));
            if (cal !== (edge_count < DONE_EDGE))
                fail($sformatf("edge %0d: cal %b", edge_count, cal));
            for (int word = 0; word < WORDS; word++)
                if (word_code(word) !== trial_code(edge_count, final_code[word]))
                    fail($sformatf("edge %0d: word %0d is %b, expected %b (level %0d tie %0d)",
                                   edge_count, word, word_code(word),
                                   trial_code(edge_count, final_code[word]),
                                   level[word], tie[word]));

            if (edge_count == abort_edge) begin
                #(PERIOD * 0.4);
                assert_reset();
                return;
            end
        end

        if (done_seen != DONE_EDGE)
            fail($sformatf("cal_done at edge %0d after release", done_seen));
        runs_done++;
        codes = "";
        for (int word = WORDS - 1; word >= 0; word--)
            codes = {codes, $sformatf(" %0d", final_code[word])};
        $display("run %0d: cal_done at edge %0d, codes 15 to 0:%s", runs_done, done_seen, codes);
    endtask

    task automatic set_latch(input int word, input int balance_level, input bit tie_value);
        level[word] = balance_level;
        tie[word]   = tie_value;
    endtask

    task automatic random_latches();
        for (int word = 0; word < WORDS; word++)
            set_latch(word, int'({$random(seed)} % (2 * TOP_CODE + 5)) - 2, 1'($random(seed)));
    endtask

    initial begin
        // edge cases, ties and repeated offsets
        set_latch( 0,  -1, 0);      // always too high, code 0
        set_latch( 1,   0, 1);      // tie at 0 called high, code 0
        set_latch( 2,   0, 0);      // tie at 0 called low, code 0
        set_latch( 3,  62, 0);      // tie at 31 called low, code 31
        set_latch( 4,  62, 1);      // tie at 31 called high, code 30
        set_latch( 5,  64, 0);      // never too high, code 31
        set_latch( 6,  32, 0);      // tie at mid code called low, code 16
        set_latch( 7,  32, 1);      // tie at mid code called high, code 15
        set_latch( 8,  31, 0);      // code 15
        set_latch( 9,  33, 1);      // code 16
        set_latch(10,  21, 0);      // code 10, alternating bits
        set_latch(11,  43, 0);      // code 21, alternating bits
        set_latch(12,  32, 0);      // same as word 6
        set_latch(13,   2, 0);      // tie at 1 called low, code 1
        set_latch(14,  60, 1);      // tie at 30 called high, code 29
        set_latch(15,  17, 1);      // code 8

        // power-up: state unknown until rst_n is asserted between edges
        #(PERIOD * 2 + 1.25);
        assert_reset();
        repeat (3) @(posedge clk);
        calibrate(1.25, 0, 6);

        // reset after cal_done, then a run broken off after two decisions
        #(PERIOD * 0.3);
        assert_reset();
        random_latches();
        calibrate(3.75, FIRST_EDGE + 2, 0);

        // reset held, latch offsets change, fresh run
        repeat (2) @(posedge clk);
        random_latches();
        calibrate(2.0, 0, 3);

        // broken off on the edge that ends the synchronizer
        #(PERIOD * 0.3);
        assert_reset();
        calibrate(0.5, 2, 0);
        calibrate(4.5, 0, 2);

        // seeded random offsets
        for (int run = 0; run < RANDOM_RUNS; run++) begin
            #(PERIOD * 0.3);
            assert_reset();
            random_latches();
            @(posedge clk);
            calibrate(0.25 + 0.25 * (run % 18), 0, 2);
        end

        #(PERIOD * 2);
        if (runs_done != RANDOM_RUNS + 3)
            fail($sformatf("only %0d of %0d runs completed", runs_done, RANDOM_RUNS + 3));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // watchdog
    initial begin
        #(PERIOD * 2000);
        fail("watchdog expired");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
