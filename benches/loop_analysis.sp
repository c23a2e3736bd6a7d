* Loop analysis shared by the op-amp loop benches: both configurations of loop_pair, their breaks and the AC runs

vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* integrating: A steers the input, B is in reset
xint int_out_p int_out_n int_fb_p int_fb_n vdda vddd loop_pair ena_a={vddd} rst_a_n={vddd}
vbreak_int_p int_fb_p int_out_p dc 0 ac 0.5
vbreak_int_n int_fb_n int_out_n dc 0 ac 0.5 180
iinject_int_p 0 int_out_p dc 0 ac 0
iinject_int_n 0 int_out_n dc 0 ac 0 180

* reset: A is in reset, B steers the input
xrst rst_out_p rst_out_n rst_fb_p rst_fb_n vdda vddd loop_pair ena_b={vddd} rst_b_n={vddd}
vbreak_rst_p rst_fb_p rst_out_p dc 0 ac 0
vbreak_rst_n rst_fb_n rst_out_n dc 0 ac 0 180
iinject_rst_p 0 rst_out_p dc 0 ac 0
iinject_rst_n 0 rst_out_n dc 0 ac 0 180

.include "$ROOT/benches/double_injection.sp"

* Start Newton near the operating point and give it more iterations. From the default start
* the npn13G2 self-heating goes to NaN at every corner but tt, and gmin and source stepping fail.
.option itl1=1000
.include "$ROOT/benches/start_loop_cold.sp"

* The sampling path's gate drive as each configuration selects it (plain numbers: a braced value
* is refused on a node that the netlist lacks), and its followers' thermal nodes at no rise.
.nodeset v(xint.xload.xmux.xlsa.x)=2.5 v(xint.xload.xmux.xlsa.x_b)=0 v(xint.xload.xmux.xlsa.in_b)=0 v(xint.xload.xmux.pgate_a)=0 v(xint.xload.xmux.ngate_a)=2.5
.nodeset v(xint.xload.xmux.xlsb.x)=0 v(xint.xload.xmux.xlsb.x_b)=2.5 v(xint.xload.xmux.xlsb.in_b)=1.2 v(xint.xload.xmux.pgate_b)=2.5 v(xint.xload.xmux.ngate_b)=0
.nodeset v(xrst.xload.xmux.xlsa.x)=0 v(xrst.xload.xmux.xlsa.x_b)=2.5 v(xrst.xload.xmux.xlsa.in_b)=1.2 v(xrst.xload.xmux.pgate_a)=2.5 v(xrst.xload.xmux.ngate_a)=0
.nodeset v(xrst.xload.xmux.xlsb.x)=2.5 v(xrst.xload.xmux.xlsb.x_b)=0 v(xrst.xload.xmux.xlsb.in_b)=0 v(xrst.xload.xmux.pgate_b)=0 v(xrst.xload.xmux.ngate_b)=2.5
.nodeset v(xint.xload.xef.xls.x)=2.5 v(xint.xload.xef.xls.x_b)=0 v(xint.xload.xef.xls.in_b)=0 v(xint.xload.xef.gate_on)=2.5 v(xint.xload.xef.gate_off)=0
.nodeset v(xrst.xload.xef.xls.x)=2.5 v(xrst.xload.xef.xls.x_b)=0 v(xrst.xload.xef.xls.in_b)=0 v(xrst.xload.xef.gate_on)=2.5 v(xrst.xload.xef.gate_off)=0
.nodeset v(xint.xload.xef.xqp.t)=0 v(xint.xload.xef.xqn.t)=0 v(xrst.xload.xef.xqp.t)=0 v(xrst.xload.xef.xqn.t)=0

* A 100 Mohm shunt at every node. With the 1 Tohm of the configuration, and still with 1 Gohm on
* the extracted slice, Newton ends with a NaN in an npn13G2 temperature limiter and only the
* transient fallback converges. 100 Mohm is a thousand times the op-amp's highest node impedance,
* the 100 kohm common-mode sense resistors, so it moves the loop gain by about 0.1 %. Each deck sets
* its own device gmin before it includes this file.
.option rshunt=1e8

.control
set num_threads=1

* operating point, also kept for the start file
op
set wr_vecnames
set wr_singlescale
wrdata operating_point.txt all
let out_cm_v = (v(int_out_p) + v(int_out_n)) / 2
let out_diff_v = v(int_out_p) - v(int_out_n)
let reset_out_cm_v = (v(rst_out_p) + v(rst_out_n)) / 2
let vdda_current_ma = -i(vdda) * 1000
let bias_current_ua = i(v.xint.vmeter_a) * 1e6
print out_cm_v out_diff_v reset_out_cm_v vdda_current_ma bias_current_ua

* Voltage, then current injection, into both loops at once. The two configurations share only the
* ideal supplies, so each sees its own injection alone, and two AC runs need two operating points
* instead of four.
alter vbreak_int_p acmag = 0.5
alter vbreak_int_n acmag = 0.5
alter vbreak_rst_p acmag = 0.5
alter vbreak_rst_n acmag = 0.5
ac dec 40 1k 10G
let tv_int = -(v(int_out_p) - v(int_out_n)) / (v(int_fb_p) - v(int_fb_n))
let tv_rst = -(v(rst_out_p) - v(rst_out_n)) / (v(rst_fb_p) - v(rst_fb_n))
alter vbreak_int_p acmag = 0
alter vbreak_int_n acmag = 0
alter vbreak_rst_p acmag = 0
alter vbreak_rst_n acmag = 0
alter iinject_int_p acmag = 0.5
alter iinject_int_n acmag = 0.5
alter iinject_rst_p acmag = 0.5
alter iinject_rst_n acmag = 0.5
ac dec 40 1k 10G
let ix_int = -(i(vbreak_int_p) - i(vbreak_int_n))
let ix_rst = -(i(vbreak_rst_p) - i(vbreak_rst_n))

* integrating
let t = double_injection(ac1.tv_int, ix_int)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac ugf_int when tdb=0 fall=1
meas ac ph_int find tph at=ugf_int
let pm_integrating_deg = 180 + ph_int
let ugf_integrating_mhz = ugf_int / 1e6
print pm_integrating_deg ugf_integrating_mhz
wrdata loop_integrating.txt tdb tph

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
wrdata loop_reset.txt tdb tph

* worse of the two
let phase_margin_deg = (pm_integrating_deg + pm_reset_deg - abs(pm_integrating_deg - pm_reset_deg)) / 2
let unity_gain_mhz = (ugf_integrating_mhz + ugf_reset_mhz - abs(ugf_integrating_mhz - ugf_reset_mhz)) / 2
print phase_margin_deg unity_gain_mhz
rusage time
rusage totalcputime
.endc
.end
