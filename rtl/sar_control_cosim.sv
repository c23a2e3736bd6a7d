// d_cosim view of sar_control: one input vector and one output vector
`timescale 1ps/1ps

module sar_control_cosim (
    input  logic [8:0]  din,
    output logic [23:0] dout
);

    sar_control control (
        .rst_n        (din[8]),
        .clk          (din[7]),
        .comp         (din[6]),
        .decided      (din[5:0]),
        .ena_a_next   (dout[23]),
        .ena_b_next   (dout[22]),
        .rst_a_n_next (dout[21]),
        .rst_b_n_next (dout[20]),
        .mux_a_next   (dout[19]),
        .mux_b_next   (dout[18]),
        .smp_next     (dout[17]),
        .en_next      (dout[16]),
        .pointer      (dout[15:10]),
        .load_mid     (dout[9]),
        .code         (dout[8:2]),
        .code_valid   (dout[1]),
        .code_src     (dout[0])
    );

endmodule
