joist-tally digitizer: impulse counts 0 to 8 through the whole circuit

.include "$ROOT/cells/digitizer.sp"

.include "$ROOT/benches/drive.sp"
.include "$ROOT/benches/start_hand.sp"
.include "$ROOT/build/patterns/digitizer.sp"

.save i(vvdda) i(vvddd) v(xdig.xint.xa.ens) v(xdig.xint.xb.ens) v(xdig.xef.col_p) v(xdig.xef.emit_p) v(xdig.xef.col_n) v(xdig.xef.emit_n)

.control
set num_threads=1
* window 0 starts at 17.05 ns; the code of window 18 is read in phase 0 of window 20
tran 20p 343n 0 20p
eprvcd xdig.d_smp xdig.code_valid xdig.code_src xdig.code6 xdig.code5 xdig.code4 xdig.code3 xdig.code2 xdig.code1 xdig.code0 > codes.vcd

* power from both supplies over the 20 windows
meas tran idda avg i(vvdda) from=17.05n to=337.5n
meas tran iddd avg i(vvddd) from=17.05n to=337.5n
let power_analog_mw = -(idda * vdd_cs + iddd * vddd_cs) * 1000
let logic_estimate_mw = 1.2
let power_mw = power_analog_mw + logic_estimate_mw
print power_analog_mw logic_estimate_mw power_mw

* Clock edge to window, taken where A's steering switches close and B's open, halfway between
* the two gate crossings; window 2 starts on the clock edge at 49.097 ns
meas tran a_closes when v(xdig.xint.xa.ens)={vdd_cs/2} rise=1 td=40n
meas tran b_opens when v(xdig.xint.xb.ens)={vdd_cs/2} fall=1 td=40n
let t_w_ns = ((a_closes + b_opens) / 2 - 49.097e-9) * 1e9
print t_w_ns

* highest V_CE of any npn13G2
let vce_ef_p = v(xdig.xef.col_p) - v(xdig.xef.emit_p)
let vce_ef_n = v(xdig.xef.col_n) - v(xdig.xef.emit_n)
let vce_ef = (vce_ef_p + vce_ef_n) / 2 + abs(vce_ef_p - vce_ef_n) / 2
meas tran max_vce_v max vce_ef
rusage totalcputime
.endc
.end
