* comparator: preamplifier, clocked latch and SR latch
.subckt comparator inp inn clk en out out_b ibias vdda vddd vss

* bias mirror
xmb_in ibias ibias vss vss sg13_hv_nmos w=4u l=1u ng=2        $ 50 uA diode, long L for mirror accuracy
xmb_out mirror ibias vss vss sg13_hv_nmos w=4u l=1u ng=2      $ 1:1 into the PMOS diode
xmp_diode mirror mirror vdda vdda sg13_hv_pmos w=4u l=1u ng=2 $ reference for the tail
xmp_tail1 source mirror vdda vdda sg13_hv_pmos w=4u l=1u ng=2 $ four copies give a 200 uA tail
xmp_tail2 source mirror vdda vdda sg13_hv_pmos w=4u l=1u ng=2
xmp_tail3 source mirror vdda vdda sg13_hv_pmos w=4u l=1u ng=2
xmp_tail4 source mirror vdda vdda sg13_hv_pmos w=4u l=1u ng=2

* preamplifier
* The input pair bulk sits on its own source node. With the bulk on VDDD the source
* junction would forward-bias at the cold corner, where the source rises above 1.14 V.
xmi_p pre_n inp source source sg13_lv_pmos w=16u l=0.13u ng=8  $ wide and short: gm near weak inversion, small Cgd for kickback
xmi_n pre_p inn source source sg13_lv_pmos w=16u l=0.13u ng=8
xrl_p pre_n vss vss rppd w=1u l=13u                           $ 3.4 kohm, 0.34 V output common mode, gain about 6
xrl_n pre_p vss vss rppd w=1u l=13u

* clock buffer: reset = not (en and not clk), evaluate = not reset
xmc_p clk_b clk vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
xmc_n clk_b clk vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmr_p1 reset clk_b vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
xmr_p2 reset en vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
xmr_n1 reset clk_b reset_mid vss sg13_lv_nmos w=6u l=0.13u ng=4  $ series pair sized for the falling edge that starts evaluation
xmr_n2 reset_mid en vss vss sg13_lv_nmos w=6u l=0.13u ng=4
xmv_p evaluate reset vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
xmv_n evaluate reset vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* integrating stage: PMOS inputs from VDDD, outputs reset to ground
xml_tail tail reset vddd vddd sg13_lv_pmos w=8u l=0.13u ng=4
xml_in_p integ_p pre_n tail vddd sg13_lv_pmos w=4u l=0.13u ng=2
xml_in_n integ_n pre_p tail vddd sg13_lv_pmos w=4u l=0.13u ng=2
xmz_p integ_p reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmz_n integ_n reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* latch: cross-coupled inverters held high until the integrating stage releases them
xmh_p latch_p integ_p vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmh_n latch_n integ_n vddd vddd sg13_lv_pmos w=1.5u l=0.13u ng=1
xmx_pp latch_p latch_n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmx_pn latch_p latch_n foot vss sg13_lv_nmos w=2u l=0.13u ng=2
xmx_np latch_n latch_p vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmx_nn latch_n latch_p foot vss sg13_lv_nmos w=2u l=0.13u ng=2
xml_foot foot evaluate vss vss sg13_lv_nmos w=6u l=0.13u ng=4

* SR latch: each latch node pulls one output up directly and the other down through an
* inverter, and a weak keeper holds the state while both latch nodes are reset high
xmi_set_p set latch_p vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmi_set_n set latch_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmi_clear_p clear latch_n vddd vddd sg13_lv_pmos w=1u l=0.13u ng=1
xmi_clear_n clear latch_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmo_up out latch_p vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
xmo_down out clear vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmo_b_up out_b latch_n vddd vddd sg13_lv_pmos w=3u l=0.13u ng=2
xmo_b_down out_b set vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
xmk_p out out_b vddd vddd sg13_lv_pmos w=0.3u l=0.5u ng=1    $ keeper, ten times weaker than the drivers
xmk_n out out_b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
xmk_b_p out_b out vddd vddd sg13_lv_pmos w=0.3u l=0.5u ng=1
xmk_b_n out_b out vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1

* estimated wire loads
cwire_pre_p pre_p vss 5f       $ estimated wire load
cwire_pre_n pre_n vss 5f       $ estimated wire load
cwire_reset reset vss 5f       $ estimated wire load
cwire_latch_p latch_p vss 3f   $ estimated wire load
cwire_latch_n latch_n vss 3f   $ estimated wire load
.ends comparator
