// cal_ctrl packed into one input and one output vector for ngspice's d_cosim.
//
// din  = {gain_low, comp_out, rst_n, clk}
// dout = {core_gain_low, bank[3:0], bank_half, det_en, det_rst, smp_a, smp_b, comp_clk, tone_req, tone_hi, cal_done}
//
// d_cosim maps the first node of a port list to the vector's most significant bit,
// so the SPICE instance lists its nodes in the order written above.

`timescale 1ns / 1ps

module cal_ctrl_cosim (
    input  logic [3:0]  din,
    output logic [13:0] dout
);

    cal_ctrl controller (
        .clk          (din[0]),
        .rst_n        (din[1]),
        .comp_out     (din[2]),
        .gain_low     (din[3]),
        .bank         (dout[12:9]),
        .bank_half    (dout[8]),
        .det_en       (dout[7]),
        .det_rst      (dout[6]),
        .smp_a        (dout[5]),
        .smp_b        (dout[4]),
        .comp_clk     (dout[3]),
        .tone_req     (dout[2]),
        .tone_hi      (dout[1]),
        .cal_done     (dout[0]),
        .core_gain_low(dout[13])
    );

endmodule
