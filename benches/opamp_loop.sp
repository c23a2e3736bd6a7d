opamp_loop: differential loop gain of the integrator slice, integrating and reset

* supplies and references
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vocm_source vocm_ideal 0 1.35
rvocm vocm_ideal vocm 500   $ refbuf output impedance
vcas_source vcas_ideal 0 2.25
rvcas vcas_ideal vcas 500   $ refbuf output impedance
ibias_a vdda ibias_a dc 50u
ibias_b vdda ibias_b dc 50u

* input source, 50 ohm a side, quiet at the common mode
vin_p source_p 0 1.35
vin_n source_n 0 1.35
rsource_p source_p in_p 50
rsource_n source_n in_n 50
xinput in_p in_n sum_p sum_n cm 0 input_network

* slice under test, loop broken between out and fb
xa sum_p sum_n out_p out_n fb_p fb_n cmc_a cmc_a ena_a rst_a vocm vcas ibias_a vdda vddd 0 int_slice
vbreak_p fb_p out_p dc 0 ac 0.5
vbreak_n fb_n out_n dc 0 ac 0.5 180
iinject_p 0 out_p dc 0 ac 0
iinject_n 0 out_n dc 0 ac 0 180
cnext_a_p out_p 0 0.3p   $ stand-in for the mux and follower
cnext_a_n out_n 0 0.3p   $ stand-in for the mux and follower

* other slice, held in reset with its steering switches open
xb sum_p sum_n outb_p outb_n outb_p outb_n cmc_b cmc_b ena_b rst_b vocm vcas ibias_b vdda vddd 0 int_slice
cnext_b_p outb_p 0 0.3p   $ stand-in for the mux and follower
cnext_b_n outb_n 0 0.3p   $ stand-in for the mux and follower

* control levels through gate-drive resistance
vena_a ena_a_ideal 0 {vddd}
vrst_a rst_a_ideal 0 0
rena_a ena_a_ideal ena_a 1k
rrst_a rst_a_ideal rst_a 1k
vena_b ena_b_ideal 0 0
vrst_b rst_b_ideal 0 {vddd}
rena_b ena_b_ideal ena_b 1k
rrst_b rst_b_ideal rst_b 1k

.csparam logic_high = {vddd}

* The plain Newton solve converges here where gmin and source stepping wander off.
.option itl1=1000
.nodeset v(out_p)=1.35 v(out_n)=1.35 v(outb_p)=1.35 v(outb_n)=1.35 v(fb_p)=1.35 v(fb_n)=1.35
.nodeset v(xa.ip)=1.35 v(xa.in)=1.35 v(xa.xop.ep)=0.62 v(xa.xop.en)=0.62 v(xa.xop.d1p)=1.54 v(xa.xop.d1n)=1.54
.nodeset v(xb.ip)=1.35 v(xb.in)=1.35 v(xb.xop.ep)=0.62 v(xb.xop.en)=0.62 v(xb.xop.d1p)=1.54 v(xb.xop.d1n)=1.54

.control
set num_threads=1

* operating point while integrating
op
let vce_p = v(xa.xop.cp) - v(xa.xop.ep)
let vce_n = v(xa.xop.cn) - v(xa.xop.ep)
let out_cm_v = (v(out_p) + v(out_n)) / 2
let out_diff_v = v(out_p) - v(out_n)
let collector_v = v(xa.xop.cp)
let emitter_v = v(xa.xop.ep)
let first_stage_v = v(xa.xop.d1p)
let vdda_current_ma = -i(vdda) * 1000
let vddd_current_ua = -i(vddd) * 1e6
print out_cm_v out_diff_v vce_p vce_n collector_v emitter_v first_stage_v vdda_current_ma vddd_current_ua

* integrating, voltage then current injection
ac dec 40 1k 10G
let tv = -(v(out_p) - v(out_n)) / (v(fb_p) - v(fb_n))
alter vbreak_p acmag = 0
alter vbreak_n acmag = 0
alter iinject_p acmag = 0.5
alter iinject_n acmag = 0.5
ac dec 40 1k 10G
let ix = -(i(vbreak_p) - i(vbreak_n))
let ti = -(1 - ix) / ix
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf_int when tdb=0 fall=1
meas ac ph_int find tph at=ugf_int
let pm_integrating_deg = 180 + ph_int
let ugf_integrating_mhz = ugf_int / 1e6
print pm_integrating_deg ugf_integrating_mhz

* reset
alter vena_a dc = 0
alter vrst_a dc = logic_high
op
let reset_out_cm_v = (v(out_p) + v(out_n)) / 2
print reset_out_cm_v
alter iinject_p acmag = 0
alter iinject_n acmag = 0
alter vbreak_p acmag = 0.5
alter vbreak_n acmag = 0.5
ac dec 40 1k 10G
let tv = -(v(out_p) - v(out_n)) / (v(fb_p) - v(fb_n))
alter vbreak_p acmag = 0
alter vbreak_n acmag = 0
alter iinject_p acmag = 0.5
alter iinject_n acmag = 0.5
ac dec 40 1k 10G
let ix = -(i(vbreak_p) - i(vbreak_n))
let ti = -(1 - ix) / ix
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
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
let phase_margin_deg = (ac2.pm_integrating_deg + pm_reset_deg - abs(ac2.pm_integrating_deg - pm_reset_deg)) / 2
let unity_gain_mhz = (ac2.ugf_integrating_mhz + ugf_reset_mhz - abs(ac2.ugf_integrating_mhz - ugf_reset_mhz)) / 2
print phase_margin_deg unity_gain_mhz
rusage time
.endc
.end
