joist-tally digitizer: impulse counts 0 to 8 through the whole circuit

.include "$ROOT/cells/digitizer.sp"

.include "$ROOT/benches/drive.sp"
.include "$ROOT/benches/start_cold.sp"
.include "$ROOT/build/patterns/digitizer.sp"

* the routed logic's power at typical, a flow estimate, because d_cosim draws no current
.csparam logic_flow_mw = {logic_power_typ_mw}

.save i(vvdda) i(vvddd) v(xdig.xint.xa.ens) v(xdig.xint.xb.ens)
.save v(xdig.xref.colp) v(xdig.vrefp) v(xdig.xref.coln) v(xdig.vrefn)
.save v(xdig.xint.xa.cp) v(xdig.xint.xa.ep) v(xdig.xint.xa.cn) v(xdig.xint.xa.en)
.save v(xdig.xint.xb.cp) v(xdig.xint.xb.ep) v(xdig.xint.xb.cn) v(xdig.xint.xb.en) v(xdig.xef.col_p) v(xdig.xef.emit_p) v(xdig.xef.col_n) v(xdig.xef.emit_n)

* The whole-circuit transients run at reltol 1e-3. Against 1e-4 they gave the same 20 codes and
* held samples within 0.04 mV at tt, in about half the time.
.option reltol=1e-3

.control
set num_threads=1
* window 0 starts at 17.05 ns; the code of window 18 is read in phase 0 of window 20
tran 20p 343n 0 20p
eprvcd xdig.d_smp xdig.code_valid xdig.code_src xdig.code6 xdig.code5 xdig.code4 xdig.code3 xdig.code2 xdig.code1 xdig.code0 > codes.vcd

* power from both supplies over the 20 windows
meas tran idda avg i(vvdda) from=17.05n to=337.5n
meas tran iddd avg i(vvddd) from=17.05n to=337.5n
let power_analog_mw = -(idda * vdd_cs + iddd * vddd_cs) * 1000
let logic_flow_estimate_mw = logic_flow_mw
let power_mw = power_analog_mw + logic_flow_estimate_mw
print power_analog_mw logic_flow_estimate_mw power_mw

* Steering gates' crossing after the clock edge that starts window 2 (49.097 ns). The window
* itself opens earlier, because the outgoing switches stop conducting well before the gates cross.
meas tran a_closes when v(xdig.xint.xa.ens)={vdd_cs/2} rise=1 td=40n
meas tran b_opens when v(xdig.xint.xb.ens)={vdd_cs/2} fall=1 td=40n
let steering_crossing_ns = ((a_closes + b_opens) / 2 - 49.097e-9) * 1e9
print steering_crossing_ns

* highest V_CE of any npn13G2: reference followers, sampling followers and both op-amp pairs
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
  end
end
print max_vce_v
rusage totalcputime
.endc
.end
