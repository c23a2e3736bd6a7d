model_path: interleaved slices with the mux, followers and DAC top plates, one input level a window

* The lines above this one (the corner's header and the slice's netlist) and sources.sp are
* written by joist_tally.model_bench into the run folder.
.include "$ROOT/cells/input_network.sp"
.include "$ROOT/cells/mux.sp"
.include "$ROOT/cells/emitter_follower.sp"
.include "$ROOT/cells/sar_dac.sp"
.include "$ROOT/cells/refbuf.sp"
.include "$ROOT/cells/logic_delays.sp"

* the two slices on the input network, loops closed as in cells/integrator.sp
.subckt model_integrator in_p in_n out_a_p out_a_n out_b_p out_b_n ena_a ena_b rst_a_n rst_b_n clk arst_n vocm vcas ibias_a ibias_b vdda vddd vss
xin in_p in_n sum_p sum_n cm vss input_network
xa sum_p sum_n out_a_p out_a_n out_a_p out_a_n cmc_a cmc_a ena_a rst_a_n clk arst_n vddd vddd arst_n vocm vcas ibias_a vdda vddd vss int_slice
xb sum_p sum_n out_b_p out_b_n out_b_p out_b_n cmc_b cmc_b ena_b rst_b_n clk vddd arst_n vddd arst_n vocm vcas ibias_b vdda vddd vss int_slice
.ends model_integrator

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* references and bias from the reference buffer, fed as in the whole circuit
vbandgap bg 0 1.2
rbandgap bg vbg 1k
xref vbg vrefp vrefn vocm vcas ibias_a ibias_b ibias_ef ibias_cmp cmc_ref cmc_ref vrefp vrefn vdda vddd 0 refbuf
xmload_cmp ibias_cmp ibias_cmp 0 0 sg13_hv_nmos w=4u l=1u ng=2   $ the comparator's bias diode

* input: the pattern sources of sources.sp through 50 ohm a side
.include "sources.sp"
rsource_p src_p in_p 50
rsource_n src_n in_n 50

* Windows alternate, A in even ones from edge 3 (start), B in odd ones. The logic presents each
* slice control one cycle early at the routed states' delay; mux and smp reach their level shifters
* through 1 kohm at the edge, as the timing cell would drive them.
.param period=2.003n
.param window={8 * period}
.param cycle={2 * window}
.param start={3 * period}
.param logic_delay={vddd < 1.17 ? logic_states_slow_max : vddd > 1.23 ? logic_states_fast_min : logic_states_typ_max}
vclock clock_src 0 pulse(0 {vddd} {period - 25p} 50p 50p {period/2 - 50p} {period})
rclock clock_src clk 50
varst arst_n 0 pwl(0 0 {period/2} 0 {period/2 + 50p} {vddd})
vena_a ena_a 0 pulse(0 {vddd} {start - period + logic_delay} 50p 50p {window - 50p} {cycle})
vena_b ena_b 0 pulse({vddd} 0 {start - period + logic_delay} 50p 50p {window - 50p} {cycle})
vrst_a rst_a_n 0 pulse(0 {vddd} {start - 2 * period + logic_delay} 50p 50p {12 * period - 50p} {cycle})
vrst_b rst_b_n 0 pulse({vddd} 0 {start + 2 * period + logic_delay} 50p 50p {4 * period - 50p} {cycle})
vmux_a mux_a_src 0 pulse(0 {vddd} {start + 2 * period} 50p 50p {window - 50p} {cycle})
vmux_b mux_b_src 0 pulse({vddd} 0 {start + 2 * period} 50p 50p {window - 50p} {cycle})
vsmp smp_src 0 pulse(0 {vddd} {start} 50p 50p {period - 50p} {window})
rmux_a mux_a_src mux_a 1k
rmux_b mux_b_src mux_b 1k
rsmp smp_src smp 1k

* integrators and their load: mux, follower, sampling switch and DAC top plates at mid code
xint in_p in_n out_a_p out_a_n out_b_p out_b_n ena_a ena_b rst_a_n rst_b_n clk arst_n vocm vcas ibias_a ibias_b vdda vddd 0 model_integrator
xmux out_a_p out_a_n out_b_p out_b_n base_p base_n mux_a mux_b vocm vdda vddd 0 mux
xef base_p base_n top_p top_n smp vcas ibias_ef vdda vddd 0 emitter_follower
xdac top_p top_n 0 vddd vddd vddd vddd vddd vddd vddd 0 0 0 0 0 0 vrefp vrefn vddd 0 sar_dac

* start: the whole circuit's operating point at the cold corner, then this bench's switch states
.include "$ROOT/benches/start_blocks_cold.sp"
* Plain numbers (VDDA 2.5 V, VDDD 1.2 V are close enough for a start): ngspice refuses a .nodeset
* with a braced value on a node that the netlist lacks, and the drivers' inner nodes are named
* xen.in_b on the schematic and xen_in_b on the extracted slice, so both names are set
.nodeset v(xint.xa.ens)=2.5 v(xint.xa.ensb)=0 v(xint.xa.rss)=0 v(xint.xa.rssb)=2.5
.nodeset v(xint.xb.ens)=0 v(xint.xb.ensb)=2.5 v(xint.xb.rss)=0 v(xint.xb.rssb)=2.5
.nodeset v(xint.xb.xen.in_b)=1.2 v(xint.xb.xen.in_d)=0 v(xint.xb.xen.dx)=1.2 v(xint.xb.xen.gx)=0 v(xint.xb.xen.leg_x)=1.2 v(xint.xb.xen.dy)=0 v(xint.xb.xen.gy)=1.2 v(xint.xb.xen.leg_y)=0
.nodeset v(xint.xb.xen_in_b)=1.2 v(xint.xb.xen_in_d)=0 v(xint.xb.xen_dx)=1.2 v(xint.xb.xen_gx)=0 v(xint.xb.xen_leg_x)=1.2 v(xint.xb.xen_dy)=0 v(xint.xb.xen_gy)=1.2 v(xint.xb.xen_leg_y)=0
.nodeset v(xint.xa.xrs.in_b)=1.2 v(xint.xa.xrs.in_d)=0 v(xint.xa.xrs.dx)=1.2 v(xint.xa.xrs.gx)=0 v(xint.xa.xrs.leg_x)=1.2 v(xint.xa.xrs.dy)=0 v(xint.xa.xrs.gy)=1.2 v(xint.xa.xrs.leg_y)=0
.nodeset v(xint.xa.xrs_in_b)=1.2 v(xint.xa.xrs_in_d)=0 v(xint.xa.xrs_dx)=1.2 v(xint.xa.xrs_gx)=0 v(xint.xa.xrs_leg_x)=1.2 v(xint.xa.xrs_dy)=0 v(xint.xa.xrs_gy)=1.2 v(xint.xa.xrs_leg_y)=0
.nodeset v(xint.xa.xen.in_b)=0 v(xint.xa.xen.in_d)=1.2 v(xint.xa.xen.dx)=0 v(xint.xa.xen.gx)=1.2 v(xint.xa.xen.leg_x)=0 v(xint.xa.xen.dy)=1.2 v(xint.xa.xen.gy)=0 v(xint.xa.xen.leg_y)=1.2
.nodeset v(xint.xa.xen_in_b)=0 v(xint.xa.xen_in_d)=1.2 v(xint.xa.xen_dx)=0 v(xint.xa.xen_gx)=1.2 v(xint.xa.xen_leg_x)=0 v(xint.xa.xen_dy)=1.2 v(xint.xa.xen_gy)=0 v(xint.xa.xen_leg_y)=1.2
.nodeset v(xint.xb.xrs.in_b)=1.2 v(xint.xb.xrs.in_d)=0 v(xint.xb.xrs.dx)=1.2 v(xint.xb.xrs.gx)=0 v(xint.xb.xrs.leg_x)=1.2 v(xint.xb.xrs.dy)=0 v(xint.xb.xrs.gy)=1.2 v(xint.xb.xrs.leg_y)=0
.nodeset v(xint.xb.xrs_in_b)=1.2 v(xint.xb.xrs_in_d)=0 v(xint.xb.xrs_dx)=1.2 v(xint.xb.xrs_gx)=0 v(xint.xb.xrs_leg_x)=1.2 v(xint.xb.xrs_dy)=0 v(xint.xb.xrs_gy)=1.2 v(xint.xb.xrs_leg_y)=0
* latches of the drivers as arst_n forces them: A steering, B not, both in reset
.nodeset v(xint.xa.xen.next_raw_b)=1.2 v(xint.xa.xen.next)=1.2 v(xint.xa.xen.next_b)=0 v(xint.xa.xen.master)=1.2 v(xint.xa.xen.master_b)=0
.nodeset v(xint.xa.xen_next_raw_b)=1.2 v(xint.xa.xen_next)=1.2 v(xint.xa.xen_next_b)=0 v(xint.xa.xen_master)=1.2 v(xint.xa.xen_master_b)=0
.nodeset v(xint.xb.xen.next_raw_b)=1.2 v(xint.xb.xen.next)=0 v(xint.xb.xen.next_b)=1.2 v(xint.xb.xen.master)=0 v(xint.xb.xen.master_b)=1.2
.nodeset v(xint.xb.xen_next_raw_b)=1.2 v(xint.xb.xen_next)=0 v(xint.xb.xen_next_b)=1.2 v(xint.xb.xen_master)=0 v(xint.xb.xen_master_b)=1.2
.nodeset v(xint.xa.xrs.next_raw_b)=1.2 v(xint.xa.xrs.next)=0 v(xint.xa.xrs.next_b)=1.2 v(xint.xa.xrs.master)=0 v(xint.xa.xrs.master_b)=1.2
.nodeset v(xint.xa.xrs_next_raw_b)=1.2 v(xint.xa.xrs_next)=0 v(xint.xa.xrs_next_b)=1.2 v(xint.xa.xrs_master)=0 v(xint.xa.xrs_master_b)=1.2
.nodeset v(xint.xb.xrs.next_raw_b)=1.2 v(xint.xb.xrs.next)=0 v(xint.xb.xrs.next_b)=1.2 v(xint.xb.xrs.master)=0 v(xint.xb.xrs.master_b)=1.2
.nodeset v(xint.xb.xrs_next_raw_b)=1.2 v(xint.xb.xrs_next)=0 v(xint.xb.xrs_next_b)=1.2 v(xint.xb.xrs_master)=0 v(xint.xb.xrs_master_b)=1.2

* The thermal nodes of every npn13G2 start at no temperature rise. Without them the operating
* point at the slow corner still goes to NaN, even from the quiet input.
.nodeset v(xint.xa.xop.xqp1.t)=0 v(xint.xa.xop.xqp2.t)=0 v(xint.xa.xop.xqp3.t)=0 v(xint.xa.xop.xqp4.t)=0 v(xint.xa.xop.xqp5.t)=0 v(xint.xa.xop.xqp6.t)=0 v(xint.xa.xop.xqp7.t)=0 v(xint.xa.xop.xqp8.t)=0
.nodeset v(xint.xa.xop.xqp9.t)=0 v(xint.xa.xop.xqp10.t)=0 v(xint.xa.xop.xqp11.t)=0 v(xint.xa.xop.xqp12.t)=0 v(xint.xa.xop.xqp13.t)=0 v(xint.xa.xop.xqp14.t)=0 v(xint.xa.xop.xqp15.t)=0 v(xint.xa.xop.xqp16.t)=0
.nodeset v(xint.xa.xop.xqn1.t)=0 v(xint.xa.xop.xqn2.t)=0 v(xint.xa.xop.xqn3.t)=0 v(xint.xa.xop.xqn4.t)=0 v(xint.xa.xop.xqn5.t)=0 v(xint.xa.xop.xqn6.t)=0 v(xint.xa.xop.xqn7.t)=0 v(xint.xa.xop.xqn8.t)=0
.nodeset v(xint.xa.xop.xqn9.t)=0 v(xint.xa.xop.xqn10.t)=0 v(xint.xa.xop.xqn11.t)=0 v(xint.xa.xop.xqn12.t)=0 v(xint.xa.xop.xqn13.t)=0 v(xint.xa.xop.xqn14.t)=0 v(xint.xa.xop.xqn15.t)=0 v(xint.xa.xop.xqn16.t)=0
.nodeset v(xint.xb.xop.xqp1.t)=0 v(xint.xb.xop.xqp2.t)=0 v(xint.xb.xop.xqp3.t)=0 v(xint.xb.xop.xqp4.t)=0 v(xint.xb.xop.xqp5.t)=0 v(xint.xb.xop.xqp6.t)=0 v(xint.xb.xop.xqp7.t)=0 v(xint.xb.xop.xqp8.t)=0
.nodeset v(xint.xb.xop.xqp9.t)=0 v(xint.xb.xop.xqp10.t)=0 v(xint.xb.xop.xqp11.t)=0 v(xint.xb.xop.xqp12.t)=0 v(xint.xb.xop.xqp13.t)=0 v(xint.xb.xop.xqp14.t)=0 v(xint.xb.xop.xqp15.t)=0 v(xint.xb.xop.xqp16.t)=0
.nodeset v(xint.xb.xop.xqn1.t)=0 v(xint.xb.xop.xqn2.t)=0 v(xint.xb.xop.xqn3.t)=0 v(xint.xb.xop.xqn4.t)=0 v(xint.xb.xop.xqn5.t)=0 v(xint.xb.xop.xqn6.t)=0 v(xint.xb.xop.xqn7.t)=0 v(xint.xb.xop.xqn8.t)=0
.nodeset v(xint.xb.xop.xqn9.t)=0 v(xint.xb.xop.xqn10.t)=0 v(xint.xb.xop.xqn11.t)=0 v(xint.xb.xop.xqn12.t)=0 v(xint.xb.xop.xqn13.t)=0 v(xint.xb.xop.xqn14.t)=0 v(xint.xb.xop.xqn15.t)=0 v(xint.xb.xop.xqn16.t)=0
.nodeset v(xef.xqp.t)=0 v(xef.xqn.t)=0

* mux and follower gate drive: A and the sampling switches off, B selected
.nodeset v(xmux.xlsa.x)=0 v(xmux.xlsa.x_b)={vdd} v(xmux.xlsa.in_b)={vddd} v(xmux.pgate_a)={vdd} v(xmux.ngate_a)=0
.nodeset v(xmux.xlsb.x)={vdd} v(xmux.xlsb.x_b)=0 v(xmux.xlsb.in_b)=0 v(xmux.pgate_b)=0 v(xmux.ngate_b)={vdd}
.nodeset v(xef.xls.x)=0 v(xef.xls.x_b)={vdd} v(xef.xls.in_b)={vddd} v(xef.gate_on)=0 v(xef.gate_off)={vdd}

.save v(out_a_p) v(out_a_n) v(out_b_p) v(out_b_n) v(top_p) v(top_n) v(vrefp) v(vrefn)
.save v(xint.xa.ip) v(xint.xa.in) v(xint.xb.ip) v(xint.xb.in)

* Shunt and device gmin as in the linearity bench, for a true operating point on the extracted slice.
* At reltol 1e-3 and 50 ps steps the held samples stayed within 0.3 mV of a run at 1e-4 and 20 ps
* (tt, extracted slice) in just over half its time, and KLU took another tenth off with the same
* samples.
.option itl1=1000 gmin=1e-11 rshunt=1e8 reltol=1e-3 klu

.control
set num_threads=1
tran 50p $&stop_cs 0 50p
set wr_vecnames
set wr_singlescale
wrdata path.txt v(out_a_p) v(out_a_n) v(out_b_p) v(out_b_n) v(top_p) v(top_n) v(vrefp) v(vrefn) v(xint.xa.ip) v(xint.xa.in) v(xint.xb.ip) v(xint.xb.in)
rusage totalcputime
.endc
.end
