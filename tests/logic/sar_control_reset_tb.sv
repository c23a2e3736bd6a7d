// Reset test: with the clock held and comp unknown, rst_n alone must bring every output to a known level.
`timescale 1ps/1ps

module sar_control_reset_tb;

    logic clk = 1'b0;
    logic rst_n = 1'bx;
    logic comp = 1'bx;
    logic [6:1] decided = 6'bx;
    logic ena_a_next, ena_b_next, rst_a_n_next, rst_b_n_next, mux_a_next, mux_b_next, smp_next, en_next;
    logic [6:1] pointer;
    logic load_mid, code_valid, code_src;
    logic [6:0] code;

    sar_control dut (.*);

    int unknown_outputs;

    initial begin
        #1000 rst_n = 1'b0;
        #1000;
        unknown_outputs = $countbits({ena_a_next, ena_b_next, rst_a_n_next, rst_b_n_next, mux_a_next, mux_b_next,
                                      smp_next, en_next, pointer, load_mid, code, code_valid, code_src}, 'x, 'z);
        if (!(!rst_a_n_next && !rst_b_n_next && ena_a_next && !ena_b_next && smp_next && !en_next && !load_mid && !code_valid))
            unknown_outputs += 1000;
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
