joist-tally power-up: references, bias and integrator common modes after both supplies ramp

.include "$ROOT/cells/digitizer.sp"

* supplies and bandgap, 50 mV to full in 1 us
.param ramp=1u
.csparam ramp={ramp}
vvdda vdda 0 pwl(0 0.05 {ramp} {vdd})
vvddd vddd 0 pwl(0 0.05 {ramp} {vddd})
vbandgap bg 0 pwl(0 0.05 {ramp} 1.2)
rbandgap bg vbg 1k

* input source at the common mode, 1.35/2.5 of vdda throughout, 50 ohm per side
vsource_p src_p 0 pwl(0 0.027 {ramp} {vdd*0.54})
vsource_n src_n 0 pwl(0 0.027 {ramp} {vdd*0.54})
rsource_p src_p in_p 50
rsource_n src_n in_n 50

* clock held low and the control in reset, so no switch moves
vclock clock_src 0 0
rclock clock_src clk 50
vreset reset_src 0 0
rreset reset_src rst_n 1k

xdig in_p in_n clk rst_n vbg vdda vddd 0 digitizer

.save v(xdig.vrefp) v(xdig.vrefn) v(xdig.vocm) v(xdig.vcas) v(xdig.ibias_a) v(xdig.ibias_b) v(xdig.ibias_ef) v(xdig.ibias_cmp)
.save v(xdig.out_a_p) v(xdig.out_a_n) v(xdig.out_b_p) v(xdig.out_b_n)
.save v(xdig.xref.colp) v(xdig.xref.coln)
.save v(xdig.xef.col_p) v(xdig.xef.emit_p) v(xdig.xef.col_n) v(xdig.xef.emit_n)
.save v(xdig.xint.xa.cp) v(xdig.xint.xa.ep) v(xdig.xint.xa.cn) v(xdig.xint.xa.en)
.save v(xdig.xint.xb.cp) v(xdig.xint.xb.ep) v(xdig.xint.xb.cn) v(xdig.xint.xb.en)

.save v(vdda) v(vddd) v(xdig.mux_a) v(xdig.mux_b) v(xdig.smp) v(xdig.en)
.save v(xdig.bit_n6) v(xdig.bit_n5) v(xdig.bit_n4) v(xdig.bit_n3) v(xdig.bit_n2) v(xdig.bit_n1) v(xdig.bit_n0)
.save v(xdig.bit_p6) v(xdig.bit_p5) v(xdig.bit_p4) v(xdig.bit_p3) v(xdig.bit_p2) v(xdig.bit_p1) v(xdig.bit_p0)
.save v(xdig.xint.xa.ens) v(xdig.xint.xa.ensb) v(xdig.xint.xa.rss) v(xdig.xint.xa.rssb)
.save v(xdig.xint.xb.ens) v(xdig.xint.xb.ensb) v(xdig.xint.xb.rss) v(xdig.xint.xb.rssb)

.control
set num_threads=1

* ramp, then 4 us held
tran 1n 5u 0 5n
let level_cm_a = (v(xdig.out_a_p) + v(xdig.out_a_n)) / 2
let level_cm_b = (v(xdig.out_b_p) + v(xdig.out_b_n)) / 2
foreach node vrefp vrefn vocm vcas ibias_a ibias_b ibias_ef ibias_cmp
  let level_{$node} = v(xdig.{$node})
end

* settling bands: 0.5 LSB for the references and common modes, 10 mV for vcas,
* 2 mV (about 1% of the mirrored current) for the bias lines
let band_vrefp = 3.9m
let band_vrefn = 3.9m
let band_vocm = 3.9m
let band_cm_a = 3.9m
let band_cm_b = 3.9m
let band_vcas = 10m
let band_ibias_a = 2m
let band_ibias_b = 2m
let band_ibias_ef = 2m
let band_ibias_cmp = 2m

* The final level is the mean of the last 100 ns. A node whose last microsecond spans more than
* a tenth of its band is still moving; settle_us is then left unprinted, so the row fails.
let moving = 0
let settle_us = -1
foreach node vrefp vrefn vocm cm_a cm_b vcas ibias_a ibias_b ibias_ef ibias_cmp
  meas tran final_{$node} avg level_{$node} from=4.9u to=5u
  meas tran low_{$node} min level_{$node} from=4u to=5u
  meas tran high_{$node} max level_{$node} from=4u to=5u
  let error_{$node} = abs(level_{$node} - final_{$node})
  meas tran exit_{$node} when error_{$node}=band_{$node} cross=last
  let late = (exit_{$node} - ramp) * 1e6
  let settle_{$node}_us = (late + abs(late)) / 2
  print settle_{$node}_us
  let span = high_{$node} - low_{$node}
  let band = band_{$node}
  if span > band / 10
    echo powerup: $node still moving at the end of the run
    let moving = moving + 1
  end
  let settle = settle_{$node}_us
  if settle > settle_us
    let settle_us = settle
    set last_node = $node
  end
end
if moving = 0
  print settle_us
  echo last to settle: $last_node
end

* collector-emitter voltage of every npn13G2; the 16 devices of each pair half share their nodes
let vce_vrefp_buffer = v(xdig.xref.colp) - v(xdig.vrefp)
let vce_vrefn_buffer = v(xdig.xref.coln) - v(xdig.vrefn)
let vce_follower_p = v(xdig.xef.col_p) - v(xdig.xef.emit_p)
let vce_follower_n = v(xdig.xef.col_n) - v(xdig.xef.emit_n)
let vce_pair_a_p = v(xdig.xint.xa.cp) - v(xdig.xint.xa.ep)
let vce_pair_a_n = v(xdig.xint.xa.cn) - v(xdig.xint.xa.en)
let vce_pair_b_p = v(xdig.xint.xb.cp) - v(xdig.xint.xb.ep)
let vce_pair_b_n = v(xdig.xint.xb.cn) - v(xdig.xint.xb.en)
let max_vce_v = -1
foreach device vrefp_buffer vrefn_buffer follower_p follower_n pair_a_p pair_a_n pair_b_p pair_b_n
  meas tran vce_{$device}_v max vce_{$device}
  let vce = vce_{$device}_v
  if vce > max_vce_v
    let max_vce_v = vce
    set highest = $device
  end
end
print max_vce_v
echo highest V_CE: $highest

* Retimed controls under rst_n with the clock held: the timing cell's controls, the SAR register's
* bit cells and the slices' switch gates, which stand for their drivers' retiming stages. From
* 0.7 us (VDDD above 0.85 V) every one must sit in its reset state, a high above three quarters of
* its own supply and a low below a quarter.
let reset_state_violations = 0
foreach node mux_a mux_b smp en bit_n5 bit_n4 bit_n3 bit_n2 bit_n1 bit_n0 bit_p6
  let level_share_{$node} = v(xdig.{$node}) / v(vddd)
  meas tran share_{$node} max level_share_{$node} from=0.7u to=5u
  let share = share_{$node}
  if share > 0.25
    echo powerup: $node left its reset state
    let reset_state_violations = reset_state_violations + 1
  end
end
foreach node bit_n6 bit_p5 bit_p4 bit_p3 bit_p2 bit_p1 bit_p0
  let level_share_{$node} = v(xdig.{$node}) / v(vddd)
  meas tran share_{$node} min level_share_{$node} from=0.7u to=5u
  let share = share_{$node}
  if share < 0.75
    echo powerup: $node left its reset state
    let reset_state_violations = reset_state_violations + 1
  end
end
foreach gate xa.ensb xa.rss xb.ens xb.rss
  let level_share_gate = v(xdig.xint.{$gate}) / v(vdda)
  meas tran share max level_share_gate from=0.7u to=5u
  if share > 0.25
    echo powerup: switch gate $gate left its reset state
    let reset_state_violations = reset_state_violations + 1
  end
end
foreach gate xa.ens xa.rssb xb.ensb xb.rssb
  let level_share_gate = v(xdig.xint.{$gate}) / v(vdda)
  meas tran share min level_share_gate from=0.7u to=5u
  if share < 0.75
    echo powerup: switch gate $gate left its reset state
    let reset_state_violations = reset_state_violations + 1
  end
end
print reset_state_violations
rusage totalcputime
.endc
.end
