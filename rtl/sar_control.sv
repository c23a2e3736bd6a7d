// Conversion control for the interleaved integrators and the 7-bit SAR.
// A phase counter splits each 16 ns window into eight bit-clock cycles, and a window bit says which
// integrator integrates (A in even windows). Every edge that the analog side depends on is made from the
// raw bit clock by transistor stages, so this block presents each state one bit cycle early: the window,
// mux, sampling and comparator-enable states for the phase after the coming edge, and the SAR register's
// bit pointer and mid-code load for the coming edge itself. The code is read from the SAR register's bit
// cells and the comparator at the edge that ends a conversion. rst_n is asserted at once and released on
// a clock edge through two flops; the first two codes after its release are not flagged valid.
`timescale 1ps/1ps

module sar_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    input  logic [6:1] decided,
    output logic       ena_a_next,
    output logic       ena_b_next,
    output logic       rst_a_n_next,
    output logic       rst_b_n_next,
    output logic       mux_a_next,
    output logic       mux_b_next,
    output logic       smp_next,
    output logic       en_next,
    output logic [6:1] pointer,
    output logic       load_mid,
    output logic [6:0] code,
    output logic       code_valid,
    output logic       code_src
);

    // reset synchronizer
    logic [1:0] release_stages;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            release_stages <= 2'b00;
        else
            release_stages <= {release_stages[0], 1'b1};
    end

    assign reset_n = release_stages[1];

    // phase counter and window bit; the first edge after reset starts window 0 and ends no conversion
    logic [2:0] phase;
    logic       window;
    logic       running;
    logic [1:0] started;

    logic [2:0] next_phase;
    logic       next_window;
    logic [2:0] ahead_phase;
    logic       ahead_window;

    assign next_phase   = phase + 3'd1;
    assign next_window  = (phase == 3'd7) ? ~window : window;
    assign ahead_phase  = next_phase + 3'd1;
    assign ahead_window = (next_phase == 3'd7) ? ~next_window : next_window;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            phase   <= 3'd7;
            window  <= 1'b1;
            running <= 1'b0;
        end else begin
            phase   <= next_phase;
            window  <= next_window;
            running <= 1'b1;
        end
    end

    // SAR register states for the coming edge: the bit under test loads comp, the next bit sets its trial
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            pointer  <= 6'd0;
            load_mid <= 1'b0;
        end else begin
            for (int bit_index = 1; bit_index <= 6; bit_index++)
                pointer[bit_index] <= (next_phase == 3'(7 - bit_index));
            load_mid <= (next_phase == 3'd7);
        end
    end

    // Output register. Bits 6 to 1 are final in the bit cells from the edge that starts phase 7; bit 0
    // is comp, which the comparator resolved in the low half of phase 7.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            code       <= 7'd0;
            code_src   <= 1'b0;
            code_valid <= 1'b0;
            started    <= 2'd0;
        end else if (phase == 3'd7 && running) begin
            code       <= {decided, comp};
            code_src   <= next_window;
            code_valid <= (started == 2'd2);
            if (started != 2'd2)
                started <= started + 2'd1;
        end
    end

    // Switch states for the phase after the coming edge. The stages take their own reset levels
    // under rst_n and then hold these until the counter runs. smp_next resets high, so that the top
    // plates follow the followers from the release of rst_n to the end of window 0's sampling phase,
    // and every window, the first included, opens with a rising smp.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            ena_a_next   <= 1'b1;
            ena_b_next   <= 1'b0;
            rst_a_n_next <= 1'b0;
            rst_b_n_next <= 1'b0;
            mux_a_next   <= 1'b0;
            mux_b_next   <= 1'b0;
            smp_next     <= 1'b1;
            en_next      <= 1'b0;
        end else begin
            ena_a_next   <= !ahead_window;
            ena_b_next   <= ahead_window;
            rst_a_n_next <= !(ahead_window && (ahead_phase >= 3'd3) && (ahead_phase <= 3'd6));
            rst_b_n_next <= !(!ahead_window && (ahead_phase >= 3'd3) && (ahead_phase <= 3'd6));
            mux_a_next   <= ahead_window ? (ahead_phase <= 3'd1) : (ahead_phase >= 3'd2);
            mux_b_next   <= ahead_window ? (ahead_phase >= 3'd2) : (ahead_phase <= 3'd1);
            smp_next     <= (ahead_phase == 3'd0);
            en_next      <= (ahead_phase != 3'd0);
        end
    end

endmodule
