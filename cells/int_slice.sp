* int_slice: one reset integrator of the interleaved pair
.include "opamp.sp"

* switch gate driver, 1.2 V control to 2.5 V gates
* The switch gates are the latch nodes. A gate falls through an lv NMOS leg and an hv cascode whose
* gate sits one hv threshold above VDDD (vbias), so the leg sees about 1.8 V of gate drive at every
* corner, and an idle leg holds the cascode source at VDDD, where no lv terminal pair sees more than
* VDDD. A gate rises through the cross-coupled PMOS as soon as its partner falls.
* Part of the delay after the control is an rppd resistor into the gates of a threshold inverter, an
* RC that moves by about 10 % from tt to slow, where a transistor stage moves by 30 % or more. On
* the drawn slice the wiring slows the transistor stages enough that the RC is cut to about 40 %: it
* places the window edge between the fast and slow corners' limits (slice_timing, extracted).
.subckt switch_driver in on on_b vbias vdda vddd vss
xmpi in_b in vddd vddd sg13_lv_pmos w=8u l=0.13u ng=2
xmni in_b in vss vss sg13_lv_nmos w=4u l=0.13u ng=1
xmpb in_d in_b vddd vddd sg13_lv_pmos w=12u l=0.13u ng=2   $ buffers the y side, so that the RC sees no drive resistance of the control
xmnb in_d in_b vss vss sg13_lv_nmos w=6u l=0.13u ng=1

* delay
xrdx in_b dx vss rppd w=0.5u l=2.2u   $ about 1.2 kohm
xrdy in_d dy vss rppd w=0.5u l=2.0u   $ about 1.1 kohm, shorter than xrdx by the delay of xmpb and xmnb
xmptx gx dx vddd vddd sg13_lv_pmos w=16u l=0.2u ng=3   $ its gates are the C of the RC; 0.2 um for gain on the slow edge
xmntx gx dx vss vss sg13_lv_nmos w=8u l=0.2u ng=1
xmpty gy dy vddd vddd sg13_lv_pmos w=16u l=0.2u ng=3
xmnty gy dy vss vss sg13_lv_nmos w=8u l=0.2u ng=1

* legs
xmpx leg_x gx vddd vddd sg13_lv_pmos w=12u l=0.13u ng=3   $ also lifts the rising gate towards VDDD through the cascode
xmnx leg_x gx vss vss sg13_lv_nmos w=16u l=0.13u ng=4
xmpy leg_y gy vddd vddd sg13_lv_pmos w=12u l=0.13u ng=3
xmny leg_y gy vss vss sg13_lv_nmos w=16u l=0.13u ng=4

* latch on the switch gates
xmcx on_b vbias leg_x vss sg13_hv_nmos w=30u l=0.45u ng=6   $ wins over a fully on xmlx
xmcy on vbias leg_y vss sg13_hv_nmos w=30u l=0.45u ng=6
xmlx on_b on vdda vdda sg13_hv_pmos w=12u l=0.45u ng=3
xmly on on_b vdda vdda sg13_hv_pmos w=12u l=0.45u ng=3
.ends switch_driver

.subckt int_slice sum_p sum_n out_p out_n fb_p fb_n cmc_out cmc_in ena rst_n vocm vcas ibias vdda vddd vss

* cascode gate bias of the gate drivers, one hv threshold above VDDD
xrbias vdda vbias vss rhigh w=0.5u l=110u   $ 300 kohm, about 2 uA
xmbias vbias vbias vddd vss sg13_hv_nmos w=2u l=0.45u ng=2   $ an idle 30 um cascode carries 15 times its current from VDDA into VDDD
xcbias vbias vss cap_cmim w=18u l=18u   $ 0.5 pF against the cascodes' gate kicks

* steering and reset gate drivers; the reset is active low so that a slice sits in reset while the control is low
xen ena ens ensb vbias vdda vddd vss switch_driver
xrs rst_n rss rssb vbias vdda vddd vss switch_driver

* steering switches
* About 360 ohm together at 1.35 V, where the body effect weakens both devices. They are in
* series with R_in, so the input network trims R_in by that much.
xmsnp sum_p ens ip vss sg13_hv_nmos w=16u l=0.45u ng=4
xmspp sum_p ensb ip vdda sg13_hv_pmos w=32u l=0.45u ng=8   $ carries most of the conductance at 1.35 V
xmsnn sum_n ens in vss sg13_hv_nmos w=16u l=0.45u ng=4
xmspn sum_n ensb in vdda sg13_hv_pmos w=32u l=0.45u ng=8

* integrating capacitors, four 0.5 pF units a side, drawn in one common-centroid line
xcip1 ip fb_n cap_cmim w=18.225u l=18.225u   $ 2.0 pF a side with the edge term
xcip2 ip fb_n cap_cmim w=18.225u l=18.225u
xcip3 ip fb_n cap_cmim w=18.225u l=18.225u
xcip4 ip fb_n cap_cmim w=18.225u l=18.225u
xcin1 in fb_p cap_cmim w=18.225u l=18.225u
xcin2 in fb_p cap_cmim w=18.225u l=18.225u
xcin3 in fb_p cap_cmim w=18.225u l=18.225u
xcin4 in fb_p cap_cmim w=18.225u l=18.225u

* reset switches
* About 360 ohm, so ron C_int = 0.7 ns and the four reset phases leave no trace of the last window
xmrnp ip rssb fb_n vss sg13_hv_nmos w=16u l=0.45u ng=4
xmrpp ip rss fb_n vdda sg13_hv_pmos w=32u l=0.45u ng=8
xmrnn in rssb fb_p vss sg13_hv_nmos w=16u l=0.45u ng=4
xmrpn in rss fb_p vdda sg13_hv_pmos w=32u l=0.45u ng=8

xop ip in out_p out_n vocm vcas ibias cmc_out cmc_in vdda vss cp cn ep en opamp

.ends int_slice
