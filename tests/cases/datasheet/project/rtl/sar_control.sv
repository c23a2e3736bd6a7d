module sar_control (
    input  logic       clk,
    output logic [6:1] pointer,
    output logic [6:0] code,
    output logic       code_valid,
    output logic       code_src
);
endmodule
