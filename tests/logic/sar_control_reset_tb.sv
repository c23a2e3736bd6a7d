// Reset test: with the clock held and comp unknown, rst_n alone must bring every output to a known level.
`timescale 1ps/1ps

module sar_control_reset_tb;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic comp = 1'bx;
    logic ena_a, ena_b, rst_a_n, rst_b_n, mux_a, mux_b, smp, en, code_valid, code_src;
    logic [6:0] bit_p, bit_n, code;

    sar_control dut (.*);

    int unknown_outputs;

    initial begin
        #1000 rst_n = 1'b0;
        #1000;
        unknown_outputs = $countbits({ena_a, ena_b, rst_a_n, rst_b_n, mux_a, mux_b, smp, en, bit_p, bit_n, code, code_valid, code_src}, 'x, 'z);
        if (!(!rst_a_n && !rst_b_n && ena_a && !code_valid))
            unknown_outputs += 1000;
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
