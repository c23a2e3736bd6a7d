* refbuf: DAC references, vocm, vcas and the bias currents, all from vbg

* unit resistor of the reference string, 1.875 kohm
.subckt refbuf_unit a b vss
xr a b vss rppd w=2u l=14.15u
.ends refbuf_unit

* unit resistor of the feedback divider, 0.94 kohm, so the sense nodes stay fast
.subckt refbuf_half a b vss
xr a b vss rppd w=2u l=7.0u
.ends refbuf_half

.subckt refbuf vbg vrefp vrefn vocm vcas ibias_a ibias_b ibias_ef ibias_cmp cmc_out cmc_in fb_p fb_n vdda vddd vss

* bias core: vbg across xrb0, I = vbg / R
* The amplifier holds bias_fb at vbg by the gate of xmb0, so pbias is its output. Its tail comes
* from a resistor rather than from pbias, so the core has no zero-current state to start from.
* vprobe_bias and vprobe_cas are zero-volt loop probes, wires in every run but the loop bench's.
xmb0 bias_fb pbias vdda vdda sg13_hv_pmos w=26u l=2u ng=4   $ equal to the bias outputs
xrb0 bias_fb vss vss rppd w=2u l=184u                       $ 24 kohm, 50 uA from 1.2 V
vprobe_bias bias_sense bias_fb dc 0
xmamp1 pbias vbg bias_tail vss sg13_hv_nmos w=10u l=2u ng=2
xmamp2 bias_mirror bias_sense bias_tail vss sg13_hv_nmos w=10u l=2u ng=2
xmamp3 bias_mirror bias_mirror vdda vdda sg13_hv_pmos w=5u l=2u ng=1
xmamp4 pbias bias_mirror vdda vdda sg13_hv_pmos w=5u l=2u ng=1
xramp bias_tail vss vss rhigh w=0.5u l=7.3u                  $ 20 kohm, about 20 uA

* Newton starts the bias core near its operating point. From zero, the first step of the whole
* circuit's operating point at fast drove an npn13G2's self-heating to NaN and the point failed.
.nodeset v(bias_fb)=1.2 v(bias_sense)=1.2 v(bias_tail)=0.35 v(bias_mirror)=1.4

* bias outputs
xmba ibias_a pbias vdda vdda sg13_hv_pmos w=26u l=2u ng=4
xmbb ibias_b pbias vdda vdda sg13_hv_pmos w=26u l=2u ng=4
xmbe ibias_ef pbias vdda vdda sg13_hv_pmos w=26u l=2u ng=4
xmbc ibias_cmp pbias vdda vdda sg13_hv_pmos w=26u l=2u ng=4

* internal sink reference, 50 uA
xmbn nbias pbias vdda vdda sg13_hv_pmos w=26u l=2u ng=4
xmn0 nbias nbias vss vss sg13_hv_nmos w=20u l=2u ng=4
xmbl nlow pbias vdda vdda sg13_hv_pmos w=26u l=2u ng=4
xmn1 nlow nlow vss vss sg13_hv_nmos w=100u l=2u ng=10   $ low current density for the vrefn sink

* bias line decoupling; the output nodes swing and would otherwise reach every
* mirror through the gate-drain capacitance of the loads
xcpbias vdda pbias cap_cmim w=51.6u l=51.6u   $ 4 pF
xcnbias nbias vss cap_cmim w=36.5u l=36.5u    $ 2 pF

* vcas regulator: vcas = 30/16 vbg, and the string below it gives every other level
xmrt rtail nbias vss vss sg13_hv_nmos w=4u l=2u ng=1   $ 10 uA
xmr1 rdiode vfb_sense rtail vss sg13_hv_nmos w=10u l=2u ng=2
xmr2 rgate vbg rtail vss sg13_hv_nmos w=10u l=2u ng=2
vprobe_cas vfb_sense vfb dc 0
xmr3 rdiode rdiode vdda vdda sg13_hv_pmos w=5u l=2u ng=1
xmr4 rgate rdiode vdda vdda sg13_hv_pmos w=5u l=2u ng=1
xmpass vcas rgate vdda vdda sg13_hv_pmos w=40u l=0.5u ng=8   $ still sources 40 uA with 0.125 V across it at 2.375 V
xrzr rgate rz vss rppd w=1u l=19u   $ 5 kohm, about 1/gm of the pass device
xccr rz vcas cap_cmim w=36.5u l=36.5u   $ 2 pF Miller
xcff vcas vfb cap_cmim w=36.5u l=36.5u   $ 2 pF lead across the string, against the pole of its tap capacitors

* reference string, 30 units of 75 mV
xs1 vss s1 vss refbuf_unit
xs2 s1 s2 vss refbuf_unit
xs3 s2 s3 vss refbuf_unit
xs4 s3 s4 vss refbuf_unit
xs5 s4 s5 vss refbuf_unit
xs6 s5 ref_lo vss refbuf_unit
xs7 ref_lo ref_cm vss refbuf_unit
xs8 ref_cm ref_hi vss refbuf_unit
xs9 ref_hi s9 vss refbuf_unit
xs10 s9 s10 vss refbuf_unit
xs11 s10 s11 vss refbuf_unit
xs12 s11 s12 vss refbuf_unit
xs13 s12 s13 vss refbuf_unit
xs14 s13 s14 vss refbuf_unit
xs15 s14 s15 vss refbuf_unit
xs16 s15 vfb vss refbuf_unit
xs17 vfb casn vss refbuf_unit
xs18 casn vocm vss refbuf_unit
xs19 vocm s19 vss refbuf_unit
xs20 s19 s20 vss refbuf_unit
xs21 s20 s21 vss refbuf_unit
xs22 s21 s22 vss refbuf_unit
xs23 s22 s23 vss refbuf_unit
xs24 s23 s24 vss refbuf_unit
xs25 s24 s25 vss refbuf_unit
xs26 s25 s26 vss refbuf_unit
xs27 s26 s27 vss refbuf_unit
xs28 s27 s28 vss refbuf_unit
xs29 s28 s29 vss refbuf_unit
xs30 s29 vcas vss refbuf_unit
xcvocm vocm vss cap_cmim w=36.5u l=36.5u   $ 2 pF, the tap is 27 kohm
xcs28 s28 vss cap_cmim w=25.8u l=25.8u     $ 1 pF under the vrefn cascode gate

* tap decoupling; without it the fold nodes couple into the taps through the gate
* capacitances and bypass the dominant pole of the common-mode loop
xcrefhi ref_hi vss cap_cmim w=25.8u l=25.8u   $ 1 pF
xcreflo ref_lo vss cap_cmim w=25.8u l=25.8u
xcrefcm ref_cm vss cap_cmim w=25.8u l=25.8u
xccasn casn vss cap_cmim w=36.5u l=36.5u      $ 2 pF

* feedback divider, fb_p to fb_n in 8 + 6 + 8 units, so sense_p - sense_n = 3/11 (vrefp - vrefn)
xd1 fb_p d1 vss refbuf_half
xd2 d1 d2 vss refbuf_half
xd3 d2 d3 vss refbuf_half
xd4 d3 d4 vss refbuf_half
xd5 d4 d5 vss refbuf_half
xd6 d5 d6 vss refbuf_half
xd7 d6 d7 vss refbuf_half
xd8 d7 sense_p vss refbuf_half
xd9 sense_p d9 vss refbuf_half
xd10 d9 d10 vss refbuf_half
xd11 d10 sense_cm vss refbuf_half
xd12 sense_cm d12 vss refbuf_half
xd13 d12 d13 vss refbuf_half
xd14 d13 sense_n vss refbuf_half
xd15 sense_n d15 vss refbuf_half
xd16 d15 d16 vss refbuf_half
xd17 d16 d17 vss refbuf_half
xd18 d17 d18 vss refbuf_half
xd19 d18 d19 vss refbuf_half
xd20 d19 d20 vss refbuf_half
xd21 d20 d21 vss refbuf_half
xd22 d21 fb_n vss refbuf_half

* error amplifier: two PMOS pairs into one folded cascode, balanced when
* sense_p - sense_n = ref_hi - ref_lo
xmt1 tail_r pbias vdda vdda sg13_hv_pmos w=20.8u l=2u ng=4   $ 40 uA
xmt2 tail_f pbias vdda vdda sg13_hv_pmos w=20.8u l=2u ng=4
xmrh fold_n ref_hi tail_r vdda sg13_hv_pmos w=24u l=2u ng=4
xmrl fold_p ref_lo tail_r vdda sg13_hv_pmos w=24u l=2u ng=4
xmfp fold_p sense_p tail_f vdda sg13_hv_pmos w=24u l=2u ng=4
xmfn fold_n sense_n tail_f vdda sg13_hv_pmos w=24u l=2u ng=4

* fold sinks, fixed part and the part that the common-mode amplifier steers
xmsp fold_p nbias vss vss sg13_hv_nmos w=16u l=2u ng=4   $ 40 uA
xmsn fold_n nbias vss vss sg13_hv_nmos w=16u l=2u ng=4
xmkp fold_p cmc_in vss vss sg13_hv_nmos w=10u l=1u ng=2   $ 20 uA; short, so cmc_in carries little capacitance
xmkn fold_n cmc_in vss vss sg13_hv_nmos w=10u l=1u ng=2

* cascodes and loads; the follower bases are the high-impedance nodes
xmcp base_p casn fold_p vss sg13_hv_nmos w=10u l=1u ng=2
xmcn base_n casn fold_n vss sg13_hv_nmos w=10u l=1u ng=2
xmlp base_p pbias vdda vdda sg13_hv_pmos w=20.8u l=4u ng=4   $ 20 uA, long for output resistance
xmln base_n pbias vdda vdda sg13_hv_pmos w=20.8u l=4u ng=4

* dominant pole at the bases, so the follower pole with the decoupling comes second
xcxp base_p vss cap_cmim w=18.3u l=18.3u   $ 0.5 pF
xcxn base_n vss cap_cmim w=18.3u l=18.3u

* common-mode amplifier: the divider mid-point against ref_cm
xmct tail_c pbias vdda vdda sg13_hv_pmos w=10.4u l=2u ng=2   $ 20 uA
xmc1 cmd sense_cm tail_c vdda sg13_hv_pmos w=24u l=1u ng=4   $ wide for gain, near weak inversion
xmc2 cmc_out ref_cm tail_c vdda sg13_hv_pmos w=24u l=1u ng=4
xmcd cmc_out cmc_out vss vss sg13_hv_nmos w=5u l=1u ng=1   $ steered sinks are 2 x this diode
xmce cmd cmd vss vss sg13_hv_nmos w=5u l=1u ng=1   $ dummy diode, equal drain voltages keep the pair free of offset

* followers
* The vrefp base sits at 1.65 to 1.75 V, too high for an NMOS cascode below vdda, so its
* collector rides one PMOS V_GS above the emitter instead: xmcs feeds more than the follower
* takes and xmclp returns the rest to vss. V_CE stays near 1 V whether the follower conducts or not.
xqfp colp base_p vrefp vss npn13G2 Nx=1
xmcs colp pbias vdda vdda sg13_hv_pmos w=182u l=1u ng=28      $ 0.77 mA at tt, 0.24 mA of it through xmclp; short to keep pbias light
xmclp vss vrefp colp colp sg13_hv_pmos w=60u l=0.5u ng=12     $ source on its own well, so V_GS has no body effect
xccolp colp vss cap_cmim w=25.8u l=25.8u                      $ 1 pF, carries the collector through DAC steps

* The vrefn cascode gate is taken 2 units below vcas, and a bleed keeps the cascode conducting
* while the follower is off, so its source never drifts up towards the gate.
xqfn coln base_n vrefn vss npn13G2 Nx=1
xmfcn vdda s28 coln vss sg13_hv_nmos w=40u l=0.45u ng=8     $ wide, so the collector sits near 1 V at 0.5 mA
xmbln coln nbias vss vss sg13_hv_nmos w=8u l=2u ng=2          $ 20 uA bleed

* follower sinks
xmep vrefp nbias vss vss sg13_hv_nmos w=200u l=2u ng=20   $ 0.5 mA
* A resistor here would load the vrefn base with only beta x 500 ohm and cost 20 dB of loop gain.
xmen vrefn nlow vss vss sg13_hv_nmos w=1000u l=2u ng=100   $ 0.5 mA at 0.12 V saturation, so it stays a current source at 0.25 V

* decoupling, mostly between the references where it counts twice
xcb1 vrefp vrefn cap_cmim w=75u l=75u   $ 8.4 pF each
xcb2 vrefp vrefn cap_cmim w=75u l=75u
xcb3 vrefp vrefn cap_cmim w=75u l=75u
xcb4 vrefp vrefn cap_cmim w=75u l=75u
xcb5 vrefp vrefn cap_cmim w=75u l=75u
xcb6 vrefp vrefn cap_cmim w=75u l=75u
xcb7 vrefp vrefn cap_cmim w=75u l=75u
xcb8 vrefp vrefn cap_cmim w=75u l=75u
xcb9 vrefp vrefn cap_cmim w=75u l=75u
xcp1 vrefp vss cap_cmim w=75u l=75u   $ little to vss, so the common-mode follower pole stays high
xcn1 vrefn vss cap_cmim w=75u l=75u

* estimated wire loads
cwire_vrefp vrefp vss 100f   $ estimated wire load, rails to both DACs
cwire_vrefn vrefn vss 100f   $ estimated wire load
cwire_vcas vcas vss 100f     $ estimated wire load, all cascode gates
cwire_vocm vocm vss 50f      $ estimated wire load
cwire_base_p base_p vss 10f  $ estimated wire load
cwire_base_n base_n vss 10f  $ estimated wire load
.ends refbuf
