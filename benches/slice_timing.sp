slice_timing: steering and reset gate crossings of the interleaved slices after the clock

.include "$ROOT/cells/integrator.sp"
.include "$ROOT/cells/refbuf.sp"

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
.csparam vdd_cs={vdd}

* references and bias, as in the whole circuit
vbandgap bg 0 1.2
rbandgap bg vbg 1k
xref vbg vrefp vrefn vocm vcas ibias_a ibias_b ibias_ef ibias_cmp cmc_ref cmc_ref vrefp vrefn vdda vddd 0 refbuf
xmload_ef ibias_ef ibias_ef 0 0 sg13_hv_nmos w=2u l=1u ng=1   $ follower bias diode
xmload_cmp ibias_cmp ibias_cmp 0 0 sg13_hv_nmos w=4u l=1u ng=2   $ comparator bias diode

* quiet input at the common mode through 50 ohm a side
vin_p source_p 0 1.35
vin_n source_n 0 1.35
rsource_p source_p in_p 50
rsource_n source_n in_n 50

xint in_p in_n out_a_p out_a_n out_b_p out_b_n ena_a ena_b rst_a_n rst_b_n clk arst_n vocm vcas ibias_a ibias_b vdda vddd 0 integrator
cnext_a_p out_a_p 0 0.3p   $ stand-in for the mux and follower
cnext_a_n out_a_n 0 0.3p
cnext_b_p out_b_p 0 0.3p
cnext_b_n out_b_n 0 0.3p
varst arst_n 0 {vddd}

* Clock edges cross vddd/2 at edge(n) = 1.025 ns + n period. The logic presents each control state
* one cycle ahead, the routed states' delay after the rising edge before the one that takes it (as
* the whole circuit's bridges take it), then a 50 ps ramp with no series resistance.
.include "$ROOT/cells/logic_delays.sp"
.param period=2.003n
.param logic_delay={vddd < 1.17 ? logic_states_slow_max : vddd > 1.23 ? logic_states_fast_min : logic_states_typ_max}
.param change={1.025n + logic_delay}
vclock clock_src 0 pulse(0 {vddd} 1n 50p 50p {period/2-50p} {period})
rclock clock_src clk 50
cclock clk 0 10f

* B integrates until edge 4 and A from edge 4 to edge 12; A leaves reset at edge 3, B resets from edge 7 to 11
vena_a ena_a 0 pulse(0 {vddd} {change + 3*period} 50p 50p {8*period-50p} {16*period})
vena_b ena_b 0 pulse({vddd} 0 {change + 3*period} 50p 50p {8*period-50p} {16*period})
vrst_a rst_a_n 0 pulse(0 {vddd} {change + 2*period} 50p 50p {12*period-50p} {16*period})
vrst_b rst_b_n 0 pulse({vddd} 0 {change + 6*period} 50p 50p {4*period-50p} {16*period})

* start from the operating point at tt, A in reset and B integrating
.include "$ROOT/benches/start_timing_tt.sp"

.control
set num_threads=1

* operating point, also kept for the start file
op
set wr_vecnames
set wr_singlescale
wrdata operating_point.txt all

* output common mode of each slice against vocm, at rest
let cm_error_a_mv = ((v(out_a_p) + v(out_a_n)) / 2 - v(vocm)) * 1000
let cm_error_b_mv = ((v(out_b_p) + v(out_b_n)) / 2 - v(vocm)) * 1000
print cm_error_a_mv cm_error_b_mv

tran 5p 30n 0 5p
let half = vdd_cs / 2
let edge2 = 1.025e-9 + 2 * 2.003e-9
let edge3 = 1.025e-9 + 3 * 2.003e-9
let edge4 = 1.025e-9 + 4 * 2.003e-9
let edge6 = 1.025e-9 + 6 * 2.003e-9
let edge7 = 1.025e-9 + 7 * 2.003e-9
let edge10 = 1.025e-9 + 10 * 2.003e-9
let edge11 = 1.025e-9 + 11 * 2.003e-9
let edge12 = 1.025e-9 + 12 * 2.003e-9

* A takes over at edge 4, B at edge 12, each from the edge that captures its control
meas tran a_opens when v(xint.xa.ens)=half rise=1 td=$&edge3
meas tran b_closes when v(xint.xb.ens)=half fall=1 td=$&edge3
meas tran a_pmos_opens when v(xint.xa.ensb)=half fall=1 td=$&edge3
meas tran b_pmos_closes when v(xint.xb.ensb)=half rise=1 td=$&edge3
meas tran b_opens when v(xint.xb.ens)=half rise=1 td=$&edge11
meas tran a_closes when v(xint.xa.ens)=half fall=1 td=$&edge11
let steering_crossing_ns = ((a_opens + b_closes) / 2 - edge4) * 1e9
let steering_crossing_b_ns = ((b_opens + a_closes) / 2 - edge12) * 1e9
let a_opens_ns = (a_opens - edge4) * 1e9
let b_closes_ns = (b_closes - edge4) * 1e9
let a_pmos_opens_ns = (a_pmos_opens - edge4) * 1e9
let b_pmos_closes_ns = (b_pmos_closes - edge4) * 1e9
print steering_crossing_ns steering_crossing_b_ns a_opens_ns b_closes_ns a_pmos_opens_ns b_pmos_closes_ns

* reset gates: A released at edge 3, B asserted at edge 7 and released at edge 11
meas tran a_reset_off when v(xint.xa.rssb)=half fall=1 td=$&edge2
meas tran b_reset_on when v(xint.xb.rssb)=half rise=1 td=$&edge6
meas tran b_reset_off when v(xint.xb.rssb)=half fall=1 td=$&edge10
let reset_release_ns = (a_reset_off - edge3) * 1e9
let reset_assert_ns = (b_reset_on - edge7) * 1e9
let reset_release_b_ns = (b_reset_off - edge11) * 1e9
print reset_release_ns reset_assert_ns reset_release_b_ns

meas tran idda avg i(vvdda) from=5n to=25n
let vdda_current_ma = -idda * 1000
print vdda_current_ma
rusage totalcputime
.endc
.end
