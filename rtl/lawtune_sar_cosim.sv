// d_cosim wrapper: one input and one output vector, kept in bit order by the generated shim.
module lawtune_sar_cosim (
    input  logic [2:0] din,
    output logic [8:0] dout
);

    lawtune_sar sar (
        .clk   (din[0]),
        .rst_n (din[1]),
        .dec   (din[2]),
        .code  (dout[5:0]),
        .half  (dout[6]),
        .cal_en(dout[7]),
        .done  (dout[8])
    );

endmodule
