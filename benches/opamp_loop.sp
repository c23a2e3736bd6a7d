opamp_loop: differential loop gain of the integrator slice, integrating and reset

.include "$ROOT/cells/refbuf.sp"
.include "$ROOT/cells/mux.sp"
.include "$ROOT/cells/emitter_follower.sp"
.include "$ROOT/cells/sar_dac.sp"
.include "$ROOT/benches/sampling_load.sp"

* One copy of the input network and both slices for each configuration, so that a single
* operating point serves both AC runs and no switch changes state between them.
.subckt loop_pair out_p out_n fb_p fb_n vdda vddd ena_a=0 rst_a_n=0 ena_b=0 rst_b_n=0

* references and bias from the buffer, as in the whole circuit
vbandgap bg 0 1.2
rbandgap bg vbg 1k
xref vbg vrefp vrefn vocm vcas bias_a bias_b ibias_ef ibias_cmp cmc_ref cmc_ref vrefp vrefn vdda vddd 0 refbuf
vmeter_a bias_a ibias_a 0
vmeter_b bias_b ibias_b 0
xmload_cmp ibias_cmp ibias_cmp 0 0 sg13_hv_nmos w=4u l=1u ng=2   $ comparator bias diode

* input source, 50 ohm a side, quiet at the common mode
vin_p source_p 0 1.35
vin_n source_n 0 1.35
rsource_p source_p in_p 50
rsource_n source_n in_n 50
xinput in_p in_n sum_p sum_n cm 0 input_network

* slice under test, its out/fb pair left open
xa sum_p sum_n out_p out_n fb_p fb_n cmc_a cmc_a ena_a rst_a_n clk ena_set_a ena_clear_a rst_set_a rst_clear_a vocm vcas ibias_a vdda vddd 0 int_slice

* other slice, loop closed
xb sum_p sum_n outb_p outb_n outb_p outb_n cmc_b cmc_b ena_b rst_b_n clk ena_set_b ena_clear_b rst_set_b rst_clear_b vocm vcas ibias_b vdda vddd 0 int_slice

* both slices drive the sampling path, whose mux selects the integrating slice
xload out_p out_n outb_p outb_n sel_a sel_b smp vocm vcas ibias_ef vrefp vrefn vdda vddd 0 sampling_load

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
vsel_a sel_a_src 0 {ena_a}
vsel_b sel_b_src 0 {ena_b}
vsmp smp_src 0 {vddd}
rsel_a sel_a_src sel_a 1k
rsel_b sel_b_src sel_b 1k
rsmp smp_src smp 1k
.ends loop_pair

* Device gmin of 3 pS. Newton's path from the cold start file depends on it, and on the netlist: in
* hand runs of this deck and of its planted compensation fault, 3 pS reached a direct operating point
* at tt, slow and fast and at slow_fast_passives, and cold through the transient fallback, in both.
* 20 pS left the fault at tt and fast with no operating point at all; 8, 10, 12 and 30 pS each left
* a corner of one of the two to stepping or the fallback.
.option gmin=3e-12

.include "$ROOT/benches/loop_analysis.sp"
