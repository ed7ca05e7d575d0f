// ============================================================================
// tcam_cal.sv   successive-approximation trim search, all words at once
// ============================================================================

`timescale 1ps / 1ps

module tcam_cal #(
    parameter int WORDS = 16,
    parameter int BITS  = 5
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic [WORDS-1:0]      cmp_n,
    output logic [WORDS*BITS-1:0] trim,
    output logic                  cal,
    output logic                  cal_done
);

    localparam logic [BITS-1:0] MID_CODE = 1'b1 << (BITS - 1);

    // ------------------------------------------------------------------------
    // reset synchronizer
    // ------------------------------------------------------------------------
    // Assertion is asynchronous and release waits two edges, so the search
    // never starts on a metastable reset.

    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign run_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // bit pointer
    // ------------------------------------------------------------------------
    // One-hot over the trial bit. The extra top position is the start slot, the
    // cycle in which the latches make their first decision on the mid code.

    logic [BITS:0]   pointer;
    logic [BITS-1:0] trial_bit;
    logic [BITS-1:0] next_bit;

    assign trial_bit = pointer[BITS-1:0];
    assign next_bit  = trial_bit >> 1;

    always_ff @(posedge clk or negedge run_n)
        if (!run_n) pointer <= {1'b1, {BITS{1'b0}}};
        else        pointer <= pointer >> 1;

    // ------------------------------------------------------------------------
    // trim registers
    // ------------------------------------------------------------------------
    // cmp = 1 says the trial code is too high, so the trial bit is cleared.

    always_ff @(posedge clk or negedge run_n)
        if (!run_n)
            trim <= {WORDS{MID_CODE}};
        else if (|pointer)
            for (int word = 0; word < WORDS; word++)
                trim[BITS*word +: BITS] <= (trim[BITS*word +: BITS]
                                            & ~(trial_bit & {BITS{~cmp_n[word]}}))
                                           | next_bit;

    // ------------------------------------------------------------------------
    // status
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge run_n)
        if (!run_n)          cal_done <= 1'b0;
        else if (pointer[0]) cal_done <= 1'b1;

    assign cal = ~cal_done;

endmodule
