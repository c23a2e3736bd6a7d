// Self-checking bench of the conversion control. Behavioural copies of the transistor stages (the timing
// cell, the slices' retiming stages and the SAR register's bit cells) take the early states at each rising
// edge, a reference model checks the phase table that they give, and an ideal comparator tests the sampled
// input against the trial code, over many windows with reset in between.
`timescale 1ps/1ps

module sar_control_tb;

    localparam int PERIOD = 2003;
    localparam logic [6:0] MID_CODE = 7'b1000000;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic comp;
    logic [6:1] decided;
    logic ena_a_next, ena_b_next, rst_a_n_next, rst_b_n_next, mux_a_next, mux_b_next, smp_next, en_next;
    logic [6:1] pointer;
    logic load_mid, code_valid, code_src;
    logic [6:0] code;

    sar_control dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // retimed switch states, as the timing cell and the slices' drivers make them
    logic ena_a, ena_b, rst_a_n, rst_b_n, mux_a, mux_b, smp, en;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {ena_a, ena_b, rst_a_n, rst_b_n, mux_a, mux_b, smp, en} <= 8'b1000_0000;
        end else begin
            {ena_a, ena_b, rst_a_n, rst_b_n} <= {ena_a_next, ena_b_next, rst_a_n_next, rst_b_n_next};
            {mux_a, mux_b, smp, en} <= {mux_a_next, mux_b_next, smp_next, en_next};
        end
    end

    // SAR register bit cells
    logic [6:0] trial;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trial <= MID_CODE;
        end else if (load_mid) begin
            trial <= MID_CODE;
        end else begin
            for (int bit_index = 1; bit_index <= 6; bit_index++) begin
                if (pointer[bit_index]) begin
                    trial[bit_index] <= comp;
                    trial[bit_index - 1] <= 1'b1;
                end
            end
        end
    end
    assign decided = trial[6:1];

    // Ideal comparator on the held sample: it decides at the falling edge while enabled, 1 while
    // the input lies above the trial code, and holds its decision until the next one.
    int held;
    initial comp = 1'b0;
    always @(negedge clk)
        if (en)
            comp <= (held >= trial);

    int failures = 0;
    int window = -1;
    int phase = 0;
    int expected_codes[$];
    int expected_sources[$];
    logic [6:0] pointer_states;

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

        // two edges through the reset synchronizer
        repeat (2) @(posedge clk);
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

            // Switch phases. In phase 0 of the first window the stages still hold the logic's reset
            // levels, because the logic left reset on the edge that they sampled: the slices stay in
            // reset and neither integrator is selected until phase 1.
            check("ena_a", ena_a, window % 2 == 0);
            check("ena_b", ena_b, window % 2 == 1);
            check("smp", smp, phase == 0);
            check("en", en, phase != 0);
            if (step > 0) begin
                check("rst_a_n", !rst_a_n, window % 2 == 1 && phase >= 3 && phase <= 6);
                check("rst_b_n", !rst_b_n, window % 2 == 0 && phase >= 3 && phase <= 6);
                check("mux_a", mux_a, window % 2 == 0 ? phase >= 2 : phase <= 1);
                check("mux_b", mux_b, window % 2 == 1 ? phase >= 2 : phase <= 1);
            end
            if (phase == 0)
                check("mid code on the plates", trial == MID_CODE, 1'b1);
            // Icarus counts a concatenation wrongly in $countones, so it is assigned first
            pointer_states = {pointer, load_mid};
            check("one pointer bit at most", $countones(pointer_states) <= 1, 1'b1);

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
        check("rst_a_n_next in reset", rst_a_n_next, 1'b0);
        check("rst_b_n_next in reset", rst_b_n_next, 1'b0);
        check("ena_a_next in reset", ena_a_next, 1'b1);
        check("smp_next in reset", smp_next, 1'b1);
        check("en_next in reset", en_next, 1'b0);
        check("load_mid in reset", load_mid, 1'b0);
        check("code_valid in reset", code_valid, 1'b0);
        check("slices in reset", rst_a_n | rst_b_n, 1'b0);
        check("mid code in reset", trial == MID_CODE, 1'b1);

        // the counter must not run before two edges have passed the synchronizer
        #(PERIOD / 3) rst_n = 1'b1;
        @(posedge clk);
        #(PERIOD / 4);
        check("still in reset one edge after release", rst_a_n_next | rst_b_n_next | en_next | load_mid, 1'b0);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
