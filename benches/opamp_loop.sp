opamp_loop: differential loop gain of the integrator slice, integrating and reset

.include "$ROOT/cells/refbuf.sp"

* One copy of the input network and both slices for each configuration, so that a single
* operating point serves both AC runs and no switch changes state between them.
.subckt loop_pair out_p out_n fb_p fb_n vdda vddd ena_a=0 rst_a_n=0 ena_b=0 rst_b_n=0

* references and bias from the buffer, as in the whole circuit
vbandgap bg 0 1.2
rbandgap bg vbg 1k
xref vbg vrefp vrefn vocm vcas bias_a bias_b ibias_ef ibias_cmp cmc_ref cmc_ref vrefp vrefn vdda vddd 0 refbuf
vmeter_a bias_a ibias_a 0
vmeter_b bias_b ibias_b 0
xmload_ef ibias_ef ibias_ef 0 0 sg13_hv_nmos w=2u l=1u ng=1   $ follower bias diode
xmload_cmp ibias_cmp ibias_cmp 0 0 sg13_hv_nmos w=4u l=1u ng=2   $ comparator bias diode

* input source, 50 ohm a side, quiet at the common mode
vin_p source_p 0 1.35
vin_n source_n 0 1.35
rsource_p source_p in_p 50
rsource_n source_n in_n 50
xinput in_p in_n sum_p sum_n cm 0 input_network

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
