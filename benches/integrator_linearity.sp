integrator_linearity: nine constant inputs across the full scale, end-point INL of slice A

.include "$ROOT/cells/integrator.sp"

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}

* references and bias from the reference buffer, fed as in the whole circuit
vbandgap bg 0 1.2
rbandgap bg vbg 1k
xref vbg vrefp vrefn vocm vcas ibias_a ibias_b ibias_ef ibias_cmp cmc_ref cmc_ref vrefp vrefn vdda vddd 0 refbuf
xmload_cmp ibias_cmp ibias_cmp 0 0 sg13_hv_nmos w=4u l=1u ng=2   $ the comparator's bias diode

* timing: A integrates from the clock edge at start for one window, in every other window
.param period=2.003n
.param window={8 * period}
.param cycle={2 * window}
.param start={3 * period}
.param change={start + window + 2.5 * period}
.param edge=200p

* Differential source levels, level i at (i - 4) * step + shift. The .control section sets step
* and shift from a pilot run; the values here fit the typical gain.
.param common_mode=1.35
.param step=0.286
.param shift=0
.param level0={shift - 4 * step}
.param level1={shift - 3 * step}
.param level2={shift - 2 * step}
.param level3={shift - step}
.param level4={shift}
.param level5={shift + step}
.param level6={shift + 2 * step}
.param level7={shift + 3 * step}
.param level8={shift + 4 * step}

* input: quiet for the operating point, then one level a cycle, changed in phase 2 of the window
* after A's, once A is sampled
* Run order 0 8 1 7 2 6 3 5 4: the ends come first so that the pilot needs only two cycles, and
* every later window follows one of the other sign, the hardest history for A's reset.
vsource_p src_p 0 pwl(0 {common_mode} {period} {common_mode} {period + edge} {common_mode + level0 / 2}
+ {change} {common_mode + level0 / 2} {change + edge} {common_mode + level8 / 2}
+ {change + cycle} {common_mode + level8 / 2} {change + cycle + edge} {common_mode + level1 / 2}
+ {change + 2 * cycle} {common_mode + level1 / 2} {change + 2 * cycle + edge} {common_mode + level7 / 2}
+ {change + 3 * cycle} {common_mode + level7 / 2} {change + 3 * cycle + edge} {common_mode + level2 / 2}
+ {change + 4 * cycle} {common_mode + level2 / 2} {change + 4 * cycle + edge} {common_mode + level6 / 2}
+ {change + 5 * cycle} {common_mode + level6 / 2} {change + 5 * cycle + edge} {common_mode + level3 / 2}
+ {change + 6 * cycle} {common_mode + level3 / 2} {change + 6 * cycle + edge} {common_mode + level5 / 2}
+ {change + 7 * cycle} {common_mode + level5 / 2} {change + 7 * cycle + edge} {common_mode + level4 / 2})
vsource_n src_n 0 pwl(0 {common_mode} {period} {common_mode} {period + edge} {common_mode - level0 / 2}
+ {change} {common_mode - level0 / 2} {change + edge} {common_mode - level8 / 2}
+ {change + cycle} {common_mode - level8 / 2} {change + cycle + edge} {common_mode - level1 / 2}
+ {change + 2 * cycle} {common_mode - level1 / 2} {change + 2 * cycle + edge} {common_mode - level7 / 2}
+ {change + 3 * cycle} {common_mode - level7 / 2} {change + 3 * cycle + edge} {common_mode - level2 / 2}
+ {change + 4 * cycle} {common_mode - level2 / 2} {change + 4 * cycle + edge} {common_mode - level6 / 2}
+ {change + 5 * cycle} {common_mode - level6 / 2} {change + 5 * cycle + edge} {common_mode - level3 / 2}
+ {change + 6 * cycle} {common_mode - level3 / 2} {change + 6 * cycle + edge} {common_mode - level5 / 2}
+ {change + 7 * cycle} {common_mode - level5 / 2} {change + 7 * cycle + edge} {common_mode - level4 / 2})
rsource_p src_p in_p 50
rsource_n src_n in_n 50

* Clock edges cross vddd/2 at start + n period from the first at one period. The logic presents
* each slice control one cycle ahead, the routed states' delay after the edge before the one that
* takes it, and drives it with no series resistance; the mux and sampling controls go through
* gate-drive resistance to their own level shifters. arst_n holds both slices in reset, A steering, through
* the operating point and lets go before the first edge.
* B stays in reset and takes the input current outside A's windows, so the summing nodes never float.
.include "$ROOT/cells/logic_delays.sp"
.param logic_delay={vddd < 1.17 ? logic_states_slow_max : vddd > 1.23 ? logic_states_fast_min : logic_states_typ_max}
vclock clock_src 0 pulse(0 {vddd} {period - 25p} 50p 50p {period/2 - 50p} {period})
rclock clock_src clk 50
varst arst_n 0 pwl(0 0 {period/2} 0 {period/2 + 50p} {vddd})
vena_a ena_a 0 pulse(0 {vddd} {start - period + logic_delay} 50p 50p {window - 50p} {cycle})
vena_b ena_b 0 pulse({vddd} 0 {start - period + logic_delay} 50p 50p {window - 50p} {cycle})
vrst_a rst_a_n 0 pulse(0 {vddd} {start - 2 * period + logic_delay} 50p 50p {12 * period - 50p} {cycle})
vrst_b rst_b_n 0 0
vmux_a mux_a_src 0 pulse(0 {vddd} {start + 2 * period} 50p 50p {window - 50p} {cycle})
vmux_b mux_b_src 0 pulse({vddd} 0 {start + 2 * period} 50p 50p {window - 50p} {cycle})
vsmp smp_src 0 pulse(0 {vddd} {start} 50p 50p {period - 50p} {window})
rmux_a mux_a_src mux_a 1k
rmux_b mux_b_src mux_b 1k
rsmp smp_src smp 1k

* integrators and their load: mux, follower, sampling switch and DAC top plates at mid code
xint in_p in_n out_a_p out_a_n out_b_p out_b_n ena_a ena_b rst_a_n rst_b_n clk arst_n vocm vcas ibias_a ibias_b vdda vddd 0 integrator
xmux out_a_p out_a_n out_b_p out_b_n base_p base_n mux_a mux_b vocm vdda vddd 0 mux
xef base_p base_n top_p top_n smp vcas ibias_ef vdda vddd 0 emitter_follower
xdac top_p top_n 0 vddd vddd vddd vddd vddd vddd vddd 0 0 0 0 0 0 vrefp vrefn vddd 0 sar_dac

* Newton starts from the whole circuit's operating point at the cold corner; the lines below
* then set this bench's own switch states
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

* read times for the .control section
.csparam pilot_step_cs={step}
.csparam pilot_shift_cs={shift}
.csparam cycle_cs={cycle}
.csparam before_cs={start - 100p}
.csparam read_cs={start + window + 1.5 * period}
.csparam middle_cs={start + window / 2}
.csparam pilot_stop_cs={start + cycle + window + 2 * period}
.csparam stop_cs={start + 8 * cycle + window + 2 * period}

.save v(in_p) v(in_n) v(out_a_p) v(out_a_n) v(base_p) v(base_n) v(top_p) v(top_n)

* A 100 Mohm shunt on every node and 10 pS device gmin, as in the loop benches: with them Newton
* reaches a true operating point at the fast-hot-low crossing on the extracted slice, where it
* otherwise needed ngspice's transient fallback. 100 Mohm leaks 10 nA at 1 V, 0.16 fC a window.
.option itl1=1000 gmin=1e-11 rshunt=1e8

.control
set num_threads=1

* pilot: the two ends at the typical step
* Level 8 starts from what the reset left of level 0, so the new ends allow for that residue.
tran 20p $&pilot_stop_cs 0 20p
let output = v(out_a_p) - v(out_a_n)
let before_high = before_cs + cycle_cs
let read_high = read_cs + cycle_cs
meas tran pilot_start_low find output at=$&before_cs
meas tran pilot_low find output at=$&read_cs
meas tran pilot_start_high find output at=$&before_high
meas tran pilot_high find output at=$&read_high
let pilot_gain = (pilot_high - pilot_start_high - pilot_low + pilot_start_low) / (8 * pilot_step_cs)
let pilot_offset = pilot_low - pilot_start_low - pilot_gain * (pilot_shift_cs - 4 * pilot_step_cs)
let pilot_residue = pilot_start_high / pilot_low
let lowest = (-0.5 - pilot_start_low - pilot_offset) / pilot_gain
let highest = (0.5 + 0.5 * pilot_residue - pilot_offset) / pilot_gain
let new_step = (highest - lowest) / 8
let new_shift = lowest + 4 * new_step
alterparam step = $&new_step
alterparam shift = $&new_shift
rusage time
reset

* nine levels, run order 0 8 1 7 2 6 3 5 4
tran 20p $&stop_cs 0 20p
let output = v(out_a_p) - v(out_a_n)
let plates = v(top_p) - v(top_n)
let drop_p = v(out_a_p) - v(base_p)
let drop_n = v(out_a_n) - v(base_n)
let pin = v(in_p) - v(in_n)
let cycle_index = 0
foreach level 0 8 1 7 2 6 3 5 4
  let t_before = before_cs + cycle_index * cycle_cs
  let t_read = read_cs + cycle_index * cycle_cs
  meas tran start_{$level} find output at=$&t_before
  meas tran held_{$level} find output at=$&t_read
  meas tran plate_{$level} find plates at=$&t_read
  let integrated_{$level} = held_{$level} - start_{$level}
  let cycle_index = cycle_index + 1
end
let t_low = middle_cs
let t_high = middle_cs + cycle_cs
meas tran pin_low find pin at=$&t_low
meas tran pin_high find pin at=$&t_high

* full scale, gain and reset residue
* Level 8 runs right after level 0, so its start shows what A's reset leaves of the -0.5 V end.
let full_scale_low_v = held_0
let full_scale_high_v = held_8
let gain = (integrated_8 - integrated_0) / (pin_high - pin_low)
let reset_residue_pct = 100 * abs(start_8 / held_0)
print full_scale_low_v full_scale_high_v gain reset_residue_pct

* end-point line of the integrated steps
* Each window's own step is judged, output at the read less output at the window start, so the
* reset residue above stays out of the INL.
let worst = 0
foreach level 0 1 2 3 4 5 6 7 8
  let deviation = integrated_{$level} - integrated_0 - (integrated_8 - integrated_0) * $level / 8
  let deviation_{$level}_mv = deviation * 1000
  print deviation_{$level}_mv
  let worst = (worst + abs(deviation) + abs(worst - abs(deviation))) / 2
end

* Print the figure only when both ends reach the full scale within 2 %; a short span would
* judge the integrator over less than its range.
let high_miss = abs(full_scale_high_v - 0.5)
let low_miss = abs(full_scale_low_v + 0.5)
if (high_miss < 0.01) & (low_miss < 0.01)
  let inl_pct = worst * 100
  print inl_pct
else
  echo "full scale missed by $&high_miss V at the top and $&low_miss V at the bottom, so no inl_pct"
end

* top plates: the same levels through the mux, the followers and the sampling switches
* Each held sample also carries what A's reset left, which the integrated steps above take out. It
* is taken out here at the chain's own gain, from the integrator output at the window start.
let chain_gain = (plate_8 - plate_0) / (held_8 - held_0)
foreach level 0 1 2 3 4 5 6 7 8
  let plate_step_{$level} = plate_{$level} - chain_gain * start_{$level}
end
let top_plate_low_v = plate_0
let top_plate_high_v = plate_8
let plate_span = plate_step_8 - plate_step_0
let plate_worst = 0
foreach level 0 1 2 3 4 5 6 7 8
  let deviation = plate_step_{$level} - plate_step_0 - plate_span * $level / 8
  let top_plate_deviation_{$level}_mv = deviation * 1000
  print top_plate_deviation_{$level}_mv
  let plate_worst = (plate_worst + abs(deviation) + abs(plate_worst - abs(deviation))) / 2
end
let top_plate_inl_pct = 100 * plate_worst / plate_span
print chain_gain top_plate_low_v top_plate_high_v top_plate_inl_pct

* mux drop at both ends of the swing, base below the integrator output
let t_read_low = read_cs
let t_read_high = read_cs + cycle_cs
meas tran drop_p_low find drop_p at=$&t_read_low
meas tran drop_n_low find drop_n at=$&t_read_low
meas tran drop_p_high find drop_p at=$&t_read_high
meas tran drop_n_high find drop_n at=$&t_read_high
compose drops values drop_p_low drop_n_low drop_p_high drop_n_high
let mux_drop_max_mv = 1000 * vecmax(abs(drops))
print mux_drop_max_mv
rusage time
.endc
.end
