// Conversion control for the interleaved integrators and the 7-bit SAR.
// A phase counter splits each 16 ns window into eight bit-clock cycles, and a window bit says which
// integrator integrates (A in even windows). Phase 0 samples the finished integrator onto the DAC with
// the mid code already on the bottom plates; phases 1 to 7 each test one bit, MSB first, and the code is
// registered at the next phase 0. An asynchronous rst_n holds both integrators in reset, and the first two
// codes after its release are not flagged valid. The integrator resets are active low, so that the slices
// sit in reset whenever the control outputs are low.
`timescale 1ps/1ps

module sar_control (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       comp,
    output logic       ena_a,
    output logic       ena_b,
    output logic       rst_a_n,
    output logic       rst_b_n,
    output logic       mux_a,
    output logic       mux_b,
    output logic       smp,
    output logic       en,
    output logic [6:0] bit_p,
    output logic [6:0] bit_n,
    output logic [6:0] code,
    output logic       code_valid,
    output logic       code_src
);

    localparam logic [6:0] MID_CODE = 7'b1000000;

    logic [2:0] phase;
    logic       window;
    logic [1:0] started;
    logic       running;
    logic [6:0] trial;

    logic [2:0] next_phase;
    logic       next_window;

    assign next_phase  = phase + 3'd1;
    assign next_window = (phase == 3'd7) ? ~window : window;

    // phase counter and window bit; the first edge after reset starts window 0 and ends no conversion
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= 3'd7;
            window  <= 1'b1;
            running <= 1'b0;
        end else begin
            phase   <= next_phase;
            window  <= next_window;
            running <= 1'b1;
        end
    end

    // SAR register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trial <= MID_CODE;
        end else if (phase == 3'd7) begin
            trial <= MID_CODE;
        end else if (phase != 3'd0) begin
            trial[3'd7 - phase] <= comp;
            trial[3'd6 - phase] <= 1'b1;
        end
    end

    // bottom-plate levels: a set trial bit lowers the p side and raises the n side
    assign bit_p = ~trial;
    assign bit_n = trial;

    // output register
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= 7'd0;
            code_src   <= 1'b0;
            code_valid <= 1'b0;
            started    <= 2'd0;
        end else if (phase == 3'd7 && running) begin
            code       <= {trial[6:1], comp};
            code_src   <= next_window;
            code_valid <= (started == 2'd2);
            if (started != 2'd2)
                started <= started + 2'd1;
        end
    end

    // switch phases, registered so that every control edge follows the clock edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ena_a <= 1'b1;
            ena_b <= 1'b0;
            rst_a_n <= 1'b0;
            rst_b_n <= 1'b0;
            mux_a <= 1'b0;
            mux_b <= 1'b0;
            smp   <= 1'b0;
            en    <= 1'b0;
        end else begin
            ena_a <= !next_window;
            ena_b <= next_window;
            rst_a_n <= !(next_window && (next_phase >= 3'd3) && (next_phase <= 3'd6));
            rst_b_n <= !(!next_window && (next_phase >= 3'd3) && (next_phase <= 3'd6));
            mux_a <= next_window ? (next_phase <= 3'd1) : (next_phase >= 3'd2);
            mux_b <= next_window ? (next_phase >= 3'd2) : (next_phase <= 3'd1);
            smp   <= (next_phase == 3'd0);
            en    <= (next_phase != 3'd0);
        end
    end

endmodule
