// Single-vector wrapper of jorna_sar for the d_cosim model of ngspice.

`timescale 1ns / 1ps

module jorna_sar_cosim (
    input  wire [9:0] i,  // clk rst_n start cmp load code_in[4:0], first node is i[9]
    output wire [7:0] o   // code[4:0] done range_err det_rst, first node is o[7]
);

    jorna_sar sar (
        .clk      (i[9]),
        .rst_n    (i[8]),
        .start    (i[7]),
        .cmp      (i[6]),
        .load     (i[5]),
        .code_in  (i[4:0]),
        .code     (o[7:3]),
        .done     (o[2]),
        .range_err(o[1]),
        .det_rst  (o[0])
    );

endmodule
