// ============================================================================
// tcam_cal_cosim.sv   tcam_cal ports packed for ngspice d_cosim
// ============================================================================
// d_cosim joins the ports in declaration order into one input vector and one
// output vector, most significant bit first. The trim codes are split into
// 20-bit ports because the Icarus shim of ngspice 45 hangs on a port wider
// than 32 bits. Read as one word, the output vector is {cal, cal_done,
// trim[79:0]}.

`timescale 1ps / 1ps

module tcam_cal_cosim (
    input  logic [17:0] din,            // {clk, rst_n, cmp_n[15:0]}
    output logic [1:0]  dout_status,    // {cal, cal_done}
    output logic [19:0] dout_trim3,     // trim[79:60], words 15 to 12
    output logic [19:0] dout_trim2,     // trim[59:40], words 11 to 8
    output logic [19:0] dout_trim1,     // trim[39:20], words 7 to 4
    output logic [19:0] dout_trim0      // trim[19:0],  words 3 to 0
);

    logic [79:0] trim;
    logic        cal;
    logic        cal_done;

    tcam_cal core (
        .clk      (din[17]),
        .rst_n    (din[16]),
        .cmp_n    (din[15:0]),
        .trim     (trim),
        .cal      (cal),
        .cal_done (cal_done)
    );

    assign dout_status = {cal, cal_done};
    assign dout_trim3  = trim[79:60];
    assign dout_trim2  = trim[59:40];
    assign dout_trim1  = trim[39:20];
    assign dout_trim0  = trim[19:0];

endmodule
