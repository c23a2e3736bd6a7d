// d_cosim view of sar_control: one input vector and one output vector
`timescale 1ps/1ps

module sar_control_cosim (
    input  logic [2:0]  din,
    output logic [30:0] dout
);

    sar_control control (
        .rst_n      (din[2]),
        .clk        (din[1]),
        .comp       (din[0]),
        .ena_a      (dout[30]),
        .ena_b      (dout[29]),
        .rst_a_n    (dout[28]),
        .rst_b_n    (dout[27]),
        .mux_a      (dout[26]),
        .mux_b      (dout[25]),
        .smp        (dout[24]),
        .en         (dout[23]),
        .bit_p      (dout[22:16]),
        .bit_n      (dout[15:9]),
        .code       (dout[8:2]),
        .code_valid (dout[1]),
        .code_src   (dout[0])
    );

endmodule
