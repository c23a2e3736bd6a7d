opamp_cmfb: common-mode loop gain of the integrator slice, integrating and reset

* One copy of the input network and both slices for each configuration, so that a single
* operating point serves all four AC runs and no switch changes state between them.
.subckt cm_pair cmc_out cmc_in vdda vddd ena_a=0 rst_a_n=0 ena_b=0 rst_b_n=0

* references from refbuf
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

* slice under test, its cmc_out/cmc_in pair left open
xa sum_p sum_n out_p out_n out_p out_n cmc_out cmc_in ena_a rst_a_n vocm vcas ibias_a vdda vddd 0 int_slice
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

* operating point start, as in the differential loop bench
.option itl1=1000
.include "$ROOT/benches/start_cmfb_tt.sp"
.nodeset v(xint.out_p)=1.35 v(xint.out_n)=1.35 v(xint.xa.ip)=1.35 v(xint.xa.in)=1.35 v(xint.xa.xop.ep)=0.6 v(xint.xa.xop.en)=0.6
.nodeset v(xint.xa.xop.cp)=1.2 v(xint.xa.xop.cn)=1.2 v(xint.xa.xop.d1p)=1.55 v(xint.xa.xop.d1n)=1.55 v(xint.xa.xop.cm1)=1.55
.nodeset v(xint.xa.xop.cm2)=1.35 v(xint.xa.xop.cmx)=1.3 v(xint.xa.xop.cmy)=1.3 v(xint.xa.xop.tcm)=0.35 v(int_cmc_out)=1.0 v(int_cmc_in)=1.0
.nodeset v(xint.xa.ens)={vdd} v(xint.xa.ensb)=0 v(xint.xa.enx)=0 v(xint.xa.eny)={vdd} v(xint.xa.enab)=0
.nodeset v(xint.xa.rss)={vdd} v(xint.xa.rssb)=0 v(xint.xa.rsx)=0 v(xint.xa.rsy)={vdd} v(xint.xa.rstb)=0
.nodeset v(xint.outb_p)=1.35 v(xint.outb_n)=1.35 v(xint.xb.ip)=1.35 v(xint.xb.in)=1.35 v(xint.xb.xop.ep)=0.6 v(xint.xb.xop.en)=0.6
.nodeset v(xint.xb.xop.cp)=1.2 v(xint.xb.xop.cn)=1.2 v(xint.xb.xop.d1p)=1.55 v(xint.xb.xop.d1n)=1.55 v(xint.xb.xop.cm1)=1.55
.nodeset v(xint.xb.xop.cm2)=1.35 v(xint.xb.xop.cmx)=1.3 v(xint.xb.xop.cmy)=1.3 v(xint.xb.xop.tcm)=0.35 v(xint.cmc_b)=1.0
.nodeset v(xint.xb.ens)=0 v(xint.xb.ensb)={vdd} v(xint.xb.enx)={vdd} v(xint.xb.eny)=0 v(xint.xb.enab)={vddd}
.nodeset v(xint.xb.rss)=0 v(xint.xb.rssb)={vdd} v(xint.xb.rsx)={vdd} v(xint.xb.rsy)=0 v(xint.xb.rstb)={vddd}
.nodeset v(xrst.out_p)=1.35 v(xrst.out_n)=1.35 v(xrst.xa.ip)=1.35 v(xrst.xa.in)=1.35 v(xrst.xa.xop.ep)=0.6 v(xrst.xa.xop.en)=0.6
.nodeset v(xrst.xa.xop.cp)=1.2 v(xrst.xa.xop.cn)=1.2 v(xrst.xa.xop.d1p)=1.55 v(xrst.xa.xop.d1n)=1.55 v(xrst.xa.xop.cm1)=1.55
.nodeset v(xrst.xa.xop.cm2)=1.35 v(xrst.xa.xop.cmx)=1.3 v(xrst.xa.xop.cmy)=1.3 v(xrst.xa.xop.tcm)=0.35 v(rst_cmc_out)=1.0 v(rst_cmc_in)=1.0
.nodeset v(xrst.xa.ens)=0 v(xrst.xa.ensb)={vdd} v(xrst.xa.enx)={vdd} v(xrst.xa.eny)=0 v(xrst.xa.enab)={vddd}
.nodeset v(xrst.xa.rss)=0 v(xrst.xa.rssb)={vdd} v(xrst.xa.rsx)={vdd} v(xrst.xa.rsy)=0 v(xrst.xa.rstb)={vddd}
.nodeset v(xrst.outb_p)=1.35 v(xrst.outb_n)=1.35 v(xrst.xb.ip)=1.35 v(xrst.xb.in)=1.35 v(xrst.xb.xop.ep)=0.6 v(xrst.xb.xop.en)=0.6
.nodeset v(xrst.xb.xop.cp)=1.2 v(xrst.xb.xop.cn)=1.2 v(xrst.xb.xop.d1p)=1.55 v(xrst.xb.xop.d1n)=1.55 v(xrst.xb.xop.cm1)=1.55
.nodeset v(xrst.xb.xop.cm2)=1.35 v(xrst.xb.xop.cmx)=1.3 v(xrst.xb.xop.cmy)=1.3 v(xrst.xb.xop.tcm)=0.35 v(xrst.cmc_b)=1.0
.nodeset v(xrst.xb.ens)={vdd} v(xrst.xb.ensb)=0 v(xrst.xb.enx)=0 v(xrst.xb.eny)={vdd} v(xrst.xb.enab)=0
.nodeset v(xrst.xb.rss)={vdd} v(xrst.xb.rssb)=0 v(xrst.xb.rsx)=0 v(xrst.xb.rsy)={vdd} v(xrst.xb.rstb)=0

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
print out_cm_v reset_out_cm_v cmc_v

* integrating, voltage then current injection
ac dec 40 1k 10G
let tv = -v(int_cmc_out) / v(int_cmc_in)
alter vbreak_int acmag = 0
alter iinject_int acmag = 1
ac dec 40 1k 10G
let ix = -i(vbreak_int)
let ti = -(1 - ix) / ix
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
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
alter iinject_int acmag = 0
alter vbreak_rst acmag = 1
ac dec 40 1k 10G
let tv = -v(rst_cmc_out) / v(rst_cmc_in)
alter vbreak_rst acmag = 0
alter iinject_rst acmag = 1
ac dec 40 1k 10G
let ix = -i(vbreak_rst)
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
rusage totalcputime
.endc
.end
