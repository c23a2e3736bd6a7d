* refbuf: DAC references, vocm, vcas and the bias currents, all from vbg

* unit resistor of the reference string and the feedback divider, 1.875 kohm
.subckt refbuf_unit a b vss
xr a b vss rppd w=2u l=14.15u
.ends refbuf_unit

.subckt refbuf vbg vrefp vrefn vocm vcas ibias_a ibias_b ibias_ef ibias_cmp cmc_out cmc_in fb_p fb_n vdda vddd vss

* bias core, I = (vbg - V_BE) / R with no loop, so it starts with vbg
* The current rises with temperature (about 40 uA at -20 C, 60 uA at 85 C) because V_BE falls.
xq0 pbias vbg ecore vss npn13G2 Nx=1
xr0 ecore vss vss rppd w=2u l=67.4u   $ 8.8 kohm, 50 uA at 27 C
xm0 pbias pbias vdda vdda sg13_hv_pmos w=26u l=2u ng=4   $ 1.1 V drop keeps Q0's V_CE under 1.3 V at the fast corner

* bias outputs
xmba ibias_a pbias vdda vdda sg13_hv_pmos w=26u l=2u ng=4
xmbb ibias_b pbias vdda vdda sg13_hv_pmos w=26u l=2u ng=4
xmbe ibias_ef pbias vdda vdda sg13_hv_pmos w=26u l=2u ng=4
xmbc ibias_cmp pbias vdda vdda sg13_hv_pmos w=26u l=2u ng=4

* internal sink reference, 50 uA
xmbn nbias pbias vdda vdda sg13_hv_pmos w=26u l=2u ng=4
xmn0 nbias nbias vss vss sg13_hv_nmos w=20u l=2u ng=4

* vcas regulator: vcas = 30/16 vbg, and the string below it gives every other level
xmrt rtail nbias vss vss sg13_hv_nmos w=4u l=2u ng=1   $ 10 uA
xmr1 rdiode vfb rtail vss sg13_hv_nmos w=10u l=2u ng=2
xmr2 rgate vbg rtail vss sg13_hv_nmos w=10u l=2u ng=2
xmr3 rdiode rdiode vdda vdda sg13_hv_pmos w=5u l=2u ng=1
xmr4 rgate rdiode vdda vdda sg13_hv_pmos w=5u l=2u ng=1
xmpass vcas rgate vdda vdda sg13_hv_pmos w=40u l=0.5u ng=8   $ still sources 40 uA with 0.125 V across it at 2.375 V
xrzr rgate rz vss rppd w=1u l=19u   $ 5 kohm, about 1/gm of the pass device
xccr rz vcas cap_cmim w=36.5u l=36.5u   $ 2 pF Miller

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

* feedback divider, fb_p to fb_n in 8 + 6 + 8 units, so sense_p - sense_n = 3/11 (vrefp - vrefn)
xd1 fb_p d1 vss refbuf_unit
xd2 d1 d2 vss refbuf_unit
xd3 d2 d3 vss refbuf_unit
xd4 d3 d4 vss refbuf_unit
xd5 d4 d5 vss refbuf_unit
xd6 d5 d6 vss refbuf_unit
xd7 d6 d7 vss refbuf_unit
xd8 d7 sense_p vss refbuf_unit
xd9 sense_p d9 vss refbuf_unit
xd10 d9 d10 vss refbuf_unit
xd11 d10 sense_cm vss refbuf_unit
xd12 sense_cm d12 vss refbuf_unit
xd13 d12 d13 vss refbuf_unit
xd14 d13 sense_n vss refbuf_unit
xd15 sense_n d15 vss refbuf_unit
xd16 d15 d16 vss refbuf_unit
xd17 d16 d17 vss refbuf_unit
xd18 d17 d18 vss refbuf_unit
xd19 d18 d19 vss refbuf_unit
xd20 d19 d20 vss refbuf_unit
xd21 d20 d21 vss refbuf_unit
xd22 d21 fb_n vss refbuf_unit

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
xmkp fold_p cmc_in vss vss sg13_hv_nmos w=10u l=2u ng=2   $ 20 uA
xmkn fold_n cmc_in vss vss sg13_hv_nmos w=10u l=2u ng=2

* cascodes and loads; the follower bases are the high-impedance nodes
xmcp base_p casn fold_p vss sg13_hv_nmos w=10u l=1u ng=2
xmcn base_n casn fold_n vss sg13_hv_nmos w=10u l=1u ng=2
xmlp base_p pbias vdda vdda sg13_hv_pmos w=10.4u l=2u ng=2   $ 20 uA
xmln base_n pbias vdda vdda sg13_hv_pmos w=10.4u l=2u ng=2

* dominant pole at the bases, so the follower pole with the decoupling comes second
xcxp base_p vss cap_cmim w=18.3u l=18.3u   $ 0.5 pF
xcxn base_n vss cap_cmim w=18.3u l=18.3u

* common-mode amplifier: the divider mid-point against ref_cm
xmct tail_c pbias vdda vdda sg13_hv_pmos w=10.4u l=2u ng=2   $ 20 uA
xmc1 vss sense_cm tail_c vdda sg13_hv_pmos w=12u l=2u ng=2
xmc2 cmc_out ref_cm tail_c vdda sg13_hv_pmos w=12u l=2u ng=2
xmcd cmc_out cmc_out vss vss sg13_hv_nmos w=5u l=2u ng=1

* followers, collectors cascoded on vcas
xqfp colp base_p vrefp vss npn13G2 Nx=1
xqfn coln base_n vrefn vss npn13G2 Nx=1
xmfcp vdda vcas colp vss sg13_hv_nmos w=20u l=0.45u ng=4
xmfcn vdda vcas coln vss sg13_hv_nmos w=20u l=0.45u ng=4
xrep vrefp vss vss rppd w=4u l=24.3u   $ 1.6 kohm, 0.5 mA
xren vrefn vss vss rppd w=4u l=7.4u    $ 500 ohm, 0.5 mA

* decoupling, mostly between the references where it counts twice
xcb1 vrefp vrefn cap_cmim w=75u l=75u   $ 8.4 pF each
xcb2 vrefp vrefn cap_cmim w=75u l=75u
xcb3 vrefp vrefn cap_cmim w=75u l=75u
xcb4 vrefp vrefn cap_cmim w=75u l=75u
xcb5 vrefp vrefn cap_cmim w=75u l=75u
xcb6 vrefp vrefn cap_cmim w=75u l=75u
xcb7 vrefp vrefn cap_cmim w=75u l=75u
xcp1 vrefp vss cap_cmim w=75u l=75u
xcp2 vrefp vss cap_cmim w=75u l=75u
xcp3 vrefp vss cap_cmim w=75u l=75u
xcn1 vrefn vss cap_cmim w=75u l=75u
xcn2 vrefn vss cap_cmim w=75u l=75u
xcn3 vrefn vss cap_cmim w=75u l=75u

* estimated wire loads
cwire_vrefp vrefp vss 100f   $ estimated wire load, rails to both DACs
cwire_vrefn vrefn vss 100f   $ estimated wire load
cwire_vcas vcas vss 100f     $ estimated wire load, all cascode gates
cwire_vocm vocm vss 50f      $ estimated wire load
cwire_base_p base_p vss 10f  $ estimated wire load
cwire_base_n base_n vss 10f  $ estimated wire load
.ends refbuf
