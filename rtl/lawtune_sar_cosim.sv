// d_cosim wrapper: one input and one output vector, kept in bit order by the generated shim.
module lawtune_sar_cosim (
    input  logic [2:0] din,
    output logic [9:0] dout
);

    lawtune_sar sar (
        .clk   (din[0]),
        .rst_n (din[1]),
        .dec   (din[2]),
        .code  (dout[5:0]),
        .coarse(dout[6]),
        .half  (dout[7]),
        .cal_en(dout[8]),
        .done  (dout[9])
    );

endmodule
