// TERM_CAL with one input and one output vector for d_cosim

module term_cal_cosim (
    input  logic [2:0]  din,
    output logic [16:0] dout
);

    term_cal term_cal (
        .clk   (din[0]),
        .rst_n (din[1]),
        .cmp   (din[2]),
        .code_g(dout[5:0]),
        .code_d(dout[11:6]),
        .sel   (dout[12]),
        .swap  (dout[13]),
        .cmp_en(dout[14]),
        .done  (dout[15]),
        .fail  (dout[16])
    );

endmodule
