refbuf loop bench: differential, common-mode, vcas and bias loop gains under two DACs, droop, start-up and bias drift

* supplies and the bench bandgap
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vbgs vbgsrc 0 1.2
rbg vbgsrc vbg 1k
.csparam vddv={vdd}
.csparam vdddv={vddd}

* buffer under test; each loop is closed through a zero-volt source, and the loop gain comes
* from a voltage and a current injection at that point (Middlebrook), because at the
* common-mode break neither side's impedance dominates at high frequency
xdut vbg vrefp vrefn vocm vcas ia ib ief icmp cmco cmci fbp fbn vdda vddd 0 refbuf
vjp fbp vrefp dc 0 ac 0
vjn fbn vrefn dc 0 ac 0
vjc cmci cmco dc 0 ac 0
ijp 0 vrefp dc 0 ac 0
ijn 0 vrefn dc 0 ac 0
ijc 0 cmco dc 0 ac 0

* bias pins into hv NMOS diodes, as in the blocks that take them
via ia iad 0
vib ib ibd 0
vie ief ied 0
vic icmp icd 0
xla iad iad 0 0 sg13_hv_nmos w=40u l=2u ng=8
xlb ibd ibd 0 0 sg13_hv_nmos w=40u l=2u ng=8
xle ied ied 0 0 sg13_hv_nmos w=40u l=2u ng=8
xlc icd icd 0 0 sg13_hv_nmos w=40u l=2u ng=8

* vcas into the cascode gates that it drives: two sampling followers and the four collector
* cascodes of the two integrator op-amps, each with its working current from its own supply
vload vload 0 {vdd}
xlf1 vload vcas lf1 0 sg13_hv_nmos w=100u l=0.45u ng=10
xlf2 vload vcas lf2 0 sg13_hv_nmos w=100u l=0.45u ng=10
xlo1 vload vcas lo1 0 sg13_hv_nmos w=40u l=0.5u ng=8
xlo2 vload vcas lo2 0 sg13_hv_nmos w=40u l=0.5u ng=8
xlo3 vload vcas lo3 0 sg13_hv_nmos w=40u l=0.5u ng=8
xlo4 vload vcas lo4 0 sg13_hv_nmos w=40u l=0.5u ng=8
rlf1 lf1 0 2k
rlf2 lf2 0 2k
rlo1 lo1 0 6k
rlo2 lo2 0 6k
rlo3 lo3 0 6k
rlo4 lo4 0 6k

* two DACs on the references; the first switches its MSB pair at 200 ns
* Top plates are held near 0.5 V through 100 Mohm, which leaves them floating for nanoseconds.
xdac1 top1p top1n b6p 0 0 0 0 0 0 b6n 0 0 0 0 0 0 vrefp vrefn vddd 0 sar_dac
xdac2 top2p top2n 0 0 0 0 0 0 0 vddd vddd vddd vddd vddd vddd vddd vrefp vrefn vddd 0 sar_dac
vtop top 0 0.5
rt1p top1p top 100meg
rt1n top1n top 100meg
rt2p top2p top 100meg
rt2n top2n top 100meg
vb6p b6psrc 0 pwl(0 0 200n 0 200.05n {vddd})
vb6n b6nsrc 0 pwl(0 {vddd} 200n {vddd} 200.05n 0)
rb6p b6psrc b6p 200
rb6n b6nsrc b6n 200

* second buffer for start-up: both supplies and the bandgap ramp in 1 us
* The ramps start at 50 mV because the HBT self-heating model gives NaN at exactly zero bias.
vdda_s vdda_s 0 pwl(0 0.05 1u {vdd})
vddd_s vddd_s 0 pwl(0 0.05 1u {vddd})
vbg_s vbgsrc_s 0 pwl(0 0.05 1u 1.2)
rbg_s vbgsrc_s vbg_s 1k
xsu vbg_s vrefp_s vrefn_s vocm_s vcas_s ia_s ib_s ief_s icmp_s cmc_s cmc_s fb_p_s fb_n_s vdda_s vddd_s 0 refbuf
rfp_s vrefp_s fb_p_s 0.001
rfn_s vrefn_s fb_n_s 0.001
via_s ia_s iad_s 0
vic_s icmp_s icd_s 0
xla_s iad_s iad_s 0 0 sg13_hv_nmos w=40u l=2u ng=8
xlb_s ib_s ib_s 0 0 sg13_hv_nmos w=40u l=2u ng=8
xle_s ief_s ief_s 0 0 sg13_hv_nmos w=40u l=2u ng=8
xlc_s icd_s icd_s 0 0 sg13_hv_nmos w=40u l=2u ng=8
cdac_sp vrefp_s 0 1.8p   $ stand-in for the two DACs
cdac_sn vrefn_s 0 1.8p   $ stand-in for the two DACs

.include "$ROOT/benches/double_injection.sp"

.control
set num_threads=1

* operating point
op
let vrefp_v = v(vrefp)
let vrefn_v = v(vrefn)
let vref_diff_v = v(vrefp) - v(vrefn)
let vocm_v = v(vocm)
let vcas_v = v(vcas)
let ibias_a_ua = i(via) * 1e6
let ibias_b_ua = i(vib) * 1e6
let ibias_ef_ua = i(vie) * 1e6
let ibias_cmp_ua = i(vic) * 1e6
let refbuf_power_mw = (-i(vdda) * vddv - i(vddd) * vdddv) * 1e3
let vbg_current_na = -i(vbgs) * 1e9
let vce_refp_v = v(xdut.colp) - v(vrefp)
let vce_refn_v = v(xdut.coln) - v(vrefn)
let bias_fb_v = v(xdut.bias_fb)
let vbc_refp_v = v(xdut.base_p) - v(xdut.colp)
let vbc_refn_v = v(xdut.base_n) - v(xdut.coln)
let vdda_margin_v = v(vdda) - v(vcas)
print vrefp_v vrefn_v vref_diff_v vocm_v vcas_v vdda_margin_v
print ibias_a_ua ibias_b_ua ibias_ef_ua ibias_cmp_ua refbuf_power_mw vbg_current_na
print vce_refp_v vce_refn_v vbc_refp_v vbc_refn_v bias_fb_v

* differential loop: voltage injection, then current injection
alter @vjp[acmag] = 0.5
alter @vjn[acmag] = 0.5
alter @vjn[acphase] = 180
ac dec 20 1k 10g
let tvd = -(v(vrefp) - v(vrefn)) / (v(fbp) - v(fbn))
alter @vjp[acmag] = 0
alter @vjn[acmag] = 0
alter @ijp[acmag] = 1
alter @ijn[acmag] = 1
alter @ijn[acphase] = 180
ac dec 20 1k 10g
let ix = (i(vjn) - i(vjp)) / 2
let lg = double_injection(ac1.tvd, ix)
let lgdb = db(lg)
let lgph = 180 / pi * cph(lg)
let phase_margin_deg = -999
let dm_unity_gain_mhz = -1
let dm_ugf = -1
meas ac dm_ugf when lgdb=0 fall=1
if dm_ugf > 0
  meas ac dm_ph find lgph at=dm_ugf
  let phase_margin_deg = 180 + dm_ph
  let dm_unity_gain_mhz = dm_ugf / 1e6
end
let dm_dc_gain_db = lgdb[0]
print phase_margin_deg dm_unity_gain_mhz dm_dc_gain_db

* common-mode loop, the same way at cmc_out/cmc_in
alter @ijp[acmag] = 0
alter @ijn[acmag] = 0
alter @vjc[acmag] = 1
ac dec 20 1k 10g
let tvc = -v(cmco) / v(cmci)
alter @vjc[acmag] = 0
alter @ijc[acmag] = 1
ac dec 20 1k 10g
let ix = -i(vjc)
let lgc = double_injection(ac3.tvc, ix)
let lgcdb = db(lgc)
let lgcph = 180 / pi * cph(lgc)
let cm_phase_margin_deg = -999
let cm_unity_gain_mhz = -1
let cm_ugf = -1
meas ac cm_ugf when lgcdb=0 fall=1
if cm_ugf > 0
  meas ac cm_ph find lgcph at=cm_ugf
  let cm_phase_margin_deg = 180 + cm_ph
  let cm_unity_gain_mhz = cm_ugf / 1e6
end
let cm_dc_gain_db = lgcdb[0]
print cm_phase_margin_deg cm_unity_gain_mhz cm_dc_gain_db

* vcas regulator loop, broken in front of its amplifier's gate by vprobe_cas
* A voltage injection alone gives the loop gain here, because the gate side's impedance is far
* above the string tap's at every frequency that counts.
alter @vjc[acmag] = 0
alter @ijc[acmag] = 0
alter @v.xdut.vprobe_cas[acmag] = 1
ac dec 20 1k 10g
let lgr = -v(xdut.vfb) / v(xdut.vfb_sense)
let lgrdb = db(lgr)
let lgrph = 180 / pi * cph(lgr)
let vcas_phase_margin_deg = -999
let vcas_unity_gain_mhz = -1
let vcas_ugf = -1
meas ac vcas_ugf when lgrdb=0 fall=1
if vcas_ugf > 0
  meas ac vcas_ph find lgrph at=vcas_ugf
  let vcas_phase_margin_deg = 180 + vcas_ph
  let vcas_unity_gain_mhz = vcas_ugf / 1e6
end
let vcas_dc_gain_db = lgrdb[0]
print vcas_phase_margin_deg vcas_unity_gain_mhz vcas_dc_gain_db

* bias core loop, the same way at vprobe_bias
alter @v.xdut.vprobe_cas[acmag] = 0
alter @v.xdut.vprobe_bias[acmag] = 1
ac dec 20 1k 10g
let lgb = -v(xdut.bias_fb) / v(xdut.bias_sense)
let lgbdb = db(lgb)
let lgbph = 180 / pi * cph(lgb)
let bias_phase_margin_deg = -999
let bias_unity_gain_mhz = -1
let bias_ugf = -1
meas ac bias_ugf when lgbdb=0 fall=1
if bias_ugf > 0
  meas ac bias_ph find lgbph at=bias_ugf
  let bias_phase_margin_deg = 180 + bias_ph
  let bias_unity_gain_mhz = bias_ugf / 1e6
end
let bias_dc_gain_db = lgbdb[0]
print bias_phase_margin_deg bias_unity_gain_mhz bias_dc_gain_db
alter @v.xdut.vprobe_bias[acmag] = 0

* droop and start-up
tran 1n 3u
let dref = v(vrefp) - v(vrefn)
meas tran dref_before find dref at=199n
meas tran dref_min min dref from=200n to=230n
meas tran dref_1ns find dref at=201.05n
meas tran dref_2ns find dref at=202.05n
let droop_mv = (dref_before - dref_min) * 1e3
let droop_1ns_mv = (dref_before - dref_1ns) * 1e3
let droop_2ns_mv = (dref_before - dref_2ns) * 1e3
print droop_mv droop_1ns_mv droop_2ns_mv

* start-up settles once every level stays within its band of the value at 3 us
let n = length(time) - 1
let ds = v(vrefp_s) - v(vrefn_s)
let es1 = abs(ds - ds[n]) / 2.75e-3
let es2 = abs(v(vcas_s) - v(vcas_s)[n]) / 22e-3
let es3 = abs(v(vocm_s) - v(vocm_s)[n]) / 13e-3
let es4 = abs(i(via_s) - i(via_s)[n]) / 1e-6
let es5 = abs(i(vic_s) - i(vic_s)[n]) / 1e-6
let es6 = abs(v(vrefp_s) + v(vrefn_s) - v(vrefp_s)[n] - v(vrefn_s)[n]) / 20e-3

* worst of the six at each point, then the last point outside its band
let esmax = (es1 + es2 + abs(es1 - es2)) / 2
let esmax = (esmax + es3 + abs(esmax - es3)) / 2
let esmax = (esmax + es4 + abs(esmax - es4)) / 2
let esmax = (esmax + es5 + abs(esmax - es5)) / 2
let esmax = (esmax + es6 + abs(esmax - es6)) / 2
let startup_settle_us = vecmax(time * (esmax gt 1)) * 1e6
let startup_vref_diff_v = ds[n]
let startup_ibias_a_ua = i(via_s)[n] * 1e6
let startup_ibias_cmp_ua = i(vic_s)[n] * 1e6
print startup_settle_us startup_vref_diff_v startup_ibias_a_ua startup_ibias_cmp_ua

* bias current over -20 to 85 C at both ends of the supply range, at this corner's process
alter @vdda[dc] = 2.375
dc temp -20 85 52.5
meas dc ibias_low_1 min i(via)
meas dc ibias_high_1 max i(via)
set ibias_low_1 = $&ibias_low_1
set ibias_high_1 = $&ibias_high_1
alter @vdda[dc] = 2.625
dc temp -20 85 52.5
meas dc ibias_low_2 min i(via)
meas dc ibias_high_2 max i(via)
let ibias_low_ua = $ibias_low_1 * 1e6
if ibias_low_2 < $ibias_low_1
  let ibias_low_ua = ibias_low_2 * 1e6
end
let ibias_high_ua = $ibias_high_1 * 1e6
if ibias_high_2 > $ibias_high_1
  let ibias_high_ua = ibias_high_2 * 1e6
end
let ibias_drift_pct = (ibias_high_ua - ibias_low_ua) / (ibias_high_ua + ibias_low_ua) * 200
print ibias_low_ua ibias_high_ua ibias_drift_pct
rusage totalcputime
.endc
.end
