* Surroundings of the drawn slice in its own benches, in place of the reference buffer and the input network
.include "$ROOT/cells/mux.sp"
.include "$ROOT/cells/emitter_follower.sp"
.include "$ROOT/cells/sar_dac.sp"
.include "$ROOT/benches/sampling_load.sp"

* Bias at the reference buffer's own current at each corner (opamp_loop's bias_current_ua, schematic
* reference buffer): 50.53 uA at tt, 45.44 at slow, 46.26 at cold and 56.53 at fast. It reaches the
* slices through a copy of the buffer's output mirror, so the slices see the same source impedance.
.param bias_cold_or_fast = {vddd < 1.2 ? 46.26e-6 : 56.53e-6}
.subckt slice_surroundings in_p in_n sum_p sum_n vocm vcas ibias_a ibias_b ibias_ef vrefp vrefn vdda vss
bbias pbias vss i = (temper > 50 ? 45.44e-6 : (temper < 0 ? {bias_cold_or_fast} : 50.53e-6))
xmdiode pbias pbias vdda vdda sg13_hv_pmos w=26u l=2u ng=4
xmba ibias_a pbias vdda vdda sg13_hv_pmos w=26u l=2u ng=4
xmbb ibias_b pbias vdda vdda sg13_hv_pmos w=26u l=2u ng=4
xmbe ibias_ef pbias vdda vdda sg13_hv_pmos w=26u l=2u ng=4   $ the followers' 50 uA
xcpbias vdda pbias cap_cmim w=51.6u l=51.6u   $ 4 pF, as in the buffer

* vocm and vcas at the buffer's levels, 1.3536 and 2.2708 V at every corner within 1 and 3 mV,
* through the buffer's tap resistance and decoupling
vocm_source vocm_ideal vss 1.3536
rocm vocm_ideal vocm 27k
xcvocm vocm vss cap_cmim w=36.5u l=36.5u   $ 2 pF
vcas_source vcas_ideal vss 2.2708
rcas vcas_ideal vcas 100
cwire_vcas vcas vss 100f   $ estimated wire load of the cascode gates

* The DAC's references at the buffer's levels at cold (0.809 and 0.267 V), through 20 ohm, about
* the output resistance of the buffer's followers, and its decoupling
vrefp_source vrefp_ideal vss 0.809
rrefp vrefp_ideal vrefp 20
vrefn_source vrefn_ideal vss 0.267
rrefn vrefn_ideal vrefn 20
xcref1 vrefp vrefn cap_cmim w=75u l=75u   $ 8.4 pF, as in the buffer
xcref2 vrefp vrefn cap_cmim w=75u l=75u

* input termination and the shared input resistors
xrt_p in_p cm vss rppd w=10u l=1.66u   $ 50 ohm
xrt_n in_n cm vss rppd w=10u l=1.66u
xccm cm vss cap_cmim w=40u l=40u
xrin_p in_p sum_p vss rppd w=1u l=33.6u   $ 8.7 kohm
xrin_n in_n sum_n vss rppd w=1u l=33.6u
cwire_sum_p sum_p vss 20f   $ estimated wire load
cwire_sum_n sum_n vss 20f
.ends slice_surroundings
