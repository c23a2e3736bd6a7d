* int_slice: one reset integrator of the interleaved pair
.include "opamp.sp"

.subckt int_slice sum_p sum_n out_p out_n fb_p fb_n cmc_out cmc_in ena rst_n vocm vcas ibias vdda vddd vss

* ena level shifter, 1.2 V to 2.5 V
xmeni enab ena vss vss sg13_lv_nmos w=1u l=0.13u
xmepi enab ena vddd vddd sg13_lv_pmos w=2u l=0.13u
xmedx enx ena vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xmedy eny enab vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xmeux enx eny vdda vdda sg13_hv_pmos w=1u l=0.45u
xmeuy eny enx vdda vdda sg13_hv_pmos w=1u l=0.45u
xmeb1n ensb eny vss vss sg13_hv_nmos w=4u l=0.45u   $ drives the wide steering PMOS and the last stage
xmeb1p ensb eny vdda vdda sg13_hv_pmos w=8u l=0.45u ng=2
xmeb2n ens ensb vss vss sg13_hv_nmos w=4u l=0.45u
xmeb2p ens ensb vdda vdda sg13_hv_pmos w=8u l=0.45u ng=2

* reset level shifter, 1.2 V to 2.5 V; the reset is active low so that a slice sits in reset while the control is low
xmrni rstb rst_n vss vss sg13_lv_nmos w=1u l=0.13u
xmrpi rstb rst_n vddd vddd sg13_lv_pmos w=2u l=0.13u
xmrdx rsx rst_n vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xmrdy rsy rstb vss vss sg13_hv_nmos w=4u l=0.45u ng=2
xmrux rsx rsy vdda vdda sg13_hv_pmos w=1u l=0.45u
xmruy rsy rsx vdda vdda sg13_hv_pmos w=1u l=0.45u
xmrb1n rssb rsy vss vss sg13_hv_nmos w=4u l=0.45u   $ drives the wide reset NMOS and the last stage
xmrb1p rssb rsy vdda vdda sg13_hv_pmos w=8u l=0.45u ng=2
xmrb2n rss rssb vss vss sg13_hv_nmos w=4u l=0.45u
xmrb2p rss rssb vdda vdda sg13_hv_pmos w=8u l=0.45u ng=2

* steering switches
* About 360 ohm together at 1.35 V, where the body effect weakens both devices. They are in
* series with R_in, so the input network trims R_in by that much.
xmsnp sum_p ens ip vss sg13_hv_nmos w=16u l=0.45u ng=4
xmspp sum_p ensb ip vdda sg13_hv_pmos w=32u l=0.45u ng=8   $ carries most of the conductance at 1.35 V
xmsnn sum_n ens in vss sg13_hv_nmos w=16u l=0.45u ng=4
xmspn sum_n ensb in vdda sg13_hv_pmos w=32u l=0.45u ng=8

* integrating capacitors
xcip ip fb_n cap_cmim w=36.45u l=36.45u   $ 2.0 pF with the edge term
xcin in fb_p cap_cmim w=36.45u l=36.45u

* reset switches
* About 360 ohm, so ron C_int = 0.7 ns and the four reset phases leave no trace of the last window
xmrnp ip rssb fb_n vss sg13_hv_nmos w=16u l=0.45u ng=4
xmrpp ip rss fb_n vdda sg13_hv_pmos w=32u l=0.45u ng=8
xmrnn in rssb fb_p vss sg13_hv_nmos w=16u l=0.45u ng=4
xmrpn in rss fb_p vdda sg13_hv_pmos w=32u l=0.45u ng=8

xop ip in out_p out_n vocm vcas ibias cmc_out cmc_in vdda vss opamp

* estimated wire loads
cwire_ip ip vss 15f   $ estimated wire load
cwire_in in vss 15f   $ estimated wire load
cwire_fbp fb_p vss 15f   $ estimated wire load
cwire_fbn fb_n vss 15f   $ estimated wire load
cwire_ens ens vss 5f   $ estimated wire load
cwire_ensb ensb vss 5f   $ estimated wire load
cwire_rss rss vss 5f   $ estimated wire load
cwire_rssb rssb vss 5f   $ estimated wire load
.ends int_slice
