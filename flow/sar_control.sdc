# sar_control timing constraints

current_design sar_control

# 499.2 MHz bit clock
set clk_period 2.003
create_clock -name clk -period $clk_period [get_ports clk]

# The output budgets count from the clk port, so the tree is propagated once it is built.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5 % on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Window for the early states and the SAR register controls. The transistor capture stages take
# them on the next rising edge, and the whole circuit counted correctly with clock-to-output from
# 0.15 ns (digitizer at fast, hand runs at tt, slow and cold) to 1.0 ns (digitizer at slow and cold,
# hand runs at tt and fast), all with the extracted slice.
set window_late 1.0
set window_early 0.15
set capture_ports [get_ports {ena_a_next ena_b_next rst_a_n_next rst_b_n_next mux_a_next mux_b_next
    smp_next en_next pointer[*] load_mid}]
set_output_delay -clock clk -max [expr {$clk_period - $window_late}] $capture_ports
set_output_delay -clock clk -min [expr {-$window_early}] $capture_ports

# The code goes to the user's own registers on clk. We give it the same late bound as the
# states, which leaves the user's logic about 1 ns for its input path and setup.
set code_ports [get_ports {code[*] code_valid code_src}]
set_output_delay -clock clk -max [expr {$clk_period - $window_late}] $code_ports
set_output_delay -clock clk -min 0 $code_ports

# SAR register bit cells, clock to output: 0.23 ns at slow, 0.10 ns at fast (sar_timing, schematic)
set_input_delay -clock clk -max 0.23 [get_ports {decided[*]}]
set_input_delay -clock clk -min 0.10 [get_ports {decided[*]}]

# The comparator resolves while clk is low: 0.40 ns after the falling edge at slow (comparator,
# schematic; 0.38 ns at cold)
set_input_delay -clock clk -clock_fall -max 0.40 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0 [get_ports comp]

# rst_n is asserted asynchronously and released through the two-flop synchroniser of the RTL, so
# no path from it is timed. The analog stages take rst_n directly.
set_false_path -from [get_ports rst_n]

# A stock buffer drives every input. Each output sees a transistor stage's inverter of about 5 fF
# and its wire, taken as 10 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
