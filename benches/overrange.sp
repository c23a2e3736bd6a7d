joist-tally overrange: one window at twice full scale, then the same counts again

.include "$ROOT/cells/digitizer.sp"

.include "$ROOT/benches/drive.sp"
.include "$ROOT/benches/start_cold.sp"
.include "$ROOT/build/patterns/overrange.sp"

.save v(xdig.xref.colp) v(xdig.vrefp) v(xdig.xref.coln) v(xdig.vrefn)
.save v(xdig.xint.xa.cp) v(xdig.xint.xa.ep) v(xdig.xint.xa.cn) v(xdig.xint.xa.en)
.save v(xdig.xint.xb.cp) v(xdig.xint.xb.ep) v(xdig.xint.xb.cn) v(xdig.xint.xb.en)
.save v(xdig.xef.col_p) v(xdig.xef.emit_p) v(xdig.xef.col_n) v(xdig.xef.emit_n)
.save v(xdig.out_a_p) v(xdig.out_a_n)

* The whole-circuit transients run at reltol 1e-3. Against 1e-4 they gave the same 20 codes and
* held samples within 0.04 mV at tt, in about half the time.
.option reltol=1e-3

.control
set num_threads=1
* window 0 starts at 17.05 ns; the code of window 6 is read in phase 0 of window 8
tran 20p 151n 0 20p
eprvcd xdig.d_smp xdig.code_valid xdig.code_src xdig.code6 xdig.code5 xdig.code4 xdig.code3 xdig.code2 xdig.code1 xdig.code0 > codes.vcd

* integrator A's highest output over the overrange window, 81.15 to 97.18 ns, and its sample
let out_a = v(xdig.out_a_p) - v(xdig.out_a_n)
meas tran overrange_out_a_v max out_a from=81n to=100n

* highest V_CE of any npn13G2 over the whole run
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
rusage totalcputime
.endc
.end
