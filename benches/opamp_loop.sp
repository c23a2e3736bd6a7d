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
xa sum_p sum_n out_p out_n fb_p fb_n cmc_a cmc_a ena_a rst_a_n clk ena_set_a ena_clear_a rst_set_a rst_clear_a vocm vcas ibias_a vdda vddd 0 int_slice
cnext_a_p out_p 0 0.3p   $ stand-in for the mux and follower
cnext_a_n out_n 0 0.3p   $ stand-in for the mux and follower

* other slice, loop closed
xb sum_p sum_n outb_p outb_n outb_p outb_n cmc_b cmc_b ena_b rst_b_n clk ena_set_b ena_clear_b rst_set_b rst_clear_b vocm vcas ibias_b vdda vddd 0 int_slice
cnext_b_p outb_p 0 0.3p   $ stand-in for the mux and follower
cnext_b_n outb_n 0 0.3p   $ stand-in for the mux and follower

* Control states forced by the asynchronous pins, with the clock held low, so that no latch of
* the drivers keeps a state of its own at the operating point
vclock clock_src 0 0
rclock clock_src clk 50
vena_a ena_a 0 {ena_a}
vrst_a rst_a_n 0 {rst_a_n}
vena_b ena_b 0 {ena_b}
vrst_b rst_b_n 0 {rst_b_n}
vena_set_a ena_set_a 0 {vddd - ena_a}
vena_clear_a ena_clear_a 0 {ena_a}
vrst_set_a rst_set_a 0 {vddd - rst_a_n}
vrst_clear_a rst_clear_a 0 {rst_a_n}
vena_set_b ena_set_b 0 {vddd - ena_b}
vena_clear_b ena_clear_b 0 {ena_b}
vrst_set_b rst_set_b 0 {vddd - rst_b_n}
vrst_clear_b rst_clear_b 0 {rst_b_n}
.ends loop_pair

* Device gmin of 8 pS. Newton's path from the cold start file depends on it: with 100 pS the fast
* point reached no operating point, and with 10 or 15 pS the slow or fast point needed the transient
* fallback. 8 pS gave a direct solution at every corner in hand runs of this deck.
.option gmin=8e-12

.include "$ROOT/benches/loop_analysis.sp"
