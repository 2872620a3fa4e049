`timescale 1ns/1ps

// One input and one output vector for d_cosim, which may reorder separate ports.
// d_cosim hands the first node of a bracket list to the leftmost bit, so the ranges ascend and
// the nodes are listed in index order: [clk rst_n cmp] and [trim0 .. trim4 hold tie cc_off park comp_en comp_clk valid eq].
/* verilator lint_off ASCRANGE */
module cal_sar_cosim (
    input  logic [0:2]  din,
    output logic [0:12] dout
);

    cal_sar sar (
        .clk      (din[0]),
        .rst_n    (din[1]),
        .cmp      (din[2]),
        .trim     ({dout[4], dout[3], dout[2], dout[1], dout[0]}),
        .hold     (dout[5]),
        .tie      (dout[6]),
        .cc_off   (dout[7]),
        .park     (dout[8]),
        .comp_en  (dout[9]),
        .comp_clk (dout[10]),
        .valid    (dout[11]),
        .eq       (dout[12])
    );

endmodule
/* verilator lint_on ASCRANGE */
