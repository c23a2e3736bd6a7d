opamp_cmfb: common-mode loop gain of the integrator slice, integrating and reset

.include "$ROOT/cells/refbuf.sp"

* One copy of the input network and both slices for each configuration, so that a single
* operating point serves both AC runs and no switch changes state between them.
.subckt cm_pair cmc_out cmc_in vdda vddd ena_a=0 rst_a_n=0 ena_b=0 rst_b_n=0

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

* slice under test, its cmc_out/cmc_in pair left open
xa sum_p sum_n out_p out_n out_p out_n cmc_out cmc_in ena_a rst_a_n clk ena_set_a ena_clear_a rst_set_a rst_clear_a vocm vcas ibias_a vdda vddd 0 int_slice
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
.ends cm_pair

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* integrating: A steers the input, B is in reset
xint int_cmc_out int_cmc_in vdda vddd cm_pair ena_a={vddd} rst_a_n={vddd}
vbreak_int int_cmc_in int_cmc_out dc 0 ac 1
iinject_int 0 int_cmc_out dc 0 ac 0

* reset: A is in reset, B steers the input
xrst rst_cmc_out rst_cmc_in vdda vddd cm_pair ena_b={vddd} rst_b_n={vddd}
vbreak_rst rst_cmc_in rst_cmc_out dc 0 ac 0
iinject_rst 0 rst_cmc_out dc 0 ac 0

.include "$ROOT/benches/double_injection.sp"

* operating point start, as in the differential loop bench
.option itl1=1000
.include "$ROOT/benches/start_cmfb_tt.sp"

* A 100 Mohm shunt at every node. With the 1 Tohm of the configuration, and still with 1 Gohm on
* the extracted slice, Newton ends with a NaN in an npn13G2 temperature limiter and only the
* transient fallback converges. 100 Mohm is a thousand times the op-amp's highest node impedance,
* the 100 kohm common-mode sense resistors, so it moves the loop gain by about 0.1 %. Newton's path
* from the start file depends on the device gmin: with 10 pS the cold point and with 50 or 100 pS
* the tt point needed the transient fallback, and 8 pS gave a direct solution at every corner in
* hand runs of this deck.
.option rshunt=1e8 gmin=8e-12

.control
set num_threads=1

* operating point
op
set wr_vecnames
set wr_singlescale
wrdata operating_point.txt all
let out_cm_v = (v(xint.out_p) + v(xint.out_n)) / 2
let reset_out_cm_v = (v(xrst.out_p) + v(xrst.out_n)) / 2
let cmc_v = v(int_cmc_out)
let bias_current_ua = i(v.xint.vmeter_a) * 1e6
print out_cm_v reset_out_cm_v cmc_v bias_current_ua

* Voltage, then current injection, into both loops at once. The two configurations share only the
* ideal supplies, so each sees its own injection alone.
alter vbreak_rst acmag = 1
ac dec 40 1k 10G
let tv_int = -v(int_cmc_out) / v(int_cmc_in)
let tv_rst = -v(rst_cmc_out) / v(rst_cmc_in)
alter vbreak_int acmag = 0
alter vbreak_rst acmag = 0
alter iinject_int acmag = 1
alter iinject_rst acmag = 1
ac dec 40 1k 10G
let ix_int = -i(vbreak_int)
let ix_rst = -i(vbreak_rst)

* integrating
let t = double_injection(ac1.tv_int, ix_int)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf_int when tdb=0 fall=1
meas ac ph_int find tph at=ugf_int
meas ac gain_int find tdb at=1e3
let pm_integrating_deg = 180 + ph_int
let ugf_integrating_mhz = ugf_int / 1e6
let integrating_loop_gain_db = gain_int
print pm_integrating_deg ugf_integrating_mhz integrating_loop_gain_db

* reset
let t = double_injection(ac1.tv_rst, ix_rst)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf_rst when tdb=0 fall=1
meas ac ph_rst find tph at=ugf_rst
meas ac gain_rst find tdb at=1e3
let pm_reset_deg = 180 + ph_rst
let ugf_reset_mhz = ugf_rst / 1e6
let reset_loop_gain_db = gain_rst
print pm_reset_deg ugf_reset_mhz reset_loop_gain_db

* worse of the two
let phase_margin_deg = (pm_integrating_deg + pm_reset_deg - abs(pm_integrating_deg - pm_reset_deg)) / 2
let unity_gain_mhz = (ugf_integrating_mhz + ugf_reset_mhz - abs(ugf_integrating_mhz - ugf_reset_mhz)) / 2
print phase_margin_deg unity_gain_mhz
rusage time
rusage totalcputime
.endc
.end
