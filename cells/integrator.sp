* integrator: input network and the two interleaved slices, loops closed
.include "input_network.sp"
.include "int_slice.sp"

.subckt integrator in_p in_n out_a_p out_a_n out_b_p out_b_n ena_a ena_b rst_a_n rst_b_n clk arst_n vocm vcas ibias_a ibias_b vdda vddd vss
xin in_p in_n sum_p sum_n cm vss input_network

* Both slices hang on the same sum nodes; the out/fb and cmc pairs are joined here. While arst_n
* is low both slices are in reset and A steers the input, so the summing nodes never float.
xa sum_p sum_n out_a_p out_a_n out_a_p out_a_n cmc_a cmc_a ena_a rst_a_n clk arst_n vddd vddd arst_n vocm vcas ibias_a vdda vddd vss int_slice
xb sum_p sum_n out_b_p out_b_n out_b_p out_b_n cmc_b cmc_b ena_b rst_b_n clk vddd arst_n vddd arst_n vocm vcas ibias_b vdda vddd vss int_slice
.ends integrator
