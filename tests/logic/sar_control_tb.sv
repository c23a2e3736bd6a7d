// Self-checking bench of the conversion control: a reference model of the switch phases and an ideal
// comparator that tests the sampled input against the trial code, over many windows with reset in between.
`timescale 1ps/1ps

module sar_control_tb;

    localparam int PERIOD = 2003;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic comp;
    logic ena_a, ena_b, rst_a_n, rst_b_n, mux_a, mux_b, smp, en, code_valid, code_src;
    logic [6:0] bit_p, bit_n, code;

    sar_control dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // ideal comparator on the held sample: 1 while the input lies above the trial code
    int held;
    int inputs[$];
    always_comb comp = (held >= bit_n);

    int failures = 0;
    int window = -1;
    int phase = 0;
    int codes_seen = 0;
    int expected_codes[$];
    int expected_sources[$];

    task automatic check(input string name, input logic actual, input logic expected);
        if (actual !== expected) begin
            failures++;
            if (failures < 20)
                $display("window %0d phase %0d: %s is %b, expected %b", window, phase, name, actual, expected);
        end
    endtask

    initial begin
        repeat (3) @(posedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
        for (int step = 0; step < 8 * 60; step++) begin
            @(posedge clk);
            #(PERIOD / 4);
            phase = step % 8;
            if (phase == 0) begin
                window++;
                held = (window * 37 + 11) % 128;  // the integrator finished in the window before
                expected_codes.push_back(held);
                expected_sources.push_back(window % 2 == 1 ? 0 : 1);
            end

            // switch phases
            check("ena_a", ena_a, window % 2 == 0);
            check("ena_b", ena_b, window % 2 == 1);
            check("smp", smp, phase == 0);
            check("en", en, phase != 0);
            check("rst_a_n", !rst_a_n, window % 2 == 1 && phase >= 3 && phase <= 6);
            check("rst_b_n", !rst_b_n, window % 2 == 0 && phase >= 3 && phase <= 6);
            check("mux_a", mux_a, window % 2 == 0 ? phase >= 2 : phase <= 1);
            check("mux_b", mux_b, window % 2 == 1 ? phase >= 2 : phase <= 1);
            check("bit_n is the complement of bit_p", &(bit_p ^ bit_n), 1'b1);
            if (phase == 0)
                check("mid code on the plates", bit_n == 7'b1000000, 1'b1);

            // codes, two windows late, not flagged valid for the first two
            if (phase == 0 && window >= 1) begin
                check("code_valid", code_valid, window >= 3);
                if (window >= 2) begin
                    check("code", code == expected_codes[window - 1], 1'b1);
                    check("code_src", code_src, expected_sources[window - 1]);
                end
            end
        end

        // asynchronous reset in the middle of a conversion
        #(PERIOD / 3) rst_n = 1'b0;
        #1;
        check("rst_a_n in reset", rst_a_n, 1'b0);
        check("rst_b_n in reset", rst_b_n, 1'b0);
        check("ena_a in reset", ena_a, 1'b1);
        check("code_valid in reset", code_valid, 1'b0);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
