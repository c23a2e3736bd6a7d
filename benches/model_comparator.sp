model_comparator: top-plate capacitance, DAC unit, references, comparator offset and noise

* The corner's header and the slice's netlist are placed above this line by joist_tally.model_bench.
.include "$ROOT/cells/emitter_follower.sp"
.include "$ROOT/cells/sar_dac.sp"
.include "$ROOT/cells/comparator.sp"
.include "$ROOT/cells/refbuf.sp"

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* references and bias from the reference buffer, fed as in the whole circuit
vbandgap bg 0 1.2
rbandgap bg vbg 1k
xref vbg vrefp vrefn vocm vcas ibias_a ibias_b ibias_ef ibias_cmp cmc_ref cmc_ref vrefp vrefn vdda vddd 0 refbuf
xmload_a ibias_a ibias_a 0 0 sg13_hv_nmos w=10u l=2u ng=2   $ op-amp unit mirror
xmload_b ibias_b ibias_b 0 0 sg13_hv_nmos w=10u l=2u ng=2   $ op-amp unit mirror
.include "$ROOT/benches/start_refbuf_cold.sp"

* Top plates as the comparator sees them while it decides: DAC at mid code, followers running from
* vocm with their sampling switches open, comparator in its reset phase (clk high) with its
* preamplifier on. The 1 Gohm resistors only set the floating plates' DC level; above 1 kHz the
* plates' own capacitance shunts their noise.
xef vocm vocm top_p top_n 0 vcas ibias_ef vdda vddd 0 emitter_follower
xdac top_p top_n 0 vddd vddd vddd vddd vddd vddd vddd 0 0 0 0 0 0 vrefp vrefn vddd 0 sar_dac
xcmp top_p top_n vddd vddd out out_b ibias_cmp vdda vddd 0 comparator
vplate plate_level 0 0.5
rplate_p plate_level top_p 1g
rplate_n plate_level top_n 1g
itop_p 0 top_p dc 0 ac 1
cload_out out 0 10f
cload_out_b out_b 0 10f

* one DAC unit on its own, driven from an ideal source for its capacitance at this corner
vunit unit_top 0 dc 0.5 ac 1
xunit unit_top 0 dac_unit

.option itl1=1000

.control
set num_threads=1
op
let reference_v = v(vrefp) - v(vrefn)
let preamp_rest_v = v(xcmp.pre_n) - v(xcmp.pre_p)
let plate_rest_v = v(top_p) - v(top_n)
print reference_v preamp_rest_v plate_rest_v

* capacitance of one top plate and of one unit, and the preamplifier's gain, at 10 MHz
ac lin 1 10meg 10meg
let omega = 2 * pi * 10e6
let top_plate_f = imag(1 / v(top_p)) / omega
let unit_f = -imag(i(vunit)) / omega
let preamp_gain = real((v(xcmp.pre_n) - v(xcmp.pre_p)) / (v(top_p) - v(top_n)))
print top_plate_f unit_f preamp_gain

* Preamplifier output noise from 1 MHz to 20 GHz. ngspice has no periodic noise analysis and its
* devices are silent in transient, so this static figure is only an estimate of the latch's noise.
noise v(xcmp.pre_n, xcmp.pre_p) itop_p dec 20 1meg 20g
setplot noise2
print onoise_total
rusage totalcputime
.endc
.end
