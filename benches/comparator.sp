comparator: 4 mV decisions after 0.5 V overdrive from the DAC top-plate capacitance

.param period=2.003e-9
.csparam vdd_corner={vdd}
.csparam vddd_corner={vddd}

* supplies
vvdda vdda 0 {vdd}
vvddd vddd 0 {vddd}
vvdda_ref vdda_ref 0 {vdd}

* Bias from the reference buffer on its own supply, fed as in the whole circuit. Its 50 uA
* into the comparator is added to the comparator's power below, through vbias_sense.
vbandgap bg 0 1.2
rbandgap bg vbg 1k
xref vbg vrefp vrefn vocm vcas ibias_a ibias_b ibias_ef ibias_cmp cmc_ref cmc_ref vrefp vrefn vdda_ref vddd 0 refbuf
vbias_sense ibias_cmp ibias 0
.include "$ROOT/benches/start_refbuf_cold.sp"

* the other bias outputs into their blocks' input diodes
xmload_a ibias_a ibias_a 0 0 sg13_hv_nmos w=10u l=2u ng=2    $ op-amp unit mirror
xmload_b ibias_b ibias_b 0 0 sg13_hv_nmos w=10u l=2u ng=2    $ op-amp unit mirror
xmload_ef ibias_ef ibias_ef 0 0 sg13_hv_nmos w=2u l=1u ng=1  $ follower bias mirror

* bench clock with 50 ps edges, rising through half VDDD at 0.225 ns + k T
vclock clock_source 0 pulse(0 {vddd} 0.2n 50p 50p {period/2-50p} {period})
rclock clock_source clk 100
cwire_clk clk 0 5f   $ estimated wire load

* en low through cycle 0, raised 0.3 ns after the next rising edge as the logic would
venable enable_source 0 pwl(0 0 2.503n 0 2.553n {vddd})
renable enable_source en 100

* top plates: 0.45 pF each, set during the reset half through a bench switch and floating from
* 150 ps before clk falls until 100 ps after it rises again
vsample sample 0 pulse(0 1 0.325n 10p 10p 0.7515n {period})
vplate_p plate_source_p 0 pwl(0 0.5 2.203n 0.5 2.253n 0.750 4.206n 0.750 4.256n 0.498 6.209n 0.498
+ 6.259n 0.750 8.212n 0.750 8.262n 0.498 10.215n 0.498 10.265n 0.250 12.218n 0.250 12.268n 0.502
+ 14.221n 0.502 14.271n 0.250 16.224n 0.250 16.274n 0.502)
vplate_n plate_source_n 0 pwl(0 0.5 2.203n 0.5 2.253n 0.250 4.206n 0.250 4.256n 0.502 6.209n 0.502
+ 6.259n 0.250 8.212n 0.250 8.262n 0.502 10.215n 0.502 10.265n 0.750 12.218n 0.750 12.268n 0.498
+ 14.221n 0.498 14.271n 0.750 16.224n 0.750 16.274n 0.498)
ssample_p plate_source_p inp sample 0 sample_switch
ssample_n plate_source_n inn sample 0 sample_switch
.model sample_switch sw vt=0.5 vh=0 ron=100 roff=1e12
cplate_p inp 0 0.45p
cplate_n inn 0 0.45p
.ic v(inp)=0.5 v(inn)=0.5

xdut inp inn clk en out out_b ibias vdda vddd 0 comparator

* capture flop input and wire
cload_out out 0 10f
cload_out_b out_b 0 10f

.control
set num_threads=1
save v(clk) v(out) v(out_b) v(inp) v(inn) i(vvdda) i(vvddd) i(vbias_sense) v(ibias)
tran 5p 18.35n 0 5p
rusage time

let half = vddd_corner/2
let period = 2.003e-9
let wrong = 0
let resolve_pos = 0
let resolve_neg = 0
let kick = 0
let kick_diff = 0
let kick_diff_overdrive = 0
let vdiff = v(inp) - v(inn)
set wr_vecnames
set wr_singlescale
wrdata comparator_waveforms.txt v(clk) v(out) v(out_b) vdiff

* cycles 1 to 8: +0.5 V, -4 mV, +0.5 V, -4 mV, -0.5 V, +4 mV, -0.5 V, +4 mV
compose expected values 1 0 1 0 0 1 0 1
compose small values 0 1 0 1 0 1 0 1
let k = 1
while k <= 8
  let t_fall = 1.2265e-9 + k*period
  let t_open = t_fall - 0.15e-9
  let t_close = t_fall + period/2 + 0.1e-9
  let t_capture = t_fall + period/2 - 0.001e-9

  * decision at the next rising edge
  meas tran out_level find v(out) at=$&t_capture
  let decided = out_level gt half
  if decided ne expected[k-1]
    let wrong = wrong + 1
  end

  * delay from clk falling to out, 4 mV decisions only
  if small[k-1] eq 1
    let delay = 1
    if decided eq expected[k-1]
      let t_from = t_fall - 0.2e-9
      if expected[k-1] eq 1
        meas tran delay trig v(clk) val=$&half td=$&t_from fall=1 targ v(out) val=$&half td=$&t_from rise=1
        if delay > resolve_pos
          let resolve_pos = delay
        end
      else
        meas tran delay trig v(clk) val=$&half td=$&t_from fall=1 targ v(out) val=$&half td=$&t_from fall=1
        if delay > resolve_neg
          let resolve_neg = delay
        end
      end
    else
      let resolve_pos = 1
      let resolve_neg = 1
    end
  end

  * kickback while the plates float
  meas tran held_p find v(inp) at=$&t_open
  meas tran held_n find v(inn) at=$&t_open
  meas tran held_diff find vdiff at=$&t_open
  meas tran high_p max v(inp) from=$&t_open to=$&t_close
  meas tran low_p min v(inp) from=$&t_open to=$&t_close
  meas tran high_n max v(inn) from=$&t_open to=$&t_close
  meas tran low_n min v(inn) from=$&t_open to=$&t_close
  meas tran high_diff max vdiff from=$&t_open to=$&t_close
  meas tran low_diff min vdiff from=$&t_open to=$&t_close
  compose swings values high_p-held_p held_p-low_p high_n-held_n held_n-low_n
  if vecmax(swings) > kick
    let kick = vecmax(swings)
  end
  compose swings values high_diff-held_diff held_diff-low_diff
  if small[k-1] eq 1
    if vecmax(swings) > kick_diff
      let kick_diff = vecmax(swings)
    end
  else
    if vecmax(swings) > kick_diff_overdrive
      let kick_diff_overdrive = vecmax(swings)
    end
  end
  let k = k + 1
end

* supply power over cycles 1 to 8, with the bias current counted on VDDA
meas tran current_vdda avg i(vvdda) from=2.228e-9 to=18.252e-9
meas tran current_vddd avg i(vvddd) from=2.228e-9 to=18.252e-9
meas tran current_bias avg i(vbias_sense) from=2.228e-9 to=18.252e-9
let power = -vdd_corner*(current_vdda - current_bias) - vddd_corner*current_vddd

let resolve_pos_ns = resolve_pos*1e9
let resolve_neg_ns = resolve_neg*1e9
let resolve_ns = resolve_pos_ns
if resolve_neg_ns > resolve_ns
  let resolve_ns = resolve_neg_ns
end
if wrong > 0
  let resolve_ns = 1e6
end
let kickback_mv = kick*1e3
let kickback_diff_mv = kick_diff*1e3
let kickback_overdrive_diff_mv = kick_diff_overdrive*1e3
let comparator_power_mw = power*1e3
let vdda_current_ua = -(current_vdda - current_bias)*1e6
let vddd_current_ua = -current_vddd*1e6
let bias_current_ua = current_bias*1e6
let wrong_decisions = wrong
echo "resolve_ns = $&resolve_ns"
echo "resolve_pos_ns = $&resolve_pos_ns"
echo "resolve_neg_ns = $&resolve_neg_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "kickback_overdrive_diff_mv = $&kickback_overdrive_diff_mv"
echo "comparator_power_mw = $&comparator_power_mw"
echo "vdda_current_ua = $&vdda_current_ua"
echo "vddd_current_ua = $&vddd_current_ua"
echo "bias_current_ua = $&bias_current_ua"
rusage totalcputime
.endc

.end
