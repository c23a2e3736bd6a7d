* int_slice: one reset integrator of the interleaved pair
.include "opamp.sp"

* switch gate driver, 1.2 V control to 2.5 V gates
* The latch is pulled down by lv NMOS inverters through hv cascodes whose gates sit one hv
* threshold above VDDD (vbias). A pulled-down leg then sees about 1.8 V of gate drive at every
* corner instead of VDDD alone, and an idle leg's lv inverter holds the cascode source at VDDD, so
* no lv terminal pair sees more than VDDD. The old shifter's 1.14 V hv pull-downs starved at the
* slow corner and moved the window edge by 0.45 ns.
.subckt switch_driver in on on_b vbias vdda vddd vss
xmpi in_b in vddd vddd sg13_lv_pmos w=4u l=0.13u ng=2
xmni in_b in vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmpx leg_x in vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xmnx leg_x in vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xmpy leg_y in_b vddd vddd sg13_lv_pmos w=2u l=0.13u ng=1
xmny leg_y in_b vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* latch
xmcx x vbias leg_x vss sg13_hv_nmos w=16u l=0.45u ng=4
xmcy y vbias leg_y vss sg13_hv_nmos w=16u l=0.45u ng=4
xmlx x y vdda vdda sg13_hv_pmos w=6u l=0.45u ng=2
xmly y x vdda vdda sg13_hv_pmos w=6u l=0.45u ng=2

* outputs, two inverters from each latch node: on follows y, on_b follows x
xmpy1 y_b y vdda vdda sg13_hv_pmos w=6u l=0.45u ng=1
xmny1 y_b y vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xmpy2 on y_b vdda vdda sg13_hv_pmos w=20u l=0.45u ng=4
xmny2 on y_b vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xmpx1 x_b x vdda vdda sg13_hv_pmos w=8u l=0.45u ng=2
xmnx1 x_b x vss vss sg13_hv_nmos w=3u l=0.45u ng=1
xmpx2 on_b x_b vdda vdda sg13_hv_pmos w=28u l=0.45u ng=4   $ the PMOS switch gates are twice the NMOS
xmnx2 on_b x_b vss vss sg13_hv_nmos w=14u l=0.45u ng=2
.ends switch_driver

.subckt int_slice sum_p sum_n out_p out_n fb_p fb_n cmc_out cmc_in ena rst_n vocm vcas ibias vdda vddd vss

* cascode gate bias of the gate drivers, one hv threshold above VDDD
xrbias vdda vbias vss rhigh w=0.5u l=110u   $ 300 kohm, about 2 uA
xmbias vbias vbias vddd vss sg13_hv_nmos w=1u l=0.45u ng=1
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

xop ip in out_p out_n vocm vcas ibias cmc_out cmc_in vdda vss opamp

.ends int_slice
