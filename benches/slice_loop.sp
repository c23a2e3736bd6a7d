slice_loop: differential loop gain of the drawn slice alone, integrating and reset

.include "$ROOT/benches/slice_surroundings.sp"

* One copy of the input network and both slices for each configuration, so that a single
* operating point serves both AC runs and no switch changes state between them.
.subckt loop_pair out_p out_n fb_p fb_n vdda vddd ena_a=0 rst_a_n=0 ena_b=0 rst_b_n=0

* Bias, references and the input network are the bench's own, so that the slice is the only
* listed block and the row is judged on its extraction.
xsurround in_p in_n sum_p sum_n vocm vcas bias_a bias_b vdda 0 slice_surroundings
vmeter_a bias_a ibias_a 0
vmeter_b bias_b ibias_b 0

* input source, 50 ohm a side, quiet at the common mode
vin_p source_p 0 1.35
vin_n source_n 0 1.35
rsource_p source_p in_p 50
rsource_n source_n in_n 50

* slice under test, its out/fb pair left open
xa sum_p sum_n out_p out_n fb_p fb_n cmc_a cmc_a ena_a rst_a_n vocm vcas ibias_a vdda vddd 0 int_slice
cnext_a_p out_p 0 0.3p   $ stand-in for the mux and follower
cnext_a_n out_n 0 0.3p   $ stand-in for the mux and follower

* other slice, loop closed
xb sum_p sum_n outb_p outb_n outb_p outb_n cmc_b cmc_b ena_b rst_b_n vocm vcas ibias_b vdda vddd 0 int_slice
cnext_b_p outb_p 0 0.3p   $ stand-in for the mux and follower
cnext_b_n outb_n 0 0.3p   $ stand-in for the mux and follower

* control levels through gate-drive resistance
vena_a ena_a_ideal 0 {ena_a}
vrst_a rst_a_ideal 0 {rst_a_n}
vena_b ena_b_ideal 0 {ena_b}
vrst_b rst_b_ideal 0 {rst_b_n}
rena_a ena_a_ideal ena_a 1k
rrst_a rst_a_ideal rst_a_n 1k
rena_b ena_b_ideal ena_b 1k
rrst_b rst_b_ideal rst_b_n 1k
.ends loop_pair

.include "$ROOT/benches/loop_analysis.sp"
